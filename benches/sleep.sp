bluewell_sampler sleep: operating point in power-down, clock held low and then high

* A node that floats asleep settles through leakage over far longer than any transient can
* afford, so its long-sleep level is taken from the operating point.
.param period=4n
.param t_clock=0
.csparam supply={vdd}

.include channel_fixture.sp
* Newton stops short of the reltol 1e-4 of the other benches here, because the plates float on
* sixteen unit capacitors whose 55 mohm series resistors stand beside picosiemens of leakage.
* With reltol 1e-2 the levels stay the same to 1 uV when abstol falls to 1e-14 A or vntol to
* 1e-8 V (tt), so the tighter KCL test below holds the accuracy.
.option reltol=1e-2 abstol=1e-14

* ANALOG PART, WAKE SEQUENCER HELD IN RESET
* pd resets the sequencer, so its four outputs sit low. Its latches are left out because a
* reset latch only adds bistable nodes for the operating point to resolve.
.include sequencer_clock_load.sp
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog
vtrack_enable track_enable 0 0
vwell_enable well_enable 0 0
vbottom_release bottom_release 0 0

* ASLEEP, SUPPLY UP
vvdd vdd 0 {vdd}
vpd pd 0 {vdd}
ibias 0 ibias 20u

* INPUT AT BOTH ENDS OF ITS RANGE
vsource_p source_p 0 0.8
vsource_n source_n 0 0.4

.control
set num_threads=1
listing > netlist.txt
listing e > netlist_flat.txt

* CLOCK HELD LOW
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions clock_low op
source junctions_clock_low.cmd

* CLOCK HELD HIGH
alter @vclock[pulse] = [ $&supply $&supply 0 60p 60p 2n 4n ]
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions clock_high op
source junctions_clock_high.cmd
.endc
.end
