v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} 0 -260 0 0 0.6 0.6 {}
T {Written by xschem/gcr_bias.py, edit that file and rerun it} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=bn}
C {opin.sym} -400 200 0 0 {name=p6 lab=bp}
C {opin.sym} -400 240 0 0 {name=p7 lab=casp}
C {opin.sym} -400 280 0 0 {name=p8 lab=casn}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {W/L 2/10: 1.1 uA mirror} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l5 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=casp}
C {lab_pin.sym} 220 90 0 0 {name=l7 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {W/L 4/2: cascode} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l9 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 260 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 220 290 0 0 {name=l11 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 260 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 8/2: weak inversion at 1.1 uA} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 380 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 410 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 380 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W/L 2/1: series switch} 240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 470 -30 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 470 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {W/L 2/10: 1.1 uA diode} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 120 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 150 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 430 120 0 0 {name=l22 sig_type=std_logic lab=casp}
C {lab_pin.sym} 470 90 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 470 120 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {W/L 4/2: cascode} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 260 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 430 260 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 290 0 0 {name=l27 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 470 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 2/1: series switch, keeps VDDA off M2} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 380 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 350 0 0 {name=l29 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 430 380 0 0 {name=l30 sig_type=std_logic lab=bn}
C {lab_pin.sym} 470 410 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 470 380 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W/L 32/2 ng 4: K = 4} 490 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=R1 w=1e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 470 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 450 530 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {49 kohm: sets 1.1 uA} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=M9 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l35 sig_type=std_logic lab=rc}
C {lab_pin.sym} 730 0 0 0 {name=l36 sig_type=std_logic lab=rc}
C {lab_pin.sym} 770 -30 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 0 0 0 {name=l38 sig_type=std_logic lab=VDDA}
T {W/L 20/2: weak inversion, sets leg VSD} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 120 0 0 {name=M10 l=2u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 150 0 0 {name=l39 sig_type=std_logic lab=casp}
C {lab_pin.sym} 730 120 0 0 {name=l40 sig_type=std_logic lab=casp}
C {lab_pin.sym} 770 90 0 0 {name=l41 sig_type=std_logic lab=rc}
C {lab_pin.sym} 770 120 0 0 {name=l42 sig_type=std_logic lab=VDDA}
T {W/L 3.5/2: core cascode density} 790 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 260 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 230 0 0 {name=l43 sig_type=std_logic lab=casp}
C {lab_pin.sym} 730 260 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 290 0 0 {name=l45 sig_type=std_logic lab=cs}
C {lab_pin.sym} 770 260 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {W/L 2/1: series switch} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 380 0 0 {name=M12 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 350 0 0 {name=l47 sig_type=std_logic lab=cs}
C {lab_pin.sym} 730 380 0 0 {name=l48 sig_type=std_logic lab=bn}
C {lab_pin.sym} 770 410 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 380 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {W/L 8/2: copy of M1} 790 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=M13 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l51 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1030 0 0 0 {name=l52 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1070 -30 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1070 0 0 0 {name=l54 sig_type=std_logic lab=VDDA}
T {W/L 2/10: copy of M4} 1090 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 120 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 150 0 0 {name=l55 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1030 120 0 0 {name=l56 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1070 90 0 0 {name=l57 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1070 120 0 0 {name=l58 sig_type=std_logic lab=VDDA}
T {W/L 2/1: series switch} 1090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 260 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 230 0 0 {name=l59 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1030 260 0 0 {name=l60 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1070 290 0 0 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 1070 260 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {W/L 2/2: core cascode density} 1090 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 380 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 350 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 1030 380 0 0 {name=l64 sig_type=std_logic lab=x}
C {lab_pin.sym} 1070 410 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 380 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {W/L 2/4: collector level near 0.8 V} 1090 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 0 {name=l67 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1330 0 0 0 {name=l68 sig_type=std_logic lab=en}
C {lab_pin.sym} 1370 -30 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 0 0 0 {name=l70 sig_type=std_logic lab=VDDA}
T {W/L 1/1: clamp} 1390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 120 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 150 0 0 {name=l71 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1330 120 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 1370 90 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 120 0 0 {name=l74 sig_type=std_logic lab=VDDA}
T {W/L 1/1: clamp} 1390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 260 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 0 {name=l75 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1330 260 0 0 {name=l76 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1370 290 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 260 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {W/L 1/1: clamp} 1390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 380 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 350 0 0 {name=l79 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1330 380 0 0 {name=l80 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1370 410 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 380 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {W/L 1/1: clamp} 1390 420 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l83 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1600 30 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {route to gcr_opamp} 1640 40 0 0 0.2 0.2 {}
C {capa.sym} 1600 120 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1600 90 0 0 {name=l85 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1600 150 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {route to the core cascodes} 1640 160 0 0 0.2 0.2 {}
C {capa.sym} 1600 240 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l87 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1600 270 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {route to the npn copy} 1640 280 0 0 0.2 0.2 {}
C {capa.sym} 1600 360 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l89 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1600 390 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {route from gcr_startup} 1640 400 0 0 0.2 0.2 {}
