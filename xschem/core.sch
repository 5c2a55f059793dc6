v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=in_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=gate_p}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=gate_n}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=track_b}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=bottom}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=well}
C {iopin.sym} -400 0 0 0 {name=p11 lab=sample_p}
C {iopin.sym} -400 40 0 0 {name=p12 lab=sample_n}
C {iopin.sym} -400 80 0 0 {name=p13 lab=common_p}
C {iopin.sym} -400 120 0 0 {name=p14 lab=common_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNswitch_p l=0.13u w=34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -20 0 2 0 {name=l16 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {pair 65 ohm at ss_hot 1.08 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPswitch_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l19 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 280 0 2 0 {name=l20 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 320 30 0 0 {name=l21 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 320 0 0 0 {name=l22 sig_type=std_logic lab=well}
T {bow of R(v) near zero at tt} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNbottom_p l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=common_p}
C {lab_pin.sym} 580 0 2 0 {name=l24 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {35 ohm at ss_hot 1.08 V} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cunit_p0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1000 30 0 0 {name=l28 sig_type=std_logic lab=common_p}
T {62.5 fF unit, 1 pF per side} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 0 0 0 {name=Cunit_p1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 0 {name=l29 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1150 30 0 0 {name=l30 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cunit_p2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1450 0 0 0 {name=Cunit_p3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l33 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1450 30 0 0 {name=l34 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cunit_p4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l35 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1600 30 0 0 {name=l36 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=Cunit_p5 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 0 {name=l37 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1750 30 0 0 {name=l38 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=Cunit_p6 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l39 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1900 30 0 0 {name=l40 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 2050 0 0 0 {name=Cunit_p7 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -30 0 0 {name=l41 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 2050 30 0 0 {name=l42 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cunit_p8 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l43 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1000 230 0 0 {name=l44 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1150 200 0 0 {name=Cunit_p9 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1150 170 0 0 {name=l45 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1150 230 0 0 {name=l46 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=Cunit_p10 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l47 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1300 230 0 0 {name=l48 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1450 200 0 0 {name=Cunit_p11 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 170 0 0 {name=l49 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1450 230 0 0 {name=l50 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cunit_p12 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l51 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1600 230 0 0 {name=l52 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1750 200 0 0 {name=Cunit_p13 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 170 0 0 {name=l53 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1750 230 0 0 {name=l54 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=Cunit_p14 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l55 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 1900 230 0 0 {name=l56 sig_type=std_logic lab=common_p}
C {sg13g2_pr/cap_cmim.sym} 2050 200 0 0 {name=Cunit_p15 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 170 0 0 {name=l57 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 2050 230 0 0 {name=l58 sig_type=std_logic lab=common_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNswitch_n l=0.13u w=34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l67 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 700 2 0 {name=l68 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 730 0 0 {name=l69 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 20 700 0 0 {name=l70 sig_type=std_logic lab=vss}
T {pair 65 ohm at ss_hot 1.08 V} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPswitch_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l71 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 280 700 2 0 {name=l72 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 320 730 0 0 {name=l73 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 320 700 0 0 {name=l74 sig_type=std_logic lab=well}
T {bow of R(v) near zero at tt} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNbottom_n l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l75 sig_type=std_logic lab=common_n}
C {lab_pin.sym} 580 700 2 0 {name=l76 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 730 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 700 0 0 {name=l78 sig_type=std_logic lab=vss}
T {35 ohm at ss_hot 1.08 V} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=Cunit_n0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l79 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1000 730 0 0 {name=l80 sig_type=std_logic lab=common_n}
T {62.5 fF unit, 1 pF per side} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 700 0 0 {name=Cunit_n1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1150 670 0 0 {name=l81 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1150 730 0 0 {name=l82 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=Cunit_n2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l83 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1300 730 0 0 {name=l84 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1450 700 0 0 {name=Cunit_n3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 670 0 0 {name=l85 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1450 730 0 0 {name=l86 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=Cunit_n4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l87 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1600 730 0 0 {name=l88 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1750 700 0 0 {name=Cunit_n5 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 670 0 0 {name=l89 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1750 730 0 0 {name=l90 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=Cunit_n6 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l91 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1900 730 0 0 {name=l92 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 2050 700 0 0 {name=Cunit_n7 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 670 0 0 {name=l93 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 2050 730 0 0 {name=l94 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=Cunit_n8 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l95 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1000 930 0 0 {name=l96 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1150 900 0 0 {name=Cunit_n9 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l97 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1150 930 0 0 {name=l98 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1300 900 0 0 {name=Cunit_n10 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l99 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1300 930 0 0 {name=l100 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1450 900 0 0 {name=Cunit_n11 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 870 0 0 {name=l101 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1450 930 0 0 {name=l102 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cunit_n12 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l103 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1600 930 0 0 {name=l104 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1750 900 0 0 {name=Cunit_n13 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 870 0 0 {name=l105 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1750 930 0 0 {name=l106 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 1900 900 0 0 {name=Cunit_n14 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l107 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1900 930 0 0 {name=l108 sig_type=std_logic lab=common_n}
C {sg13g2_pr/cap_cmim.sym} 2050 900 0 0 {name=Cunit_n15 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 870 0 0 {name=l109 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 2050 930 0 0 {name=l110 sig_type=std_logic lab=common_n}
