wake_sequencer mapped netlist at 250 MHz

.param period=4n edge=60p release=23n sleep=330n stop=350n

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {sleep} 0 {sleep+edge} {vdd})
rpd pd_source pd 50

* PIN GATE
xgate clk_gated pd clk vdd vss sg13g2_nor2b_1

* SEQUENCER
xdut clk_gated pd track_enable well_enable bottom_release ready vdd vss wake_sequencer
ctrack track_enable 0 10f
cwell well_enable 0 10f
cbottom bottom_release 0 10f
cready ready 0 10f

.option method=gear reltol=1e-4
.tran 20p {stop}

.control
set num_threads=1
save vdd clk_gated pd track_enable well_enable bottom_release ready i(vdd)
run

let supply = vecmax(v(vdd))
let half = supply/2
let period = 4n
meas tran first_edge_s when v(clk_gated)=half rise=1 td=23n
meas tran track_s when v(track_enable)=half rise=1
meas tran well_s when v(well_enable)=half rise=1
meas tran bottom_s when v(bottom_release)=half rise=1
meas tran ready_s when v(ready)=half rise=1

let track_edge = floor((track_s - first_edge_s)/period) + 1
let well_edge = floor((well_s - first_edge_s)/period) + 1
let bottom_edge = floor((bottom_s - first_edge_s)/period) + 1
let ready_edge = floor((ready_s - first_edge_s)/period) + 1
let ready_delay_ps = ((ready_s - first_edge_s) - (ready_edge - 1)*period)/1p
echo "track_enable_edge = $&track_edge"
echo "well_enable_edge = $&well_edge"
echo "bottom_release_edge = $&bottom_edge"
echo "ready_edge = $&ready_edge"
echo "ready_clock_to_out_ps = $&ready_delay_ps"

* outputs while asleep, before release and after pd returns
meas tran asleep_max_v max v(ready) from=1n to=22n
meas tran track_asleep_v max v(track_enable) from=1n to=22n
meas tran ready_after_pd_v max v(ready) from=332n to=350n
meas tran track_after_pd_v max v(track_enable) from=332n to=350n
meas tran well_after_pd_v max v(well_enable) from=332n to=350n
meas tran bottom_after_pd_v max v(bottom_release) from=332n to=350n

* supply current awake (whole cycles after ready) and asleep
meas tran idd_awake avg i(vdd) from=312n to=328n
meas tran idd_asleep avg i(vdd) from=334n to=350n
let power_uw = -idd_awake*supply/1u
let idd_pd_na = -idd_asleep/1n
echo "power_uw = $&power_uw"
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
