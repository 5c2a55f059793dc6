bluewell_sampler sfdr on the converting stand-in SAR: full-scale 111.328125 MHz, 57 cycles in 128 samples, sequencer outputs driven by the bench

* TIMELINE
.param period=4n
.param t_ramp=10n
.param t_input={t_ramp+2n}
.param t_clock={t_ramp+4n}
.param t_wake={t_clock+2*period+3n}
.param t_record={t_clock+80*period}
.param t_end={t_clock+212*period}
.param f_input={57/(128*period)}
.csparam period={period}
.csparam t_wake={t_wake}
.csparam t_record={t_record}
.csparam t_end={t_end}

.include awake_fixture.sp
.include sar_converting.sp
.option method=gear reltol=1e-4

* SUPPLY RAMP WITH PD HIGH, BIAS
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+60p} 0)
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT, FULL SCALE, ONCE VDD IS UP
vcommon_p source_p sine_p pwl(0 0 {t_input} 0 {t_input+2n} 0.6)
vcommon_n source_n sine_n pwl(0 0 {t_input} 0 {t_input+2n} 0.6)
vsine_p sine_p 0 sin(0 0.2 {f_input} {t_input+2n} 0 0)
vsine_n sine_n 0 sin(0 -0.2 {f_input} {t_input+2n} 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(ready) v(sample_p) v(sample_n) v(common_p) v(common_n) v(source_p) v(source_n) v(vdd)
+ v(xdut.bottom) v(xdut.track) v(sar) v(reference_p) v(reference_n)
listing > netlist.txt
listing e > netlist_flat.txt
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions run tran 10p $&t_end 0 25p
source junctions_run.cmd
echo "period $&period" > timeline.txt
echo "t_wake $&t_wake" >> timeline.txt
echo "t_record $&t_record" >> timeline.txt

let bottom = v(xdut.bottom)
let track = v(xdut.track)
wrdata sfdr_converting.txt vdd clk pd ready bottom track sample_p sample_n common_p common_n source_p source_n sar reference_p reference_n
.endc
.end
