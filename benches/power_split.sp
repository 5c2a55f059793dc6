bluewell_sampler power split: each block on its own sense source (channel split by scripts/power_split.py), awake with the full-scale 111.3 MHz input or asleep

* TIMELINE
* asleep (0 or 1), vdd and process_id come from the header that the script writes.
* Awake, pd falls two cycles after the clock starts, ready rises near cycle 74, and the
* supply is averaged over cycles 80 to 96. Asleep, pd stays high from the supply ramp, as
* in the powerdown bench, and the supply is averaged over cycles 12 to 20.
.param period=4n
.param t_ramp=40n
.param t_input={t_ramp+4n}
.param t_clock=48n
.param t_wake={t_clock+2*period+3n}
.param t_start={asleep ? t_clock+12*period : t_clock+80*period}
.param t_stop={asleep ? t_clock+20*period : t_clock+96*period}
.param f_input={57/(128*period)}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.include channel_fixture.sp
.include sar_stress.sp
.option method=gear reltol=1e-4

xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 ready sample_p sample_n common_p common_n bluewell_sampler

* SUPPLY RAMP WITH PD HIGH, BIAS
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+60p} {asleep*vdd})
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT ONCE VDD IS UP
* Awake, a full-scale sine about 0.6 V. Asleep, 0.4 V and 0.8 V, as in the powerdown bench.
vcommon_p source_p sine_p pwl(0 0 {t_input} 0 {t_input+4n} {0.6-0.2*asleep})
vcommon_n source_n sine_n pwl(0 0 {t_input} 0 {t_input+4n} {0.6+0.2*asleep})
vsine_p sine_p 0 sin(0 {0.2*(1-asleep)} {f_input} {t_input+4n} 0 0)
vsine_n sine_n 0 sin(0 {-0.2*(1-asleep)} {f_input} {t_input+4n} 0 0)

.control
set num_threads=1
save v(vdd) v(ready) i(vvdd)
+ i(v.xdut.vsense_wake_sequencer) i(v.xdut.xanalog.vsense_clock_gen) i(v.xdut.xanalog.vsense_bootstrap_p)
+ i(v.xdut.xanalog.vsense_bootstrap_n) i(v.xdut.xanalog.vsense_core) i(v.xdut.xanalog.vsense_well_bias)
+ i(v.xdut.xanalog.vsense_cm_buffer) i(v.xdut.xanalog.vsense_bias_gen)
tran 10p $&t_stop 0 25p

* WHOLE CHANNEL
meas tran supply avg i(vvdd) from=$&t_start to=$&t_stop
meas tran ready_level avg v(ready) from=$&t_start to=$&t_stop
let total_ua = -supply*1e6
let ready_v = ready_level
echo "total_ua = $&total_ua"
echo "ready_v = $&ready_v"

* EACH BLOCK
meas tran wake_sequencer avg i(v.xdut.vsense_wake_sequencer) from=$&t_start to=$&t_stop
meas tran clock_gen avg i(v.xdut.xanalog.vsense_clock_gen) from=$&t_start to=$&t_stop
meas tran bootstrap_p avg i(v.xdut.xanalog.vsense_bootstrap_p) from=$&t_start to=$&t_stop
meas tran bootstrap_n avg i(v.xdut.xanalog.vsense_bootstrap_n) from=$&t_start to=$&t_stop
meas tran core avg i(v.xdut.xanalog.vsense_core) from=$&t_start to=$&t_stop
meas tran well_bias avg i(v.xdut.xanalog.vsense_well_bias) from=$&t_start to=$&t_stop
meas tran cm_buffer avg i(v.xdut.xanalog.vsense_cm_buffer) from=$&t_start to=$&t_stop
meas tran bias_gen avg i(v.xdut.xanalog.vsense_bias_gen) from=$&t_start to=$&t_stop
let wake_sequencer_ua = wake_sequencer*1e6
let clock_gen_ua = clock_gen*1e6
let bootstrap_p_ua = bootstrap_p*1e6
let bootstrap_n_ua = bootstrap_n*1e6
let core_ua = core*1e6
let well_bias_ua = well_bias*1e6
let cm_buffer_ua = cm_buffer*1e6
let bias_gen_ua = bias_gen*1e6
echo "wake_sequencer_ua = $&wake_sequencer_ua"
echo "clock_gen_ua = $&clock_gen_ua"
echo "bootstrap_p_ua = $&bootstrap_p_ua"
echo "bootstrap_n_ua = $&bootstrap_n_ua"
echo "core_ua = $&core_ua"
echo "well_bias_ua = $&well_bias_ua"
echo "cm_buffer_ua = $&cm_buffer_ua"
echo "bias_gen_ua = $&bias_gen_ua"
.endc
.end
