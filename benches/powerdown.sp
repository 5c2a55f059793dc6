bluewell_sampler powerdown: asleep from the supply ramp, clock running

* TIMELINE
.param period=4n
.param t_ramp=40n
.param t_input={t_ramp+4n}
.param t_clock=48n
.param t_idle={t_clock+12*period}
.param t_end={t_clock+20*period}
.csparam t_idle={t_idle}
.csparam t_end={t_end}

.include channel_fixture.sp
.include sar_stress.sp
.option method=gear reltol=1e-4

xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 ready sample_p sample_n common_p common_n bluewell_sampler

* SUPPLY RAMP WITH PD HIGH THROUGHOUT
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd})
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT ONCE VDD IS UP
vsource_p source_p 0 pwl(0 0 {t_input} 0 {t_input+4n} 0.4)
vsource_n source_n 0 pwl(0 0 {t_input} 0 {t_input+4n} 0.8)

.control
set num_threads=1
save i(vvdd) v(vdd) v(xdut.xanalog.well)
tran 10p $&t_end 0 25p
let well_gap = v(vdd) - v(xdut.xanalog.well)
meas tran idd_pd avg i(vvdd) from=$&t_idle to=$&t_end
meas tran well_drop avg well_gap from=$&t_idle to=$&t_end
let idd_pd_ua = -idd_pd*1e6
let well_drop_mv = abs(well_drop)*1e3
echo "idd_pd_ua = $&idd_pd_ua"
echo "well_drop_mv = $&well_drop_mv"
.endc
.end
