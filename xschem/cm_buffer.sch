v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pd}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPdiode l=0.5u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four 5 uA units, small gate area} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPtail l=0.5u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {60 uA, fast wake} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPref l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {weak inversion, low Vsg} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPfb l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=tail}
T {matches MPref} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNmirror l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 0 2 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror pole above 1 GHz} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNout l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1480 0 2 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches MNmirror} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNpull l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 0 2 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {holds vcm at vss asleep} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2080 0 2 0 {name=l30 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {tail off asleep} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l33 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2380 0 2 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {static inverter} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l37 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -20 250 2 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {static inverter} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=Cdecouple model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1 pF, absorbs bottom-plate kicks} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 280 0 0 {name=l44 sig_type=std_logic lab=vss}
T {vcm route to core} 640 190 0 0 0.2 0.2 {}
