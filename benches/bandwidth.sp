bluewell_sampler bandwidth: held tones at 7.8125 and 601.5625 MHz, each side at each end of the range, sequencer outputs driven by the bench

* TIMELINE
* Two records of 32 samples: P at 0.4 V and N at 0.8 V, then the two ends swapped.
.param period=4n
.param t_ramp=10n
.param t_input={t_ramp+2n}
.param t_clock={t_ramp+4n}
.param t_wake={t_clock+2*period+3n}
.param t_first={t_clock+80*period}
.param t_swap={t_clock+113*period+period/2+0.6n}
.param t_second={t_clock+118*period}
.param t_end={t_clock+151*period}
.param f_low={1/(32*period)}
.param f_high={77/(32*period)}
.csparam period={period}
.csparam t_wake={t_wake}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_end={t_end}

.include awake_fixture.sp
.include sar_stress.sp
* reltol 1e-3 read 745.3 MHz at ss_hot against 737.8 MHz at 1e-4, each end within 1.5 %
* (schematic cells, extracted core), and cut the run from 5.5 to 3.3 minutes.
.option method=gear reltol=1e-3

* SUPPLY RAMP WITH PD HIGH, BIAS
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+60p} 0)
ibias 0 ibias pwl(0 0 {t_ramp} 20u)

* INPUT: DC END PLUS TWO 10 MV TONES ON EACH SIDE, ONCE VDD IS UP
* The tones are in antiphase on the two sides, as a differential signal is, so that
* vcm carries no tone current. Each side is still read alone, at its own end.
vdc_p source_p tone_low_p pwl(0 0 {t_input} 0 {t_input+2n} 0.4 {t_swap} 0.4 {t_swap+100p} 0.8)
vtone_low_p tone_low_p tone_high_p sin(0 10m {f_low} {t_input+2n} 0 0)
vtone_high_p tone_high_p 0 sin(0 10m {f_high} {t_input+2n} 0 0)
vdc_n source_n tone_low_n pwl(0 0 {t_input} 0 {t_input+2n} 0.8 {t_swap} 0.8 {t_swap+100p} 0.4)
vtone_low_n tone_low_n tone_high_n sin(0 -10m {f_low} {t_input+2n} 0 0)
vtone_high_n tone_high_n 0 sin(0 -10m {f_high} {t_input+2n} 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(xdut.bottom) v(sample_p) v(sample_n) v(common_p) v(common_n) v(vdd)
tran 10p $&t_end 0 25p
echo "period $&period" > timeline.txt
echo "t_first $&t_first" >> timeline.txt
echo "t_second $&t_second" >> timeline.txt
let bottom = v(xdut.bottom)
wrdata bandwidth.txt vdd ready bottom sample_p sample_n common_p common_n
.endc
.end
