v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PD level shifter} 0 -260 0 0 0.6 0.6 {}
T {Written by xschem/gcr_pdshift.py, edit that file and rerun it} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {opin.sym} -400 160 0 0 {name=p5 lab=en}
C {opin.sym} -400 200 0 0 {name=p6 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {W/L 1/0.5: drives the Na gate only} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 1/0.5: drives the Na gate only} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M3 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l9 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 420 -230 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {W/L 0.45/10: weak, 2x under M5 at ss and sf} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M4 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l13 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 780 -200 0 0 {name=l14 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 820 -230 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -200 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {W/L 0.45/10: weak, 2x under M6 at ss and sf} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 8/0.5: sets running from 1.08 V} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 8/0.5: sets power-down from 1.08 V} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l25 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 1220 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 1/1: holds power-down once off_node is high} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1000 0 0 {name=M8 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 0 {name=l29 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1180 -1000 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -1030 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -1000 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {W/L 0.45/100: one of four, 0.1 uA in series} 1240 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=M9 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 0 {name=l33 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 1180 -800 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -830 0 0 {name=l35 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1220 -800 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {W/L 0.45/100: one of four, 0.1 uA in series} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M18 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l37 sig_type=std_logic lab=sense3}
C {lab_pin.sym} 1180 -600 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -630 0 0 {name=l39 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 1220 -600 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {W/L 0.45/100: one of four, 0.1 uA in series} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M19 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l41 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -430 0 0 {name=l43 sig_type=std_logic lab=sense3}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {W/L 0.45/100: one of four, 0.1 uA in series} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l45 sig_type=std_logic lab=en_pre}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 1620 -230 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 -200 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {W/L 1/0.5: small load on the latch} 1640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l49 sig_type=std_logic lab=en_pre}
C {lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=on_node}
C {lab_pin.sym} 1620 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.5: small load on the latch} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 sig_type=std_logic lab=en_pre}
C {lab_pin.sym} 2020 -230 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {W/L 4/0.5: 0.3 pF in under 20 ns} 2040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1980 200 0 0 {name=l58 sig_type=std_logic lab=en_pre}
C {lab_pin.sym} 2020 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {W/L 2/0.5: 0.3 pF in under 20 ns} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l61 sig_type=std_logic lab=en_b_pre}
C {lab_pin.sym} 2380 -200 0 0 {name=l62 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 2420 -230 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -200 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {W/L 1/0.5: small load on the latch} 2440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l65 sig_type=std_logic lab=en_b_pre}
C {lab_pin.sym} 2380 200 0 0 {name=l66 sig_type=std_logic lab=off_node}
C {lab_pin.sym} 2420 230 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {W/L 0.5/0.5: small load on the latch} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 0 {name=l69 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2780 -200 0 0 {name=l70 sig_type=std_logic lab=en_b_pre}
C {lab_pin.sym} 2820 -230 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 -200 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {W/L 4/0.5: 0.3 pF in under 20 ns} 2840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2780 200 0 0 {name=l74 sig_type=std_logic lab=en_b_pre}
C {lab_pin.sym} 2820 230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {W/L 2/0.5: 0.3 pF in under 20 ns} 2840 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_pin.sym} 2000 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {enable route} 2040 640 0 0 0.2 0.2 {}
C {capa.sym} 2400 600 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l79 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2400 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {enable route} 2440 640 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2800 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {PD route from the pin} 2840 640 0 0 0.2 0.2 {}
