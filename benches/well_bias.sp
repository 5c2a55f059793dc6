Well bias over the trim codes

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iin vdd ibias 20u
Xbias vdd vss ibias pd ibias_well ibias_cm bias_gen

* TRIM WORD
.include trim_codes.sp
.param b2=0 b1=0 b0=0
.csparam chosen2={trim2}
.csparam chosen1={trim1}
.csparam chosen0={trim0}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}
Venable well_enable vdd 0

* DEVICE
Xwell vdd vss ibias_well pd trim2 trim1 trim0 well_enable well vref_cm well_bias

* WAKE FROM POWER-DOWN, LOWEST CODE
* pd falls at 20 ns, the switch gates toggle from cycle 16 and well_enable rises at cycle 32.
.param wake=20n
Iwake vdd ibias_wake 20u
Vpd_wake pd_wake 0 pwl(0 {vdd} {wake} {vdd} {wake + 60p} 0)
Venable_wake enable_wake 0 pwl(0 0 {wake + 128n} 0 {wake + 128n + 60p} {vdd})
Vtrack_b track_b_wake 0 pulse({vdd} 0 {wake + 64n} 60p 60p 1.94n 4n)
Xbias_wake vdd vss ibias_wake pd_wake ibias_well_wake ibias_cm_wake bias_gen
Xwell_wake vdd vss ibias_well_wake pd_wake vss vss vss enable_wake well_wake vref_cm_wake well_bias
Xcm_wake vdd vss ibias_cm_wake vref_cm_wake pd_wake vcm_wake cm_buffer

* CORE PMOS SWITCHES ON THE WELL
Vplate plate 0 0.8
Xswitch_p plate track_b_wake plate well_wake sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xswitch_n plate track_b_wake plate well_wake sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* CORE IN TRACK AS THE VCM LOAD
Vsource_p source_p 0 0.6
Vsource_n source_n 0 0.6
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50
Vgate_p gate_p 0 {vdd + 0.6}
Vgate_n gate_n 0 {vdd + 0.6}
Vtrack_b_core track_b_core 0 0
Vbottom bottom 0 {vdd}
Xcore vdd vss in_p in_n gate_p gate_n track_b_core bottom vcm_wake vdd sample_p sample_n common_p common_n core

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(well) v(vref_cm) v(vdd) v(well_wake) v(vcm_wake)

* Run the wake first, at the corner's supply and the lowest code of the static copy.
* The track_b edges are breakpoints, so the dips at track start keep their fine
* steps under a 200 ps cap.
tran 10p 500n 0 200p
let target = v(well)[0]
let well_deviation = abs(v(well_wake) - target)
meas tran well_low min v(well_wake) from=148n to=500n
meas tran well_late_error max well_deviation from=298n to=500n
let undershoot = 1000 * (target - well_low)
let late_error = 1000 * well_late_error
echo well_wake_target_v = $&target
echo well_wake_min_v = $&well_low
echo well_wake_undershoot_mv = $&undershoot
echo well_wake_error_150ns_mv = $&late_error
meas tran vcm_final avg v(vcm_wake) from=480n to=500n
let vcm_deviation = abs(v(vcm_wake) - vcm_final)
meas tran vcm_early_error max vcm_deviation from=84n to=148n
meas tran vcm_late_error max vcm_deviation from=84n to=500n
meas tran vcm_settled when vcm_deviation=3m cross=LAST from=20n to=500n
let vcm_early = 1000 * vcm_early_error
let vcm_late = 1000 * vcm_late_error
let vcm_settle = (vcm_settled - 20n) * 1e9
echo vcm_wake_error_64ns_mv = $&vcm_early
echo vcm_wake_error_64ns_to_end_mv = $&vcm_late
echo vcm_wake_settle_ns = $&vcm_settle
destroy all

alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
set well0 = $&v(well)
echo well_code0_v = $well0
echo vref_cm_v = $&v(vref_cm)

alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 1
reset
op
set well1 = $&v(well)
echo well_code1_v = $well1

alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 0
reset
op
set well2 = $&v(well)
echo well_code2_v = $well2

alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 1
reset
op
set well3 = $&v(well)
echo well_code3_v = $well3

alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 0
reset
op
set well4 = $&v(well)
echo well_code4_v = $well4

alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 1
reset
op
set well5 = $&v(well)
echo well_code5_v = $well5

alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 0
reset
op
set well6 = $&v(well)
echo well_code6_v = $well6

alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
op
set well7 = $&v(well)
echo well_code7_v = $well7

let well_min = $well0
if $well1 < well_min
  let well_min = $well1
end
if $well2 < well_min
  let well_min = $well2
end
if $well3 < well_min
  let well_min = $well3
end
if $well4 < well_min
  let well_min = $well4
end
if $well5 < well_min
  let well_min = $well5
end
if $well6 < well_min
  let well_min = $well6
end
if $well7 < well_min
  let well_min = $well7
end
echo well_min_v = $&well_min

* Code 0 and then the process's own code, each at both supply ends. The
* whole deck is re-read at each supply, so that the trim word follows vdd as
* the enable does.
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam vdd = 1.08
reset
op
set well_low = $&v(well)
alterparam vdd = 1.32
reset
op
set well_high = $&v(well)
let shift = 1000 * ($well_high - $well_low)
echo well_supply_shift_mv = $&shift

alterparam b2 = $&chosen2
alterparam b1 = $&chosen1
alterparam b0 = $&chosen0
alterparam vdd = 1.08
reset
op
set chosen_low = $&v(well)
alterparam vdd = 1.32
reset
op
set chosen_high = $&v(well)
let shift_chosen = 1000 * ($chosen_high - $chosen_low)
echo well_chosen_low_v = $chosen_low
echo well_chosen_high_v = $chosen_high
echo well_supply_shift_chosen_mv = $&shift_chosen
.endc

.end
