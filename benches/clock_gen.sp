clock_gen with its switch and bootstrap loads at 250 MHz

.param period=4n edge=60p release=9n sleep=30n wake=62n stop=76n

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 0 {sleep} 0 {sleep+edge} {vdd} {wake} {vdd} {wake+edge} 0)
rpd pd_source pd 50
* bottom_release rises after two track phases, both enables drop while asleep and stay low after the wake
venable enable_source 0 pwl(0 {vdd} {sleep} {vdd} {sleep+edge} 0)
rtrack_enable enable_source track_enable 1k
vrelease release_source 0 pwl(0 0 {release} 0 {release+edge} {vdd} {sleep} {vdd} {sleep+edge} 0)
rbottom_release release_source bottom_release 1k

* DEVICE UNDER TEST
xdut vdd vss clk pd track_enable bottom_release clk_gated track track_b bottom hold clock_gen

* LOADS
* sequencer clock input, twelve flip-flops
.include sequencer_clock_load.sp
* two bottom-plate switches, 30 um by 0.13 um
vcm vcm 0 0.3
xbottom1 vcm bottom vcm 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
xbottom2 vcm bottom vcm 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
* two PMOS sampling switches, 20 um by 0.13 um, and the bootstraps' track_b inputs
vin in 0 0.6
xpmos1 in track_b in vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xpmos2 in track_b in vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xboot_track_b1 0 track_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xboot_track_b2 0 track_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* bootstrap track inputs, estimated
xboot_track_n1 0 track 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xboot_track_p1 vdd track vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xboot_track_n2 0 track 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xboot_track_p2 vdd track vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* bootstrap charge devices, estimated
xboot_hold_n1 0 hold 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xboot_hold_p1 vdd hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xboot_hold_n2 0 hold 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xboot_hold_p2 vdd hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* A tight truncation-error tolerance in place of a 2 ps step cap: the edges keep
* their fine steps, the flat stretches between them do not.
.option method=gear reltol=1e-4 trtol=0.1
.tran 2p {stop} 0 50p

.control
set num_threads=1
save vdd clk clk_gated track track_b bottom hold i(vdd)
run

let supply = vecmax(v(vdd))
let half = supply/2

* phases of the cycle that starts at 12 ns
meas tran clk_rise when v(clk)=half rise=1 td=11.9n
meas tran gated_rise when v(clk_gated)=half rise=1 td=11.9n
meas tran clk_fall when v(clk)=half fall=1 td=13n
meas tran gated_fall when v(clk_gated)=half fall=1 td=13n
meas tran hold_fall when v(hold)=half fall=1 td=11.9n
meas tran track_rise when v(track)=half rise=1 td=11.9n
meas tran bottom_fall when v(bottom)=half fall=1 td=13n
meas tran track_fall when v(track)=half fall=1 td=13n
meas tran track_b_rise when v(track_b)=half rise=1 td=13n
meas tran hold_rise when v(hold)=half rise=1 td=13n
let gap_fall_ps = (hold_rise - track_fall)/1p
let gap_rise_ps = (track_rise - hold_fall)/1p
let nonoverlap_ps = gap_fall_ps
if gap_rise_ps < gap_fall_ps
  let nonoverlap_ps = gap_rise_ps
end
let bottom_lead_ps = (track_fall - bottom_fall)/1p
let track_ns = (track_fall - track_rise)/1n
let track_b_skew_ps = (track_b_rise - track_fall)/1p
let gated_delay_ps = (gated_rise - clk_rise)/1p
let bottom_delay_ps = (bottom_fall - clk_fall)/1p
let hold_delay_ps = (hold_fall - clk_rise)/1p
echo "gated_delay_ps = $&gated_delay_ps"
echo "bottom_delay_ps = $&bottom_delay_ps"
echo "hold_delay_ps = $&hold_delay_ps"
echo "gap_fall_ps = $&gap_fall_ps"
echo "gap_rise_ps = $&gap_rise_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "bottom_lead_ps = $&bottom_lead_ps"
echo "track_ns = $&track_ns"
echo "track_b_skew_ps = $&track_b_skew_ps"

* supply power awake, over whole cycles
meas tran idd_awake avg i(vdd) from=12n to=28n
let power_uw = -idd_awake*supply/1u
echo "power_uw = $&power_uw"

* asleep with the clock running, over whole cycles
meas tran idd_asleep avg i(vdd) from=40n to=56n
let idd_pd_ua = -idd_asleep/1u
echo "idd_pd_ua = $&idd_pd_ua"

* bottom held high while track runs before release
meas tran bottom_held_min min v(bottom) from=1n to=9n
meas tran track_before_release_max max v(track) from=1n to=9n

* idle state, asleep and then awake with both enables low
meas tran track_idle_max max v(track) from=32n to=76n
meas tran track_b_idle_min min v(track_b) from=32n to=76n
meas tran hold_idle_min min v(hold) from=32n to=76n
meas tran bottom_idle_min min v(bottom) from=32n to=76n
.endc

.end
