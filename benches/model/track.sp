bluewell_sampler model: awake channel tracking DC input steps, gate drive and held error

* TIMELINE
* The channel has no reliable operating point at every corner, so the supply ramps from
* zero. The well is released from vdd four cycles after the clock starts, once the bias
* has settled, as the sequencer releases it, and settles within twelve more cycles.
.param period=4n
.param t_ramp=4n
.param t_clock={t_ramp+2n}
.param warm_up=16
.param t_steps={t_clock+warm_up*period}
.param cycles_per_level=3
.param t_end={t_steps+5*cycles_per_level*period+2n}
.csparam period={period}
.csparam t_steps={t_steps}
.csparam t_end={t_end}

.include ../channel_fixture.sp
.include ../sar_stress.sp
.option method=gear reltol=1e-4

* ANALOG PART, WAKE STEPS HELD DONE
.include ../sequencer_clock_load.sp
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 vdd well_enable vdd clk_gated
+ sample_p sample_n common_p common_n sampler_analog
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 0
vwell_enable well_enable 0 pwl(0 0 {t_clock+4*period} 0 {t_clock+4*period+200p} {vdd})
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT STAIRCASE
* Five differential levels from -0.4 to 0.4 V, each held for three cycles and changed
* 2.4 ns after the clock falls, once the held sample is read and before the next track phase.
.param t_level={t_clock+period/2+2.4n}
.param dwell={cycles_per_level*period}
vsource_p source_p 0 pwl(0 0 {t_ramp} 0.4 {t_level+warm_up*period} 0.4 {t_level+warm_up*period+100p} 0.5
+ {t_level+warm_up*period+dwell} 0.5 {t_level+warm_up*period+dwell+100p} 0.6
+ {t_level+warm_up*period+2*dwell} 0.6 {t_level+warm_up*period+2*dwell+100p} 0.7
+ {t_level+warm_up*period+3*dwell} 0.7 {t_level+warm_up*period+3*dwell+100p} 0.8)
vsource_n source_n 0 pwl(0 0 {t_ramp} 0.8 {t_level+warm_up*period} 0.8 {t_level+warm_up*period+100p} 0.7
+ {t_level+warm_up*period+dwell} 0.7 {t_level+warm_up*period+dwell+100p} 0.6
+ {t_level+warm_up*period+2*dwell} 0.6 {t_level+warm_up*period+2*dwell+100p} 0.5
+ {t_level+warm_up*period+3*dwell} 0.5 {t_level+warm_up*period+3*dwell+100p} 0.4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(sample_p) v(sample_n) v(common_p) v(common_n) v(source_p) v(source_n) v(in_p) v(in_n)
+ v(xdut.bottom) v(xdut.track) v(xdut.well) v(xdut.vcm) v(xdut.gate_p) v(xdut.gate_n) v(sar) v(reference)
tran 10p $&t_end 0 10p
echo "period $&period" > timeline.txt
echo "t_steps $&t_steps" >> timeline.txt
let bottom = v(xdut.bottom)
let track = v(xdut.track)
let well = v(xdut.well)
let vcm = v(xdut.vcm)
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
wrdata track.txt vdd clk bottom track sample_p sample_n common_p common_n source_p source_n in_p in_n well vcm gate_p gate_n sar reference
.endc
.end
