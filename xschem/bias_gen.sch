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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ibias_well}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=ibias_cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNdiode l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {four 5 uA units, fast wake} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNdiodetop l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 250 2 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 280 0 0 {name=l21 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=vss}
T {8x bottom W/L, steady Vds} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNwell l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=xwell}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 uA copy} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNwelltop l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l23 sig_type=std_logic lab=ibias_well}
C {lab_pin.sym} 280 250 2 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 280 0 0 {name=l25 sig_type=std_logic lab=xwell}
C {lab_pin.sym} 320 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {8x bottom W/L, steady Vds} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNcm l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {20 uA copy} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNcmtop l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l27 sig_type=std_logic lab=ibias_cm}
C {lab_pin.sym} 580 250 2 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 280 0 0 {name=l29 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 620 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {8x bottom W/L, steady Vds} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNpark l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {parks 20 uA under 30 mV} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cwire model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {mirror gate wiring} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPinvert l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 2 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 530 0 0 {name=l33 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 920 500 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {static inverter} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNinvert l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l35 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1180 500 2 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 530 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {static inverter} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPwelloff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 2 0 {name=l40 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 530 0 0 {name=l41 sig_type=std_logic lab=ibias_well}
C {lab_pin.sym} 320 500 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {shuts the well_bias mirrors in pd} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPcmoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 2 0 {name=l44 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 530 0 0 {name=l45 sig_type=std_logic lab=ibias_cm}
C {lab_pin.sym} 620 500 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {shuts the cm_buffer mirror in pd} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=Cdiodehold model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l47 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} 0 780 0 0 {name=l48 sig_type=std_logic lab=vss}
T {75 fF, holds xdiode above vss when pd parks the gates} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=Cwellhold model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l49 sig_type=std_logic lab=xwell}
C {lab_pin.sym} 300 780 0 0 {name=l50 sig_type=std_logic lab=vss}
T {75 fF, holds xwell above vss when pd parks the gates} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=Ccmhold model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l51 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 600 780 0 0 {name=l52 sig_type=std_logic lab=vss}
T {75 fF, holds xcm above vss when pd parks the gates} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 750 0 0 {name=Cdiodewire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l53 sig_type=std_logic lab=xdiode}
C {lab_pin.sym} 900 780 0 0 {name=l54 sig_type=std_logic lab=vss}
T {xdiode route to its cap} 940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=Cwellwire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l55 sig_type=std_logic lab=xwell}
C {lab_pin.sym} 1200 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {xwell route to its cap} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=Ccmwire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l57 sig_type=std_logic lab=xcm}
C {lab_pin.sym} 1500 780 0 0 {name=l58 sig_type=std_logic lab=vss}
T {xcm route to its cap} 1540 690 0 0 0.2 0.2 {}
