* stress stand-in SAR

* SAR STAND-IN
* Both plates are driven alike to 0.4 V or 0.8 V, alternating, late in every hold
* phase: after the held sample is read (up to 2.0 ns after the clock falls, at ss_cold) and
* before the bottom phase rises again (0.73 ns after the clock rises, at ff_hot). The
* transmission gates are the SAR switch load, on a supply of their own so that the
* channel's current excludes them.
vsar_supply sar_supply 0 {vdd}
vsar sar 0 pulse(0 {vdd} {t_clock+period/2+2.1n} 60p 60p 0.45n {period})
vsar_b sar_b 0 pulse({vdd} 0 {t_clock+period/2+2.1n} 60p 60p 0.45n {period})
vreference reference 0 pulse(0.4 0.8 {t_clock+period/2} 60p 60p {period-60p} {2*period})
xsar_np sample_p sar reference 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsar_pp sample_p sar_b reference sar_supply sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsar_nn sample_n sar reference 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsar_pn sample_n sar_b reference sar_supply sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cplate_p sample_p 0 20f
cplate_n sample_n 0 20f
ccomparator_p common_p 0 10f
ccomparator_n common_n 0 10f
