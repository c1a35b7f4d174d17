v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage op-amp} 0 -260 0 0 0.6 0.6 {}
T {Written by xschem/gcr_opamp.py, edit that file and rerun it} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=bp}
C {opin.sym} -400 280 0 0 {name=p8 lab=gate}
C {opin.sym} -400 320 0 0 {name=p9 lab=stage1}
T {Compensation returns to VSS so that gate follows VDDA above the loop bandwidth} 900 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=st}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {W/L 2/1: tail series switch} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=M9 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 120 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 90 0 0 {name=l7 sig_type=std_logic lab=st}
C {lab_pin.sym} 320 120 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {W/L 4/10: tail 2.3 uA, twice the bias branch} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=M1 l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 260 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 260 0 0 {name=l12 sig_type=std_logic lab=tail}
T {W/L 20/20: 0.23 mV VT sigma, the largest term of the VREF spread} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M2 l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 260 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 260 0 0 {name=l16 sig_type=std_logic lab=tail}
T {W/L 20/20: 0.23 mV VT sigma, the largest term of the VREF spread} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 380 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 380 0 0 {name=l18 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 350 0 0 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 220 380 0 0 {name=l20 sig_type=std_logic lab=tail}
T {W/L 10/2: cascode for gain} 240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 380 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l21 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 400 380 0 0 {name=l22 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 350 0 0 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 440 380 0 0 {name=l24 sig_type=std_logic lab=tail}
T {W/L 10/2: cascode for gain} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M11 l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l25 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 260 0 0 {name=l26 sig_type=std_logic lab=vc}
C {lab_pin.sym} 660 230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 260 0 0 {name=l28 sig_type=std_logic lab=tail}
T {W/L 1/30: sets cascode gate below tail} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=M12 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 400 0 0 {name=l30 sig_type=std_logic lab=sink}
C {lab_pin.sym} 660 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W/L 1/20: 0.28 uA for the cascode gate} 680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M17 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l33 sig_type=std_logic lab=sink}
C {lab_pin.sym} 620 0 0 0 {name=l34 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 -30 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 660 0 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {W/L 1/10: 0.57 uA, fast on wake} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=M18 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 0 {name=l37 sig_type=std_logic lab=sink}
C {lab_pin.sym} 620 540 0 0 {name=l38 sig_type=std_logic lab=sink}
C {lab_pin.sym} 660 570 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 540 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {W/L 1/10: small gate for a fast wake} 680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=M5 l=50u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 550 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {W/L 16/50: gain, 0.39 mV VT sigma} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M6 l=50u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l45 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 400 520 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {W/L 16/50: gain, 0.39 mV VT sigma} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 260 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 290 0 0 {name=l51 sig_type=std_logic lab=so}
C {lab_pin.sym} 920 260 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {W/L 4/1: second-stage series switch} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M7 l=4u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l53 sig_type=std_logic lab=so}
C {lab_pin.sym} 880 400 0 0 {name=l54 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 920 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {W/L 24/4 ng 2: sinks the 5.2 uA master current} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1150 300 0 0 {name=R1 w=1e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 270 0 0 {name=l57 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1150 330 0 0 {name=l58 sig_type=std_logic lab=oz}
T {78 kohm: zero near 250 kHz for phase margin} 1190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 420 0 0 {name=C1 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 390 0 0 {name=l59 sig_type=std_logic lab=oz}
C {lab_pin.sym} 1150 450 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {8 pF to VSS: dominant pole, leg gates follow VDDA} 1190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l61 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -30 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {W/L 1/1: gate to VDDA in power-down} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l65 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1380 150 0 0 {name=l66 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1420 180 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 150 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {W/L 1/1: clamp} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 270 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 240 0 0 {name=l69 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 270 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1420 300 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {W/L 1/1: clamp} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 390 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l73 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1380 390 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1420 420 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 390 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {W/L 1/1: clamp} 1440 430 0 0 0.2 0.2 {}
C {capa.sym} 1650 100 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1650 70 0 0 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1650 130 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {route to the leg gates} 1690 140 0 0 0.2 0.2 {}
C {capa.sym} 1650 250 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 1650 220 0 0 {name=l79 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1650 280 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {route from gcr_bias} 1690 290 0 0 0.2 0.2 {}
