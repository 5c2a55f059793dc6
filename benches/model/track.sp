bluewell_sampler model: awake channel tracking DC input steps, gate drive and held error

* TIMELINE
* Every block starts from its operating point with the clock low, so each Cboot is
* charged and the well settled at t = 0, and four cycles suffice before the first step.
.param period=4n
.param t_clock=2n
.param t_steps={t_clock+4*period}
.param cycles_per_level=3
.param t_end={t_steps+5*cycles_per_level*period}
.csparam period={period}
.csparam t_steps={t_steps}
.csparam t_end={t_end}

.include ../channel_fixture.sp
.option method=gear reltol=1e-4

* ANALOG PART, WAKE STEPS HELD DONE
.include ../sequencer_clock_load.sp
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 vdd vdd vdd clk_gated
+ sample_p sample_n common_p common_n sampler_analog
vvdd vdd 0 {vdd}
vpd pd 0 0
ibias 0 ibias 20u

* INPUT STAIRCASE
* Five differential levels from -0.4 to 0.4 V, each held for three cycles and changed
* 2.4 ns after the clock falls, once the held sample is read and before the next track phase.
.param t_level={t_clock+period/2+2.4n}
.param dwell={cycles_per_level*period}
vsource_p source_p 0 pwl(0 0.4 {t_level+4*period} 0.4 {t_level+4*period+100p} 0.5
+ {t_level+4*period+dwell} 0.5 {t_level+4*period+dwell+100p} 0.6
+ {t_level+4*period+2*dwell} 0.6 {t_level+4*period+2*dwell+100p} 0.7
+ {t_level+4*period+3*dwell} 0.7 {t_level+4*period+3*dwell+100p} 0.8)
vsource_n source_n 0 pwl(0 0.8 {t_level+4*period} 0.8 {t_level+4*period+100p} 0.7
+ {t_level+4*period+dwell} 0.7 {t_level+4*period+dwell+100p} 0.6
+ {t_level+4*period+2*dwell} 0.6 {t_level+4*period+2*dwell+100p} 0.5
+ {t_level+4*period+3*dwell} 0.5 {t_level+4*period+3*dwell+100p} 0.4)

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
