* converting stand-in SAR

* SAR STAND-IN
* Each plate goes first to 0.6 V, then takes three successive-approximation steps of 100, 50
* and 25 mV, the two sides in opposite directions, aiming at 0.6 V plus or minus half the held
* difference to within half a 50 mV step. The drive has the stress stand-in's timing and
* switches, which settle the array with a time constant near 0.4 ns, so a plate ends up to
* 75 mV short of its last reference at tt (drive_end_gap_mv), as the stress stand-in ends up
* to 110 mV short of 0.4 V or 0.8 V.
.param sar_start = {t_clock+period/2+2.1n}
.param sar_lsb = 50m
vsar_supply sar_supply 0 {vdd}
vsar sar 0 pulse(0 {vdd} {sar_start} 60p 60p 0.45n {period})
vsar_b sar_b 0 pulse({vdd} 0 {sar_start} 60p 60p 0.45n {period})
xsar_np sample_p sar reference_p 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsar_pp sample_p sar_b reference_p sar_supply sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsar_nn sample_n sar reference_n 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsar_pn sample_n sar_b reference_n sar_supply sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cplate_p sample_p 0 20f
cplate_n sample_n 0 20f
ccomparator_p common_p 0 10f
ccomparator_n common_n 0 10f

* HELD SAMPLES
* An ideal track-and-hold of each array's plate less its common node, tracking from 2.0 to
* 2.09 ns after the clock falls, once the switches are open and the held sample has been read.
* The plates alone are not converted, because with the common nodes floating they drop by up to
* 0.2 V as the sampling switches open, and not alike on the two sides.
vcapture sar_capture 0 pulse(0 1 {sar_start-0.1n} 10p 10p 70p {period})
bcapture_p held_p 0 i = 0.2 * v(sar_capture) * (v(held_p) - v(sample_p) + v(common_p))
bcapture_n held_n 0 i = 0.2 * v(sar_capture) * (v(held_n) - v(sample_n) + v(common_n))
ccapture_p held_p 0 1p
ccapture_n held_n 0 1p

* DECISIONS ON THE DIFFERENCE
bfirst sar_first 0 v = sgn(v(held_p) - v(held_n))
bsecond sar_second 0 v = sgn(v(held_p) - v(held_n) - {4*sar_lsb}*v(sar_first))
bthird sar_third 0 v = sgn(v(held_p) - v(held_n) - {4*sar_lsb}*v(sar_first) - {2*sar_lsb}*v(sar_second))

* REFERENCES
* Each step holds until 1.3 ns after the next clock rise, in track, where the plate is driven,
* so that neither the capture nor a held sample sees the reference return to 0.6 V.
vstep1 sar_step1 0 pulse(0 1 {sar_start+0.09n} 10p 10p {1.11n} {period})
vstep2 sar_step2 0 pulse(0 1 {sar_start+0.18n} 10p 10p {1.02n} {period})
vstep3 sar_step3 0 pulse(0 1 {sar_start+0.27n} 10p 10p {0.93n} {period})
bstep sar_offset 0 v = {2*sar_lsb}*v(sar_first)*v(sar_step1) + {sar_lsb}*v(sar_second)*v(sar_step2) + {sar_lsb/2}*v(sar_third)*v(sar_step3)
breference_p reference_p 0 v = 0.6 + v(sar_offset)
breference_n reference_n 0 v = 0.6 - v(sar_offset)
