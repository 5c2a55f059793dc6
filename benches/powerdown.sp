bluewell_sampler powerdown: asleep at the long-sleep operating point, clock running

* The supply current asleep is read with every floating node at its long-sleep level, which
* an operating point with pd high gives, as in the sleep bench. A transient from the supply
* ramp would read the tail of the bootstrap capacitor's charge through MNcharge in weak
* inversion, which falls as 1/t (about 0.15 pC/t a bootstrap at ff_hot, 1.8 uA each 60 ns
* into the sleep) and is no current that the channel draws asleep.

* TIMELINE
.param period=4n
.param t_clock=0
.param t_idle={4*period}
.param t_end={20*period}
.csparam t_idle={t_idle}
.csparam t_end={t_end}

.include channel_fixture.sp
.include sar_stress.sp
.option method=gear reltol=1e-4

xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 ready sample_p sample_n common_p common_n bluewell_sampler

* ASLEEP, SUPPLY UP; THE CLOCK RUNS FROM THE OPERATING POINT ON
vvdd vdd 0 {vdd}
vpd pd 0 {vdd}
ibias 0 ibias 20u

* INPUT AT -0.4 V DIFFERENTIAL, AS THE CHANNEL BENCH SLEEPS
vsource_p source_p 0 0.4
vsource_n source_n 0 0.8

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
