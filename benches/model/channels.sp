bluewell_sampler model: four awake channels held at two DC inputs, one mismatch sample

* TIMELINE
* Four channels find no operating point together, so the supply ramps from zero and the
* first four samples let each Cboot charge.
.param period=4n
.param t_ramp=2n
.param t_clock={t_ramp+2n}
.param t_step={t_clock+period/2+2.4n+4*period}
.param t_end={t_clock+10*period+1n}
.csparam period={period}
.csparam t_step={t_step}
.csparam t_end={t_end}

.include ../trim_codes.sp
.include ../../spice/bluewell_sampler.spice
.include ../sequencer_clock_load.sp
.option method=gear reltol=1e-4

* SUPPLY, BIAS, TRIM, CLOCK
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 0
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}
vclock clock_source 0 pulse(0 {vdd} {t_clock} 60p 60p {period/2-60p} {period})

* INPUT, +0.3 V DIFFERENTIAL FOR FIVE SAMPLES, THEN -0.3 V
vsource_p source_p 0 pwl(0 0 {t_ramp} 0.75 {t_step} 0.75 {t_step+100p} 0.45)
vsource_n source_n 0 pwl(0 0 {t_ramp} 0.45 {t_step} 0.45 {t_step+100p} 0.75)

* FOUR CHANNELS, WAKE STEPS HELD DONE
* Each has its own 50 ohm clock and input resistors, 20 uA bias, 20 fF SAR load on each
* plate and the sequencer's clock load.
ibias0 0 ibias0 pwl(0 0 {t_ramp} 20u)
rclock0 clock_source clk0 50
rsource_p0 source_p in_p0 50
rsource_n0 source_n in_n0 50
xdut0 vdd 0 in_p0 in_n0 clk0 ibias0 pd trim2 trim1 trim0 vdd vdd vdd clk_gated
+ sample_p0 sample_n0 common_p0 common_n0 sampler_analog
csar_p0 sample_p0 0 20f
csar_n0 sample_n0 0 20f

ibias1 0 ibias1 pwl(0 0 {t_ramp} 20u)
rclock1 clock_source clk1 50
rsource_p1 source_p in_p1 50
rsource_n1 source_n in_n1 50
xdut1 vdd 0 in_p1 in_n1 clk1 ibias1 pd trim2 trim1 trim0 vdd vdd vdd clk_gated1
+ sample_p1 sample_n1 common_p1 common_n1 sampler_analog
xsequencer_load1 clk_gated1 vdd 0 sequencer_clock_load
csar_p1 sample_p1 0 20f
csar_n1 sample_n1 0 20f

ibias2 0 ibias2 pwl(0 0 {t_ramp} 20u)
rclock2 clock_source clk2 50
rsource_p2 source_p in_p2 50
rsource_n2 source_n in_n2 50
xdut2 vdd 0 in_p2 in_n2 clk2 ibias2 pd trim2 trim1 trim0 vdd vdd vdd clk_gated2
+ sample_p2 sample_n2 common_p2 common_n2 sampler_analog
xsequencer_load2 clk_gated2 vdd 0 sequencer_clock_load
csar_p2 sample_p2 0 20f
csar_n2 sample_n2 0 20f

ibias3 0 ibias3 pwl(0 0 {t_ramp} 20u)
rclock3 clock_source clk3 50
rsource_p3 source_p in_p3 50
rsource_n3 source_n in_n3 50
xdut3 vdd 0 in_p3 in_n3 clk3 ibias3 pd trim2 trim1 trim0 vdd vdd vdd clk_gated3
+ sample_p3 sample_n3 common_p3 common_n3 sampler_analog
xsequencer_load3 clk_gated3 vdd 0 sequencer_clock_load
csar_p3 sample_p3 0 20f
csar_n3 sample_n3 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(source_p) v(source_n)
+ v(sample_p0) v(sample_n0) v(common_p0) v(common_n0) v(xdut0.bottom)
+ v(sample_p1) v(sample_n1) v(common_p1) v(common_n1) v(xdut1.bottom)
+ v(sample_p2) v(sample_n2) v(common_p2) v(common_n2) v(xdut2.bottom)
+ v(sample_p3) v(sample_n3) v(common_p3) v(common_n3) v(xdut3.bottom)
* A 50 ps step cap moved the four channels' offsets by at most 3 uV and their gains by at
* most 7 ppm against a 10 ps cap (tt, one mismatch sample), and cut the run from 2.9 to 2.2 minutes.
tran 10p $&t_end 0 50p
echo "period $&period" > timeline.txt
echo "t_step $&t_step" >> timeline.txt
let bottom0 = v(xdut0.bottom)
let bottom1 = v(xdut1.bottom)
let bottom2 = v(xdut2.bottom)
let bottom3 = v(xdut3.bottom)
wrdata channels.txt vdd source_p source_n sample_p0 sample_n0 common_p0 common_n0 bottom0
+ sample_p1 sample_n1 common_p1 common_n1 bottom1 sample_p2 sample_n2 common_p2 common_n2 bottom2
+ sample_p3 sample_n3 common_p3 common_n3 bottom3
.endc
.end
