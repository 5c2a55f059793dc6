bluewell_sampler channel: supply ramp, wake-up, first sample, step, sine, power-down

* TIMELINE
.param period=4n
.param t_ramp=20n
.param t_input={t_ramp+4n}
.param t_clock=28n
.param t_wake={t_clock+4*period+3n}
.param t_step={t_clock+145*period+0.3n}
.param t_sine={t_clock+149*period+0.3n}
.param t_sleep={t_clock+184*period+3n}
.param t_idle={t_clock+196*period}
.param t_end={t_clock+204*period}
.param f_sine={1/(32*period)}
.csparam period={period}
.csparam t_wake={t_wake}
.csparam t_step={t_step}
.csparam t_sine={t_sine}
.csparam t_sleep={t_sleep}
.csparam t_idle={t_idle}
.csparam t_end={t_end}

.include channel_fixture.sp
.include sar_stress.sp

* This bench alone runs at reltol 1e-3, which halves its run time. Against 1e-4 every figure
* stayed within its margin at tt (README, Run time).
.option method=gear reltol=1e-3

xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 ready sample_p sample_n common_p common_n bluewell_sampler

* SUPPLY RAMP WITH PD HIGH
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+60p} 0 {t_sleep} 0 {t_sleep+60p} {vdd})
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT
* Driven once vdd is up, as the port table requires: -0.4 V differential asleep,
* +0.4 V from wake-up, a full-scale step between two samples, then a full-scale
* 7.8125 MHz sine that starts from the step level.
vdc_p source_p sine_p pwl(0 0 {t_input} 0 {t_input+4n} 0.4 {t_wake} 0.4 {t_wake+100p} 0.8 {t_step} 0.8 {t_step+100p} 0.4)
vdc_n source_n sine_n pwl(0 0 {t_input} 0 {t_input+4n} 0.8 {t_wake} 0.8 {t_wake+100p} 0.4 {t_step} 0.4 {t_step+100p} 0.8)
vsine_p sine_p 0 sin(0.2 0.2 {f_sine} {t_sine} 0 -90)
vsine_n sine_n 0 sin(-0.2 -0.2 {f_sine} {t_sine} 0 -90)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(ready) v(sample_p) v(sample_n) v(common_p) v(common_n) v(source_p) v(source_n) v(vdd)
+ v(xdut.xanalog.bottom) v(xdut.xanalog.well) v(xdut.xanalog.vcm)
+ v(xdut.xanalog.xboot_p.boot_top) v(xdut.xanalog.xboot_p.boot_bottom) v(xdut.xanalog.xboot_n.boot_top) v(xdut.xanalog.xboot_n.boot_bottom)
+ v(xdut.xanalog.track) i(vvdd)
listing > netlist.txt
listing e > netlist_flat.txt
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions run tran 10p $&t_end 0 25p
source junctions_run.cmd
echo "period $&period" > timeline.txt
echo "t_wake $&t_wake" >> timeline.txt
echo "t_step $&t_step" >> timeline.txt
echo "t_sine $&t_sine" >> timeline.txt
echo "t_sleep $&t_sleep" >> timeline.txt

* POWER, WHOLE CHANNEL, 32 WHOLE CYCLES OF THE FULL-SCALE SINE
let supply_power = -v(vdd)*i(vvdd)
let t_power = t_sine + 2*period - 0.3n
let t_power_end = t_power + 32*period
meas tran power avg supply_power from=$&t_power to=$&t_power_end
let power_mw = power*1e3
echo "power_mw = $&power_mw"

* POWER-DOWN, CLOCK RUNNING
* The well figure is its distance from vdd either way, so a well above vdd counts too.
let well_gap = v(vdd) - v(xdut.xanalog.well)
meas tran idd_pd avg i(vvdd) from=$&t_idle to=$&t_end
meas tran well_drop avg well_gap from=$&t_idle to=$&t_end
let idd_pd_ua = -idd_pd*1e6
let well_drop_mv = abs(well_drop)*1e3
echo "idd_pd_ua = $&idd_pd_ua"
echo "well_drop_mv = $&well_drop_mv"

let bottom = v(xdut.xanalog.bottom)
let track = v(xdut.xanalog.track)
let well = v(xdut.xanalog.well)
let vcm = v(xdut.xanalog.vcm)
let boot_top_p = v(xdut.xanalog.xboot_p.boot_top)
let boot_bottom_p = v(xdut.xanalog.xboot_p.boot_bottom)
let boot_top_n = v(xdut.xanalog.xboot_n.boot_top)
let boot_bottom_n = v(xdut.xanalog.xboot_n.boot_bottom)
wrdata channel.txt vdd clk pd ready bottom track sample_p sample_n common_p common_n source_p source_n well vcm boot_top_p boot_bottom_p boot_top_n boot_bottom_n
.endc
.end
