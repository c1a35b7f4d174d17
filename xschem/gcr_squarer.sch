v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IPTAT squarer} 0 -260 0 0 0.6 0.6 {}
T {Written by xschem/gcr_squarer.py, edit that file and rerun it} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ia}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ia2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=iptat}
C {opin.sym} -400 280 0 0 {name=p8 lab=isq}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M27 l=7u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ia}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ia}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {W/L 28/7: 1.9 M29, offsets its body effect} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M29 l=7u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 15/7: IC near 5 at Ia, 105 um2 for matching} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M30 l=7u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=drain30}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ia}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 15/7: IC near 5 at Ia, 105 um2 for matching} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M28 l=7u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W/L 25/7: n squared of M30, offsets body effect} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M40 l=7u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l17 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 25/7: copy of M28} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M42 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=casc}
C {lab_pin.sym} 420 -170 0 0 {name=l23 sig_type=std_logic lab=drain30}
C {lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 20/2: wide, low VGS for M30 headroom} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M41 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=copy_top}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=ia}
C {lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 20/2: drain of M40 near x, as M28} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M45 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 780 -200 0 0 {name=l30 sig_type=std_logic lab=casc}
C {lab_pin.sym} 820 -170 0 0 {name=l31 sig_type=std_logic lab=copy_top}
C {lab_pin.sym} 820 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W/L 20/2: splits VDS, drain leakage at 85 C} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M43 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {W/L 1/20: high overdrive lifts casc above ia} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M44 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {W/L 1/20: second diode of the casc stack} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M50 l=14u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l41 sig_type=std_logic lab=iptat}
C {lab_pin.sym} -20 -600 0 0 {name=l42 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 20 -630 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -600 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {W/L 8/14: port near VDDA - 1.1 V, 112 um2} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=M51 l=14u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 -600 0 0 {name=l46 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 420 -630 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -600 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {W/L 8/14: IPTAT into x, matches M50} 440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M52 l=14u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l49 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1180 -600 0 0 {name=l50 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1220 -630 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -600 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {W/L 0.8/14: IPTAT/10 for the casc stack} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M53 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l53 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 780 -600 0 0 {name=l54 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 820 -630 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -600 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {W/L 10/10: low VSG leaves room for M42} 840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=M54 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 0 {name=l57 sig_type=std_logic lab=out_top}
C {lab_pin.sym} 1580 -600 0 0 {name=l58 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 1620 -630 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 -600 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {W/L 10/10: A = 1, long L for supply rejection} 1640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=M55 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l61 sig_type=std_logic lab=isq}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1620 -430 0 0 {name=l63 sig_type=std_logic lab=out_top}
C {lab_pin.sym} 1620 -400 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {W/L 20/2: cascode, keeps M54 under 3.3 V} 1640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=M60 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 0 {name=l65 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1980 -600 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -630 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -600 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {W/L 1/1: switch, leakage only} 2040 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=M61 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 0 {name=l69 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 2380 -600 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -630 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -600 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {W/L 1/1: switch, leakage only} 2440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M62 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l73 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1980 200 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {W/L 1/1: switch, leakage only} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=M63 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l77 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 2380 200 0 0 {name=l78 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2420 230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {W/L 1/1: switch, leakage only} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=M64 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 2780 200 0 0 {name=l82 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2820 230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {W/L 1/1: switch, leakage only} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=M65 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l85 sig_type=std_logic lab=casc}
C {lab_pin.sym} 3180 200 0 0 {name=l86 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3220 230 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {W/L 1/1: switch, leakage only} 3240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=M66 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l89 sig_type=std_logic lab=casc_mid}
C {lab_pin.sym} 3580 200 0 0 {name=l90 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3620 230 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {W/L 1/1: switch, leakage only} 3640 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l93 sig_type=std_logic lab=isq}
C {lab_pin.sym} 2000 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {route to the R3/R4 tap} 2040 640 0 0 0.2 0.2 {}
C {capa.sym} 2400 600 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l95 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 2400 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {route from the npn copy} 2440 640 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l97 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2800 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {route from the Ia leg} 2840 640 0 0 0.2 0.2 {}
C {capa.sym} 3200 600 0 0 {name=Cw4 value=10f m=1}
C {lab_pin.sym} 3200 570 0 0 {name=l99 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 3200 630 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {route from the 2Ia leg} 3240 640 0 0 0.2 0.2 {}
