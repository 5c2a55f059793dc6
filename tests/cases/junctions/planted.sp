planted junction: the p+ source of a PMOS at vdd in a well that sits 0.5 V below it

* The well is a node that no hand list of the channel named: only the PMOS's drain and the
* gate node were listed against it.
.subckt bootstrap vdd vss in boot_top gate
xmprelease boost in vdd boot_top sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmnpull boost vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmnswitch in gate boot_top vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends bootstrap

.subckt stand_in a b
xmnload a b a 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends stand_in

vvdd vdd 0 1.2
vin in 0 1.2
vgate gate 0 0
vtop top_source 0 0.7
rtop top_source boot_top 1k
xcell vdd 0 in boot_top gate bootstrap
* a device outside every leaf cell, held at a forward bias that must not count
vload load 0 -0.6
xload load 0 stand_in

.control
set num_threads=1
listing > netlist.txt
listing e > netlist_flat.txt
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions run tran 10p 1n
source junctions_run.cmd
.endc
.end
