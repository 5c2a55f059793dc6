v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=track}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=track_b}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=hold}
C {opin.sym} -400 -160 0 0 {name=p7 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cboot model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l8 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=boot_bottom}
T {3.5 pF holds the gate drive alternation from the SAR plate level to 0.7 mV at tt (3.6 mV at 600 fF)} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MNcharge l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 2 0 {name=l11 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} 320 -370 0 0 {name=l12 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 320 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
T {recharges the 3.5 pF Cboot within hold at ss_cold, with MNbottom in series} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MNpump_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 2 0 {name=l15 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 620 -370 0 0 {name=l16 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} 620 -400 0 0 {name=l17 sig_type=std_logic lab=vss}
T {restores pump_a to vdd} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MNpump_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -400 2 0 {name=l19 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} 920 -370 0 0 {name=l20 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 920 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {restores pump_b to vdd} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=Cpump_a model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l22 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} 1200 -370 0 0 {name=l23 sig_type=std_logic lab=hold_drive}
T {pump_a near 2 VDD in hold, against the wide MNcharge gate} 1240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=Cpump_b model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l24 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 1400 -370 0 0 {name=l25 sig_type=std_logic lab=track}
T {pump_b near 2 VDD in track} 1440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPseries l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 0 2 0 {name=l28 sig_type=std_logic lab=boost}
C {lab_pin.sym} 620 0 0 0 {name=l29 sig_type=std_logic lab=boot_top}
T {gate rise with switch load} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNboost l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l30 sig_type=std_logic lab=boost}
C {lab_pin.sym} 880 300 2 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 330 0 0 {name=l32 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 920 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {holds boost at boot_bottom} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNstart l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l34 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1180 300 2 0 {name=l35 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 330 0 0 {name=l36 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1220 300 0 0 {name=l37 sig_type=std_logic lab=vss}
T {starts the series PMOS} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPrelease l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l39 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1180 0 2 0 {name=l40 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 0 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {turns the series PMOS off at track end; well on vdd, since boot_top lags vdd in the supply ramp and asleep} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNfollow l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 1480 300 2 0 {name=l43 sig_type=std_logic lab=track}
C {lab_pin.sym} 1520 330 0 0 {name=l44 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1520 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {holds boot_bottom up at track start} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNinput l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 300 2 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 330 0 0 {name=l48 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 320 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {bottom plate follows in} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNbottom l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l50 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 580 300 2 0 {name=l51 sig_type=std_logic lab=hold_drive}
C {lab_pin.sym} 620 330 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l53 sig_type=std_logic lab=vss}
T {resets the bottom plate within hold, in series with MNcharge} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNcascode l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 600 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l56 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 320 600 0 0 {name=l57 sig_type=std_logic lab=vss}
T {gate fall within non-overlap; wide so the discharge node follows the gate rise and its drain-source stays under 1.5 V} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNdischarge l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l58 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 580 600 2 0 {name=l59 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 620 630 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l61 sig_type=std_logic lab=vss}
T {gate fall within non-overlap} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=Ctop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l62 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} -300 330 0 0 {name=l63 sig_type=std_logic lab=vss}
T {top plate wiring} -270 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=Cbottom model=cparasitic C=69f spiceprefix=X}
C {lab_pin.sym} -300 470 0 0 {name=l64 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} -300 530 0 0 {name=l65 sig_type=std_logic lab=vss}
T {bottom plate to substrate, scaled with the plate area} -270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 700 0 0 {name=Cgate model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 670 0 0 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} -300 730 0 0 {name=l67 sig_type=std_logic lab=vss}
T {gate route to the switch} -270 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 900 0 0 {name=Cpump_a_plate model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=l68 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} -300 930 0 0 {name=l69 sig_type=std_logic lab=vss}
T {pump plate and route} -270 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 1100 0 0 {name=Cpump_b_plate model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=l70 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} -300 1130 0 0 {name=l71 sig_type=std_logic lab=vss}
T {pump plate and route} -270 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPhold_invert l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 2 0 {name=l73 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 -370 0 0 {name=l74 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1820 -400 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {input sized like the hold load it replaces, to keep the clock timing} 1840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MNhold_invert l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l76 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1780 -200 2 0 {name=l77 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 -170 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {input sized like the hold load it replaces, to keep the clock timing} 1840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPhold_drive l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -400 2 0 {name=l81 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2220 -370 0 0 {name=l82 sig_type=std_logic lab=hold_drive}
C {lab_pin.sym} 2220 -400 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {drives Cpump_a and MNbottom off the shared hold line} 2240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNhold_drive l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l84 sig_type=std_logic lab=hold_drive}
C {lab_pin.sym} 2180 -200 2 0 {name=l85 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2220 -170 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -200 0 0 {name=l87 sig_type=std_logic lab=vss}
T {drives Cpump_a and MNbottom off the shared hold line} 2240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNfloor_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l90 sig_type=std_logic lab=pump_a}
C {lab_pin.sym} 1820 0 0 0 {name=l91 sig_type=std_logic lab=vss}
T {keeps pump_a near vdd - Vt at the first hold fall after a sleep, so the first track cannot put 1.7 V across the MNpump_b gate} 1840 -50 0 0 0.2 0.2 {}
