v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim0}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=well_enable}
C {opin.sym} -400 -280 0 0 {name=p9 lab=well}
C {opin.sym} -400 -240 0 0 {name=p10 lab=vref_cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPdiode l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four 5 uA units, fast wake} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MPdiodetop l=0.25u w=32u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l255 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} -20 2250 2 0 {name=l256 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2280 0 0 {name=l257 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2250 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {16x bottom W/L, low Vsd} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPstring l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=xstring}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {20 uA, fast string settling} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=MPstringtop l=0.25u w=32u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=l259 sig_type=std_logic lab=xstring}
C {lab_pin.sym} 280 2250 2 0 {name=l260 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 2280 0 0 {name=l261 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 320 2250 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {16x bottom W/L, low Vsd} 340 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPnbias l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=xnbias}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {10 uA to the NMOS diode} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=MPnbiastop l=0.25u w=32u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=l263 sig_type=std_logic lab=xnbias}
C {lab_pin.sym} 580 2250 2 0 {name=l264 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 2280 0 0 {name=l265 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 2250 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {16x bottom W/L, low Vsd} 640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPinject l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=xinject}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {half unit, 2.5 uA replica} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=MPinjecttop l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l267 sig_type=std_logic lab=xinject}
C {lab_pin.sym} 880 2250 2 0 {name=l268 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 2280 0 0 {name=l269 sig_type=std_logic lab=level}
C {lab_pin.sym} 920 2250 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {16x bottom W/L, low Vsd} 940 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPfold l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=xfold}
C {lab_pin.sym} 1180 0 2 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {5 uA into the folding node} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MPfoldtop l=0.25u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l271 sig_type=std_logic lab=xfold}
C {lab_pin.sym} 1180 2250 2 0 {name=l272 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 2280 0 0 {name=l273 sig_type=std_logic lab=fold_supply}
C {lab_pin.sym} 1220 2250 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {16x bottom W/L, low Vsd} 1240 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPfoldon l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 1480 0 2 0 {name=l22 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=fold_supply}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {switch, on from release} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNdiode l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 0 2 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {four 2.5 uA units} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNsink l=2u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2080 0 2 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=sink_source}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {15 uA, 10 uA through MPinput} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNsinkon l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 sig_type=std_logic lab=sink_source}
C {lab_pin.sym} 2380 0 2 0 {name=l34 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 2420 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch, 10 mV drop} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNreplica l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l37 sig_type=std_logic lab=input}
C {lab_pin.sym} -20 250 2 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {one unit, 2.5 uA replica} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=Rcm w=0.5u l=27.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l41 sig_type=std_logic lab=vref_cm}
C {lab_pin.sym} 300 280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {0.3 V at 20 uA} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=Rgap w=0.5u l=33.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l43 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 600 280 0 0 {name=l44 sig_type=std_logic lab=vref_cm}
T {0.34 V to tap0, highest that keeps the supply shift at ss_hot} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=Rstep0 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l45 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 900 280 0 0 {name=l46 sig_type=std_logic lab=tap0}
T {25 mV step} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=Rstep1 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l47 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1200 280 0 0 {name=l48 sig_type=std_logic lab=tap1}
T {25 mV step} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=Rstep2 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l49 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1500 280 0 0 {name=l50 sig_type=std_logic lab=tap2}
T {25 mV step} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=Rstep3 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l51 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1800 280 0 0 {name=l52 sig_type=std_logic lab=tap3}
T {25 mV step} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=Rstep4 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l53 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 2100 280 0 0 {name=l54 sig_type=std_logic lab=tap4}
T {25 mV step} 2140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=Rstep5 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l55 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 2400 280 0 0 {name=l56 sig_type=std_logic lab=tap5}
T {25 mV step} 2440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rstep6 w=0.5u l=2.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l57 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 530 0 0 {name=l58 sig_type=std_logic lab=tap6}
T {25 mV step} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cstring model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l59 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 300 530 0 0 {name=l60 sig_type=std_logic lab=vss}
T {string wiring} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=Cref model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l61 sig_type=std_logic lab=vref_cm}
C {lab_pin.sym} 600 530 0 0 {name=l62 sig_type=std_logic lab=vss}
T {filters vref_cm, fast string} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=Crefwire model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l63 sig_type=std_logic lab=vref_cm}
C {lab_pin.sym} 900 530 0 0 {name=l64 sig_type=std_logic lab=vss}
T {vref_cm route to cm_buffer} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPinv0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l65 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1180 500 2 0 {name=l66 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 470 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {static inverter} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNinv0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1480 500 2 0 {name=l70 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1520 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {static inverter} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPinv1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l73 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1780 500 2 0 {name=l74 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1820 470 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 500 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {static inverter} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNinv1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l77 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 2080 500 2 0 {name=l78 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2120 530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {static inverter} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPinv2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l81 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2380 500 2 0 {name=l82 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2420 470 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 500 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {static inverter} 2440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNinv2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l85 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} -20 750 2 0 {name=l86 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 780 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l88 sig_type=std_logic lab=vss}
T {static inverter} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPenable l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l89 sig_type=std_logic lab=well_enable_b}
C {lab_pin.sym} 280 750 2 0 {name=l90 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 320 720 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 750 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {static inverter} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNenable l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l93 sig_type=std_logic lab=well_enable_b}
C {lab_pin.sym} 580 750 2 0 {name=l94 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 620 780 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l96 sig_type=std_logic lab=vss}
T {static inverter} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNpass0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l97 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 880 750 2 0 {name=l98 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 920 780 0 0 {name=l99 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 920 750 0 0 {name=l100 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MPpass0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l101 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1180 750 2 0 {name=l102 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 720 0 0 {name=l103 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 1220 750 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNpass0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l105 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1480 750 2 0 {name=l106 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1520 780 0 0 {name=l107 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 1520 750 0 0 {name=l108 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 1540 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=MPpass0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l109 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1780 750 2 0 {name=l110 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1820 720 0 0 {name=l111 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 1820 750 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 1840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MNpass0_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l113 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2080 750 2 0 {name=l114 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 2120 780 0 0 {name=l115 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 2120 750 0 0 {name=l116 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 2140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MPpass0_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 0 {name=l117 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2380 750 2 0 {name=l118 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2420 720 0 0 {name=l119 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 2420 750 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 2440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNpass0_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=tap3}
C {lab_pin.sym} -20 1000 2 0 {name=l122 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPpass0_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l125 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 280 1000 2 0 {name=l126 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 320 970 0 0 {name=l127 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 320 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNpass0_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l129 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 580 1000 2 0 {name=l130 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 620 1030 0 0 {name=l131 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 620 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPpass0_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l133 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 880 1000 2 0 {name=l134 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 920 970 0 0 {name=l135 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 920 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNpass0_5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l137 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1180 1000 2 0 {name=l138 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 1030 0 0 {name=l139 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPpass0_5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l141 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1480 1000 2 0 {name=l142 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1520 970 0 0 {name=l143 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1520 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNpass0_6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l145 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1780 1000 2 0 {name=l146 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1820 1030 0 0 {name=l147 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 1820 1000 0 0 {name=l148 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPpass0_6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l149 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 2080 1000 2 0 {name=l150 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2120 970 0 0 {name=l151 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 2120 1000 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MNpass0_7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l153 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 2380 1000 2 0 {name=l154 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2420 1030 0 0 {name=l155 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 2420 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPpass0_7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l157 sig_type=std_logic lab=tap7}
C {lab_pin.sym} -20 1250 2 0 {name=l158 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 20 1220 0 0 {name=l159 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 20 1250 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MNpass1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l161 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 280 1250 2 0 {name=l162 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 320 1280 0 0 {name=l163 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 320 1250 0 0 {name=l164 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MPpass1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 0 {name=l165 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 580 1250 2 0 {name=l166 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 1220 0 0 {name=l167 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 620 1250 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MNpass1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l169 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 880 1250 2 0 {name=l170 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 1280 0 0 {name=l171 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 920 1250 0 0 {name=l172 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MPpass1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 0 {name=l173 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 1180 1250 2 0 {name=l174 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1220 1220 0 0 {name=l175 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 1220 1250 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MNpass1_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l177 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1480 1250 2 0 {name=l178 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1520 1280 0 0 {name=l179 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 1520 1250 0 0 {name=l180 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 1540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MPpass1_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 0 {name=l181 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1780 1250 2 0 {name=l182 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1820 1220 0 0 {name=l183 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 1820 1250 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 1840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1250 0 0 {name=MNpass1_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 0 {name=l185 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 2080 1250 2 0 {name=l186 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2120 1280 0 0 {name=l187 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 2120 1250 0 0 {name=l188 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 2140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MPpass1_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1280 0 0 {name=l189 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 2380 1250 2 0 {name=l190 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 2420 1220 0 0 {name=l191 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 2420 1250 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 2440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNpass2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l193 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} -20 1500 2 0 {name=l194 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 20 1530 0 0 {name=l195 sig_type=std_logic lab=level}
C {lab_pin.sym} 20 1500 0 0 {name=l196 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPpass2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l197 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 280 1500 2 0 {name=l198 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 320 1470 0 0 {name=l199 sig_type=std_logic lab=level}
C {lab_pin.sym} 320 1500 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNpass2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l201 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 580 1500 2 0 {name=l202 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1530 0 0 {name=l203 sig_type=std_logic lab=level}
C {lab_pin.sym} 620 1500 0 0 {name=l204 sig_type=std_logic lab=vss}
T {carries only the replica mismatch} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPpass2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l205 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 880 1500 2 0 {name=l206 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 920 1470 0 0 {name=l207 sig_type=std_logic lab=level}
C {lab_pin.sym} 920 1500 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {carries only the replica mismatch} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPreplica l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l209 sig_type=std_logic lab=input}
C {lab_pin.sym} 1180 1500 2 0 {name=l210 sig_type=std_logic lab=input}
C {lab_pin.sym} 1220 1470 0 0 {name=l211 sig_type=std_logic lab=level}
C {lab_pin.sym} 1220 1500 0 0 {name=l212 sig_type=std_logic lab=level}
T {8x below MPinput density} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPinput l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l213 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1480 1500 2 0 {name=l214 sig_type=std_logic lab=input}
C {lab_pin.sym} 1520 1470 0 0 {name=l215 sig_type=std_logic lab=well}
C {lab_pin.sym} 1520 1500 0 0 {name=l216 sig_type=std_logic lab=well}
T {10 uA, short for low Cgs} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MNcascode l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l217 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 1780 1500 2 0 {name=l218 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1820 1530 0 0 {name=l219 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1820 1500 0 0 {name=l220 sig_type=std_logic lab=vss}
T {holds fold near 0.4 V, tap3 at the old tap5 level} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MPoutput l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 0 {name=l229 sig_type=std_logic lab=well}
C {lab_pin.sym} -20 1750 2 0 {name=l230 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 20 1720 0 0 {name=l231 sig_type=std_logic lab=degenerate}
C {lab_pin.sym} 20 1750 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {sources the gate kick} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1750 0 0 {name=Rdegenerate w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1720 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1780 0 0 {name=l234 sig_type=std_logic lab=degenerate}
T {5 k, lowers output gm} 340 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=Ccomp model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1720 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1780 0 0 {name=l236 sig_type=std_logic lab=gate_drive}
T {dominant pole at gate_drive} 640 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1750 0 0 {name=Cinput model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l241 sig_type=std_logic lab=input}
C {lab_pin.sym} 1200 1780 0 0 {name=l242 sig_type=std_logic lab=vss}
T {0.25 pF, light load on the string} 1240 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1750 0 0 {name=Cinputwire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l243 sig_type=std_logic lab=input}
C {lab_pin.sym} 1500 1780 0 0 {name=l244 sig_type=std_logic lab=vss}
T {Cinput plate wiring} 1540 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=MPpullup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1780 0 0 {name=l245 sig_type=std_logic lab=well}
C {lab_pin.sym} 1780 1750 2 0 {name=l246 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 1820 1720 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1750 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {well to vdd when disabled} 1840 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1750 0 0 {name=Cwell model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1720 0 0 {name=l249 sig_type=std_logic lab=well}
C {lab_pin.sym} 2100 1780 0 0 {name=l250 sig_type=std_logic lab=vss}
T {1.5 pF, gate kick under 25 mV} 2140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1750 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 1720 0 0 {name=l251 sig_type=std_logic lab=well}
C {lab_pin.sym} 2400 1780 0 0 {name=l252 sig_type=std_logic lab=vss}
T {well route to core} 2440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=Cplate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l253 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 0 2030 0 0 {name=l254 sig_type=std_logic lab=vss}
T {Ccomp plate wiring} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MNhold l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l275 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} -20 2500 2 0 {name=l276 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 20 2530 0 0 {name=l277 sig_type=std_logic lab=drive_replica}
C {lab_pin.sym} 20 2500 0 0 {name=l278 sig_type=std_logic lab=vss}
T {holds gate_drive until release} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=MPhold l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2470 0 0 {name=l279 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 280 2500 2 0 {name=l280 sig_type=std_logic lab=release}
C {lab_pin.sym} 320 2530 0 0 {name=l281 sig_type=std_logic lab=drive_replica}
C {lab_pin.sym} 320 2500 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {pairs with MNhold} 340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=Rreplica w=0.5u l=5.91u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2530 0 0 {name=l284 sig_type=std_logic lab=replica_source}
T {Rdegenerate over 1.6} 640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=MPdrivereplica l=0.25u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 0 {name=l285 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 880 2500 2 0 {name=l286 sig_type=std_logic lab=drive_replica}
C {lab_pin.sym} 920 2530 0 0 {name=l287 sig_type=std_logic lab=drive_replica}
C {lab_pin.sym} 920 2500 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {1.6 times MPoutput} 940 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MNdrivereplica l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l289 sig_type=std_logic lab=drive_replica}
C {lab_pin.sym} 1180 2500 2 0 {name=l290 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 2530 0 0 {name=l291 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 1220 2500 0 0 {name=l292 sig_type=std_logic lab=vss}
T {20 uA for MPoutput's 12.5 uA} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2500 0 0 {name=MPfast l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l293 sig_type=std_logic lab=well}
C {lab_pin.sym} 1480 2500 2 0 {name=l294 sig_type=std_logic lab=input}
C {lab_pin.sym} 1520 2530 0 0 {name=l295 sig_type=std_logic lab=fast_drain}
C {lab_pin.sym} 1520 2500 0 0 {name=l296 sig_type=std_logic lab=well}
T {2 uA settled, strong above target} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MNfaston l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l297 sig_type=std_logic lab=fast_drain}
C {lab_pin.sym} 1780 2500 2 0 {name=l298 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 1820 2530 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l300 sig_type=std_logic lab=vss}
T {switch, off while disabled} 1840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2500 0 0 {name=MNreplicaon l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 0 {name=l301 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 2080 2500 2 0 {name=l302 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 2120 2530 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2500 0 0 {name=l304 sig_type=std_logic lab=vss}
T {replica off after release} 2140 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2750 0 0 {name=Rdelay w=0.5u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l305 sig_type=std_logic lab=well_enable}
C {lab_pin.sym} 0 2780 0 0 {name=l306 sig_type=std_logic lab=delay}
T {100 k, release 40 ns after enable} 40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2750 0 0 {name=Cdelay model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2720 0 0 {name=l307 sig_type=std_logic lab=delay}
C {lab_pin.sym} 300 2780 0 0 {name=l308 sig_type=std_logic lab=vss}
T {0.6 pF for the release delay} 340 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2750 0 0 {name=Cdelaywire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2720 0 0 {name=l309 sig_type=std_logic lab=delay}
C {lab_pin.sym} 600 2780 0 0 {name=l310 sig_type=std_logic lab=vss}
T {Cdelay plate wiring} 640 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2750 0 0 {name=MPrelease l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2720 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2750 2 0 {name=l312 sig_type=std_logic lab=delay}
C {lab_pin.sym} 920 2780 0 0 {name=l313 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 920 2750 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {static inverter} 940 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2750 0 0 {name=MNrelease l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 0 {name=l315 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 1180 2750 2 0 {name=l316 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1220 2780 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2750 0 0 {name=l318 sig_type=std_logic lab=vss}
T {static inverter} 1240 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=MPreleaseb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2750 2 0 {name=l320 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 1520 2780 0 0 {name=l321 sig_type=std_logic lab=release}
C {lab_pin.sym} 1520 2750 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {static inverter} 1540 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2750 0 0 {name=MNreleaseb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2720 0 0 {name=l323 sig_type=std_logic lab=release}
C {lab_pin.sym} 1780 2750 2 0 {name=l324 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 1820 2780 0 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2750 0 0 {name=l326 sig_type=std_logic lab=vss}
T {static inverter} 1840 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2750 0 0 {name=MPfolddump l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2720 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2750 2 0 {name=l328 sig_type=std_logic lab=release}
C {lab_pin.sym} 2120 2780 0 0 {name=l329 sig_type=std_logic lab=fold_supply}
C {lab_pin.sym} 2120 2750 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {steers MPfold to vss until release} 2140 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2750 0 0 {name=MNdelayreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2720 0 0 {name=l331 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2380 2750 2 0 {name=l332 sig_type=std_logic lab=well_enable_b}
C {lab_pin.sym} 2420 2780 0 0 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2750 0 0 {name=l334 sig_type=std_logic lab=vss}
T {clears the delay at once, no slow edge in pd} 2440 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNinputoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l335 sig_type=std_logic lab=input}
C {lab_pin.sym} -20 3000 2 0 {name=l336 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 3030 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l338 sig_type=std_logic lab=vss}
T {smallest device, empties Cinput in 2 ns} 40 2940 0 0 0.2 0.2 {}
