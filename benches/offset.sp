bluewell_sampler offset: zero differential input, 12 cycles after a quiet settle, one mismatch sample

* TIMELINE
.param period=4n
.param t_ramp=10n
.param t_input={t_ramp+2n}
.param t_well={t_ramp+10n}
.param t_clock=150n
.param t_record={t_clock+8*period}
.param t_end={t_record+4*period+1n}
.csparam period={period}
.csparam t_record={t_record}
.csparam t_end={t_end}

.include channel_fixture.sp
.include sar_stress.sp
.option method=gear reltol=1e-4

* ANALOG PART, WAKE STEPS HELD DONE
* The sequencer is left out to keep each mismatch sample short. Its outputs are
* held at their ready state, and its flip-flops load clk_gated. well_enable rises
* only after the supply, so that the well comes down from vdd as in the wake
* sequence and no plate junction is forward-biased while the bias starts.
.include sequencer_clock_load.sp
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 0
venable track_enable 0 pwl(0 0 {t_ramp} {vdd})
vwell_enable well_enable 0 pwl(0 0 {t_well} 0 {t_well+60p} {vdd})
vrelease bottom_release 0 pwl(0 0 {t_ramp} {vdd})
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT AT THE COMMON MODE, ONCE VDD IS UP
vsource_p source_p 0 pwl(0 0 {t_input} 0 {t_input+2n} 0.6)
vsource_n source_n 0 pwl(0 0 {t_input} 0 {t_input+2n} 0.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(sample_p) v(sample_n) v(common_p) v(common_n) v(xdut.bottom)

* The clock starts once the bias, vref_cm and the well have settled (about
* 130 ns). The 200 ps step cap serves that quiet stretch, and the truncation-error
* control sets the step once the clock runs, which moves each sample by about 1 %
* against a 10 ps cap. The first track phase charges the plates to 0.6 V and lifts
* vcm by about 0.2 V for some 30 ns, hence the eight cycles before the record.
tran 10p $&t_end 0 200p
echo "period $&period" > timeline.txt
echo "t_record $&t_record" >> timeline.txt
let bottom = v(xdut.bottom)
wrdata offset.txt vdd bottom sample_p sample_n common_p common_n
.endc
.end
