v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=track_enable}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=bottom_release}
C {opin.sym} -400 -160 0 0 {name=p7 lab=clk_gated}
C {opin.sym} -400 -120 0 0 {name=p8 lab=track}
C {opin.sym} -400 -80 0 0 {name=p9 lab=track_b}
C {opin.sym} -400 -40 0 0 {name=p10 lab=bottom}
C {opin.sym} -400 0 0 0 {name=p11 lab=hold}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 0 0 0 {name=l18 sig_type=std_logic lab=clk_gated}
C {lab_pin.sym} -60 -20 0 1 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 20 0 1 {name=l20 sig_type=std_logic lab=clk}
T {one static gate at the pin} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l23 sig_type=std_logic lab=clk_gated}
C {lab_pin.sym} 400 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire to sequencer, estimate} 340 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 0 0 0 {name=x200 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 0 0 0 {name=l27 sig_type=std_logic lab=clk_delayed_0}
C {lab_pin.sym} 760 0 0 1 {name=l28 sig_type=std_logic lab=clk_gated}
T {moves sample edge, lengthens track} 740 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 0 0 0 {name=x201 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 0 0 0 {name=l31 sig_type=std_logic lab=clk_delayed_1}
C {lab_pin.sym} 1160 0 0 1 {name=l32 sig_type=std_logic lab=clk_delayed_0}
T {moves sample edge, lengthens track} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 0 0 0 {name=x202 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 0 {name=l35 sig_type=std_logic lab=clk_delayed}
C {lab_pin.sym} 1560 0 0 1 {name=l36 sig_type=std_logic lab=clk_delayed_1}
T {moves sample edge, lengthens track} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 240 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 240 0 0 {name=l39 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} -60 220 0 1 {name=l40 sig_type=std_logic lab=clk_gated}
C {lab_pin.sym} -60 260 0 1 {name=l41 sig_type=std_logic lab=clk_delayed}
T {rises at once, falls late} -60 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 400 240 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 240 0 0 {name=l44 sig_type=std_logic lab=bottom_early}
C {lab_pin.sym} 340 220 0 1 {name=l45 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 340 260 0 1 {name=l46 sig_type=std_logic lab=bottom_release}
T {held high until release} 340 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 240 0 0 {name=x300 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 240 0 0 {name=l49 sig_type=std_logic lab=bottom_pre_0}
C {lab_pin.sym} 760 240 0 1 {name=l50 sig_type=std_logic lab=bottom_early}
T {cancels track path gate delay} 740 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 240 0 0 {name=x301 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 240 0 0 {name=l53 sig_type=std_logic lab=bottom_pre_1}
C {lab_pin.sym} 1160 240 0 1 {name=l54 sig_type=std_logic lab=bottom_pre_0}
T {cancels track path gate delay} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 240 0 0 {name=x302 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 240 0 0 {name=l57 sig_type=std_logic lab=bottom_pre_2}
C {lab_pin.sym} 1560 240 0 1 {name=l58 sig_type=std_logic lab=bottom_pre_1}
T {cancels track path gate delay} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 480 0 0 {name=x303 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 480 0 0 {name=l61 sig_type=std_logic lab=bottom_pre}
C {lab_pin.sym} -40 480 0 1 {name=l62 sig_type=std_logic lab=bottom_pre_2}
T {cancels track path gate delay} -60 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 480 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 480 0 0 {name=l65 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 360 480 0 1 {name=l66 sig_type=std_logic lab=bottom_pre}
T {two 30 um bottom switches} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l69 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 800 510 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire to bottom switches, estimate} 740 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1200 480 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 480 0 0 {name=l73 sig_type=std_logic lab=track_start_b}
C {lab_pin.sym} 1140 440 0 1 {name=l74 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1140 480 0 1 {name=l75 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 1140 520 0 1 {name=l76 sig_type=std_logic lab=track_enable}
T {track after hold gap} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 480 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 480 0 0 {name=l79 sig_type=std_logic lab=track_start}
C {lab_pin.sym} 1560 480 0 1 {name=l80 sig_type=std_logic lab=track_start_b}
T {fast track rise} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l83 sig_type=std_logic lab=track_start_b}
C {lab_pin.sym} 0 750 0 0 {name=l84 sig_type=std_logic lab=track_end_rc}
T {13 kohm, sets the bottom lead} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=C6 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l87 sig_type=std_logic lab=track_end_rc}
C {lab_pin.sym} 400 750 0 0 {name=l88 sig_type=std_logic lab=vss}
T {14 fF, sets the bottom lead} 340 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 720 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 720 0 0 {name=l91 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 760 720 0 1 {name=l92 sig_type=std_logic lab=track_end_rc}
T {sharpens the RC edge} 740 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1200 720 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 720 0 0 {name=l95 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1140 700 0 1 {name=l96 sig_type=std_logic lab=track_start}
C {lab_pin.sym} 1140 740 0 1 {name=l97 sig_type=std_logic lab=track_late}
T {drives both track buffers} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 720 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 720 0 0 {name=l100 sig_type=std_logic lab=track}
C {lab_pin.sym} 1560 720 0 1 {name=l101 sig_type=std_logic lab=track_n}
T {two bootstrap track inputs} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l104 sig_type=std_logic lab=track}
C {lab_pin.sym} 0 990 0 0 {name=l105 sig_type=std_logic lab=vss}
T {wire to bootstraps, estimate} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 960 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 960 0 0 {name=l108 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 360 960 0 1 {name=l109 sig_type=std_logic lab=track_n}
T {two 20 um PMOS gates} 340 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 960 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l112 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 800 990 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire to PMOS switches, estimate} 740 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 960 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1280 960 0 0 {name=l116 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 1120 920 0 1 {name=l117 sig_type=std_logic lab=clk_gated}
C {lab_pin.sym} 1120 960 0 1 {name=l118 sig_type=std_logic lab=track_enable}
C {lab_pin.sym} 1120 1000 0 1 {name=l119 sig_type=std_logic lab=track}
T {hold after track gap} 1140 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1600 960 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 960 0 0 {name=l122 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1560 960 0 1 {name=l123 sig_type=std_logic lab=hold_early}
T {two bootstrap charge inputs} 1540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l126 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 1230 0 0 {name=l127 sig_type=std_logic lab=vss}
T {wire to bootstraps, estimate} -60 1260 0 0 0.2 0.2 {}
