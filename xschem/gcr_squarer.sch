v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IPTAT squarer} -200 -900 0 0 0.6 0.6 {}
T {Translinear loop M27, M29, M30, M28 of one unit finger 2.5/7: Isq = A IPTAT^2 / (8 Ia), A = 2/11 from M53 to M54} -200 -830 0 0 0.3 0.3 {}
T {Every NMOS body is at VSS and every PMOS body at VDDA} -200 -795 0 0 0.25 0.25 {}
T {Wire loads come from the extracted layout} 700 -795 0 0 0.25 0.25 {}

C {iopin.sym} -200 -700 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 320 2 0 {name=p2 lab=VSS}
C {ipin.sym} 1900 -880 0 0 {name=p3 lab=en}
C {ipin.sym} 1900 -840 0 0 {name=p4 lab=en_b}
C {iopin.sym} -200 -100 2 0 {name=p5 lab=ia}
C {iopin.sym} -200 -400 2 0 {name=p6 lab=ia2}
C {iopin.sym} -200 -540 2 0 {name=p7 lab=iptat}
C {opin.sym} 2960 -400 0 0 {name=p8 lab=isq}

N -200 -700 2800 -700 {lab=VDDA}
N -200 320 2800 320 {lab=VSS}

T {IPTAT input} -40 -770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -620 0 0 {name=M60 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -620 0 0 {name=l1 sig_type=std_logic lab=en}
N 0 -650 0 -700 {lab=VDDA}
N 0 -620 0 -650 {lab=VDDA}
N 0 -590 0 -540 {lab=iptat}
T {1/1: switch,
leakage only} -90 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -620 0 1 {name=M50 l=14u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -650 200 -700 {lab=VDDA}
N 200 -620 200 -650 {lab=VDDA}
N 200 -590 200 -540 {lab=iptat}
N 200 -540 240 -540 {lab=iptat}
N 240 -540 240 -620 {lab=iptat}
N 200 -540 -200 -540 {lab=iptat}
T {8/14: port near VDDA - 1.1 V,
112 um2} 270 -650 0 0 0.18 0.18 {}
N 240 -540 1560 -540 {lab=iptat}

N -200 -400 2300 -400 {lab=ia2}

T {Ia stack} 300 -160 0 0 0.25 0.25 {}
N -200 -100 420 -100 {lab=ia}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 1 {name=M27 l=7u w=27.5u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 0 350 0 {lab=VSS}
C {lab_pin.sym} 350 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 420 -30 420 -100 {lab=ia}
N 460 0 460 -100 {lab=ia}
N 460 -100 420 -100 {lab=ia}
N 460 0 760 0 {lab=ia}
N 460 -100 1160 -100 {lab=ia}
N 1160 -100 1160 0 {lab=ia}
T {11 x 2.5/7: 1.83 M29,
offsets its body effect} 470 30 0 0 0.18 0.18 {}
N 420 30 420 170 {lab=stack_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M29 l=7u w=15u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 200 420 230 {lab=VSS}
N 420 230 420 320 {lab=VSS}
N 380 200 380 100 {lab=stack_mid}
N 380 100 420 100 {lab=stack_mid}
T {6 x 2.5/7: IC near 5 at Ia,
105 um2 for matching} 440 240 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=M62 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l6 sig_type=std_logic lab=en_b}
N 100 170 100 -100 {lab=ia}
N 100 200 100 230 {lab=VSS}
N 100 230 100 320 {lab=VSS}
T {1/1: switch} 20 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M63 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l7 sig_type=std_logic lab=en_b}
N 260 170 260 100 {lab=stack_mid}
N 260 100 380 100 {lab=stack_mid}
N 260 200 260 230 {lab=VSS}
N 260 230 260 320 {lab=VSS}
T {1/1: switch} 180 240 0 0 0.18 0.18 {}

T {Loop output and sum node} 700 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=M42 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -200 880 -200 {lab=VSS}
C {lab_pin.sym} 880 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 800 -230 800 -400 {lab=ia2}
N 760 -200 760 -280 {lab=casc}
N 800 -170 800 -30 {lab=drain30}
T {20/2: wide, low VGS
for M30 headroom} 820 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M30 l=7u w=15u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 0 880 0 {lab=VSS}
C {lab_pin.sym} 880 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {6 x 2.5/7: IC near 5 at Ia,
105 um2 for matching} 820 30 0 0 0.18 0.18 {}
N 800 30 800 170 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 1 {name=M28 l=7u w=25u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 200 800 230 {lab=VSS}
N 800 230 800 320 {lab=VSS}
N 840 200 840 100 {lab=x}
N 840 100 800 100 {lab=x}
N 840 200 1160 200 {lab=x}
T {10 x 2.5/7: 1.67 M30,
offsets body effect} 850 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=M64 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 200 0 0 {name=l10 sig_type=std_logic lab=en_b}
N 600 170 600 100 {lab=x}
N 600 100 800 100 {lab=x}
N 600 200 600 230 {lab=VSS}
N 600 230 600 320 {lab=VSS}
T {1/1: switch} 610 270 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 -620 0 0 {name=M51 l=14u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -650 960 -700 {lab=VDDA}
N 960 -620 960 -650 {lab=VDDA}
N 920 -620 920 -540 {lab=iptat}
N 960 -590 960 100 {lab=x}
N 960 100 840 100 {lab=x}
T {8/14: IPTAT into x,
matches M50} 1030 -650 0 0 0.18 0.18 {}

T {Copy of M28} 1100 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -200 0 0 {name=M45 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -200 1280 -200 {lab=VSS}
C {lab_pin.sym} 1280 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1200 -230 1200 -400 {lab=ia2}
N 1160 -200 1160 -280 {lab=casc}
N 1200 -170 1200 -30 {lab=copy_top}
T {20/2: splits VDS,
drain leakage at 85 C} 1220 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=M41 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 0 1280 0 {lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 1200 30 1200 170 {lab=copy_drain}
T {20/2: drain of M40
near x, as M28} 1220 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=M40 l=7u w=25u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 200 1200 230 {lab=VSS}
N 1200 230 1200 320 {lab=VSS}
T {10 x 2.5/7: copy of M28} 1220 240 0 0 0.18 0.18 {}

T {Cascode bias casc} 1520 -460 0 0 0.25 0.25 {}
N 760 -280 1600 -280 {lab=casc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -620 0 0 {name=M52 l=14u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1600 -650 1600 -700 {lab=VDDA}
N 1600 -620 1600 -650 {lab=VDDA}
N 1560 -620 1560 -540 {lab=iptat}
N 1600 -590 1600 -30 {lab=casc}
T {0.8/14: IPTAT/10
for the casc stack} 1670 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 0 0 0 {name=M43 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1600 0 1680 0 {lab=VSS}
C {lab_pin.sym} 1680 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1560 0 1560 -60 {lab=casc}
N 1560 -60 1600 -60 {lab=casc}
N 1600 30 1600 170 {lab=casc_mid}
T {1/20: high overdrive
lifts casc above ia} 1650 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 200 0 0 {name=M44 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1600 200 1600 230 {lab=VSS}
N 1600 230 1600 320 {lab=VSS}
N 1560 200 1560 100 {lab=casc_mid}
N 1560 100 1600 100 {lab=casc_mid}
T {1/20: second diode
of the casc stack} 1620 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 200 0 0 {name=M66 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 0 {name=l14 sig_type=std_logic lab=en_b}
N 1760 170 1760 100 {lab=casc_mid}
N 1760 100 1600 100 {lab=casc_mid}
N 1760 200 1760 230 {lab=VSS}
N 1760 230 1760 320 {lab=VSS}
T {1/1: switch} 1700 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=M65 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l15 sig_type=std_logic lab=en_b}
N 1920 170 1920 -60 {lab=casc}
N 1920 -60 1600 -60 {lab=casc}
N 1920 200 1920 230 {lab=VSS}
N 1920 230 1920 320 {lab=VSS}
T {1/1: switch} 1940 140 0 0 0.18 0.18 {}

T {Sum diode and output mirror} 2100 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -620 0 0 {name=M61 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -620 0 0 {name=l16 sig_type=std_logic lab=en}
N 2100 -650 2100 -700 {lab=VDDA}
N 2100 -620 2100 -650 {lab=VDDA}
N 2100 -590 2100 -400 {lab=ia2}
T {1/1: switch} 2010 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -620 0 1 {name=M53 l=50u w=11u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2300 -650 2300 -700 {lab=VDDA}
N 2300 -620 2300 -650 {lab=VDDA}
N 2300 -590 2300 -560 {lab=ia2}
N 2300 -560 2340 -560 {lab=ia2}
N 2340 -560 2340 -620 {lab=ia2}
N 2300 -560 2300 -400 {lab=ia2}
N 2340 -620 2460 -620 {lab=ia2}
T {11 x 1/50: W/L near the former single
4/20, so VSG stays near 1.1 V and ia2 leaves
the 2 Ia cascode 90 mV of saturation at slow} 2150 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -620 0 0 {name=M54 l=50u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2500 -650 2500 -700 {lab=VDDA}
N 2500 -620 2500 -650 {lab=VDDA}
N 2500 -590 2500 -530 {lab=out_top}
T {2 x 1/50: A = 2/11, near R4/(R3+R4),
because Isq now runs down the whole branch} 2570 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -500 0 0 {name=M55 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2500 -500 2580 -500 {lab=VDDA}
C {lab_pin.sym} 2580 -500 0 1 {name=l17 sig_type=std_logic lab=VDDA}
N 2800 -440 2460 -440 {lab=outbias}
N 2460 -440 2460 -500 {lab=outbias}
N 2500 -470 2500 -400 {lab=isq}
N 2500 -400 2960 -400 {lab=isq}
T {20/2: cascode, keeps
M54 under 3.3 V} 2620 -540 0 0 0.18 0.18 {}
T {stack_mid} 430 120 0 0 0.2 0.2 {layer=4}
T {x} 970 80 0 0 0.2 0.2 {layer=4}
T {drain30} 810 -120 0 0 0.2 0.2 {layer=4}
T {casc} 1610 -300 0 0 0.2 0.2 {layer=4}
T {casc_mid} 1610 120 0 0 0.2 0.2 {layer=4}
T {out_top} 2510 -560 0 0 0.2 0.2 {layer=4}
T {enables} 1780 -900 0 0 0.25 0.25 {}

T {Output cascode bias} 2760 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -620 0 0 {name=M56 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2800 -650 2800 -700 {lab=VDDA}
N 2800 -620 2800 -650 {lab=VDDA}
N 2800 -590 2800 -560 {lab=outbias}
N 2800 -560 2760 -560 {lab=outbias}
N 2760 -560 2760 -620 {lab=outbias}
N 2800 -560 2800 170 {lab=outbias}
T {0.5/40: VSG near 1.6 V sets
out_top 0.4 V over the
saturation of M54} 2890 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 200 0 0 {name=M57 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2800 200 2800 230 {lab=VSS}
N 2800 230 2800 320 {lab=VSS}
N 1760 100 2760 100 {lab=casc_mid}
N 2760 100 2760 200 {lab=casc_mid}
T {1/20: copy of M44, IPTAT/10;
off in power-down with casc_mid} 2820 240 0 0 0.18 0.18 {}
T {outbias} 2810 -100 0 0 0.2 0.2 {layer=4}

T {Layout dummies} 2100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MDN[33:0] l=7u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 170 2220 200 {lab=VSS}
N 2220 200 2220 230 {lab=VSS}
N 2220 230 2220 260 {lab=VSS}
N 2220 260 2220 320 {lab=VSS}
N 2180 200 2180 260 {lab=VSS}
N 2180 260 2220 260 {lab=VSS}
T {34 x 2.5/7: ring and row ends
of the quad, shorted} 2240 240 0 0 0.18 0.18 {}

N 2800 -700 3560 -700 {lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -620 0 0 {name=MDP1[1:0] l=14u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -700 3320 -650 {lab=VDDA}
N 3320 -650 3320 -620 {lab=VDDA}
N 3320 -620 3320 -590 {lab=VDDA}
N 3320 -590 3320 -560 {lab=VDDA}
N 3320 -560 3280 -560 {lab=VDDA}
N 3280 -560 3280 -620 {lab=VDDA}
T {8/14: ends of
M50 and M51, shorted} 3240 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -620 0 0 {name=MDP2[1:0] l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3520 -700 3520 -650 {lab=VDDA}
N 3520 -650 3520 -620 {lab=VDDA}
N 3520 -620 3520 -590 {lab=VDDA}
N 3520 -590 3520 -560 {lab=VDDA}
N 3520 -560 3480 -560 {lab=VDDA}
N 3480 -560 3480 -620 {lab=VDDA}
T {1/50: the unit of M53 and M54,
filling the centre column of
their 5 x 3 array, shorted} 3440 -470 0 0 0.18 0.18 {}
