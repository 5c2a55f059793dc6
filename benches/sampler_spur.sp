awake sampler spurs at each well code: 109.375 MHz, 7 cycles in 16 samples, converting stand-in SAR
* The trim word steps up from code 0 to code 7, one window of 32 cycles a code, and the last
* window holds well_enable low so that the well sits at vdd. Each window settles for 16 cycles
* and then holds 16 samples. The clock runs throughout, because the sampler takes about 20
* cycles after its first clock edge to reach steady state, and the codes rise, because the
* well buffer settles faster after a step up than after a step down.

* TIMELINE
.param period=4n
.param t_ramp=10n
.param t_input={t_ramp+2n}
.param t_clock=90n
.param settle=16
.param window=32
.param t_first={t_clock+8*period}
.param t_end={t_first+9*window*period+period}
.param f_input={7/(16*period)}
.csparam period={period}
.csparam t_first={t_first}
.csparam window={window}
.csparam settle={settle}
.csparam t_end={t_end}

.include ../spice/bluewell_sampler.spice
.include sequencer_clock_load.sp
.option method=gear reltol=1e-4

* SUPPLY, BIAS AND ENABLES
* The well is enabled as soon as the supply is up, and the clock starts once the well buffer
* has taken the well to the first code, because clocked cycles cost twice as many time steps.
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 0
ibias 0 ibias pwl(0 0 {t_ramp} 20u)
vtrack_enable track_enable_source 0 pwl(0 0 {t_ramp} {vdd})
vbottom_release bottom_release_source 0 pwl(0 0 {t_ramp} {vdd})
vwell_enable well_enable_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+0.2n} {vdd} {t_first+8*window*period} {vdd}
+ {t_first+8*window*period+0.2n} 0)
rtrack_enable track_enable_source track_enable 1k
rbottom_release bottom_release_source bottom_release 1k
rwell_enable well_enable_source well_enable 1k

* TRIM WORD, CODES 0 TO 7
* Each code takes effect at the start of its window, at a rising clock edge.
.param w1={t_first+1*window*period} w2={t_first+2*window*period} w3={t_first+3*window*period}
.param w4={t_first+4*window*period} w5={t_first+5*window*period} w6={t_first+6*window*period}
.param w7={t_first+7*window*period}
vtrim0 trim0 0 pwl(0 0 {w1} 0 {w1+0.1n} {vdd} {w2} {vdd} {w2+0.1n} 0 {w3} 0 {w3+0.1n} {vdd}
+ {w4} {vdd} {w4+0.1n} 0 {w5} 0 {w5+0.1n} {vdd} {w6} {vdd} {w6+0.1n} 0 {w7} 0 {w7+0.1n} {vdd})
vtrim1 trim1 0 pwl(0 0 {w2} 0 {w2+0.1n} {vdd} {w4} {vdd} {w4+0.1n} 0 {w6} 0 {w6+0.1n} {vdd})
vtrim2 trim2 0 pwl(0 0 {w4} 0 {w4+0.1n} {vdd})

* CLOCK, 50 OHM, 60 PS EDGES
vclock clock_source 0 pulse(0 {vdd} {t_clock} 60p 60p {period/2-60p} {period})
rclock clock_source clk 50

* INPUT, FULL SCALE, ONCE VDD IS UP, 50 OHM PER SIDE
vcommon_p source_p sine_p pwl(0 0 {t_input} 0 {t_input+2n} 0.6)
vcommon_n source_n sine_n pwl(0 0 {t_input} 0 {t_input+2n} 0.6)
vsine_p sine_p 0 sin(0 0.2 {f_input} {t_input+2n} 0 0)
vsine_n sine_n 0 sin(0 -0.2 {f_input} {t_input+2n} 0 0)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

.include sar_converting.sp

* DEVICE UNDER TEST
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(sample_p) v(sample_n) v(common_p) v(common_n) v(source_p) v(source_n) v(in_p) v(in_n)
+ v(xdut.bottom) v(xdut.well)
tran 10p $&t_end 0 25p
echo "period $&period" > timeline.txt
echo "t_first $&t_first" >> timeline.txt
echo "window $&window" >> timeline.txt
echo "settle $&settle" >> timeline.txt

let bottom = v(xdut.bottom)
let well = v(xdut.well)
wrdata spur.txt vdd clk bottom sample_p sample_n common_p common_n source_p source_n in_p in_n well

* WELL AND FORWARD BIAS OF EACH CODE
let plate_p = v(sample_p) - well
let plate_n = v(sample_n) - well
let input_p = v(in_p) - well
let input_n = v(in_n) - well
let code = 0
while code < 9
  let t_start = t_first + (code * window + settle) * period
  let t_stop = t_first + (code + 1) * window * period
  meas tran well_level avg well from=$&t_start to=$&t_stop
  meas tran well_first find well at=$&t_start
  meas tran well_last find well at=$&t_stop
  meas tran plate_p_max max plate_p from=$&t_start to=$&t_stop
  meas tran plate_n_max max plate_n from=$&t_start to=$&t_stop
  meas tran input_p_max max input_p from=$&t_start to=$&t_stop
  meas tran input_n_max max input_n from=$&t_start to=$&t_stop
  let forward = max(max(plate_p_max, plate_n_max), max(input_p_max, input_n_max))
  let drift = 1000 * (well_last - well_first)
  echo "well_c$&code = $&well_level"
  echo "forward_plate_well_c$&code = $&forward"
  echo "well_drift_mv_c$&code = $&drift"
  let code = code + 1
end
.endc
.end
