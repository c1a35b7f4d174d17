v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kuijk core, current-mode output} -380 -560 0 0 0.5 0.5 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=en_b}
C {iopin.sym} -360 -360 0 0 {name=p5 lab=gate}
C {ipin.sym} -360 -330 0 0 {name=p6 lab=casp}
C {ipin.sym} -360 -300 0 0 {name=p7 lab=casn}
C {opin.sym} -360 -270 0 0 {name=p8 lab=na}
C {opin.sym} -360 -240 0 0 {name=p9 lab=nb}
C {opin.sym} -360 -210 0 0 {name=p10 lab=ia}
C {opin.sym} -360 -180 0 0 {name=p11 lab=ia2}
C {iopin.sym} -360 -150 0 0 {name=p12 lab=iptat}
C {iopin.sym} -360 -120 0 0 {name=p13 lab=tap}
C {opin.sym} -360 -90 0 0 {name=p14 lab=VREF}

T {Leg master} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MM l=9u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -450 0 0 {name=l3 lab=dm}
C {lab_pin.sym} 20 -480 0 0 {name=l4 lab=VDDA}
T {18/9: same as a leg, so a kick below I0 cannot take over the loop} 40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MMC l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=dm}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=casp}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 20 -380 0 0 {name=l8 lab=VDDA}
T {9/2: cascode, keeps VDS equal to the legs} 40 -400 0 0 0.2 0.2 {}

T {Leg A} 300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MA l=9u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 280 -480 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 320 -450 0 0 {name=l11 lab=da}
C {lab_pin.sym} 320 -480 0 0 {name=l12 lab=VDDA}
T {18/9: 160 um2 for 0.2% copy sigma} 340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 0 {name=MAC l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 0 {name=l13 lab=da}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=casp}
C {lab_pin.sym} 320 -350 0 0 {name=l15 lab=na}
C {lab_pin.sym} 320 -380 0 0 {name=l16 lab=VDDA}
T {18/2: cascode for supply rejection} 340 -400 0 0 0.2 0.2 {}

T {Leg B} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=MB l=9u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 580 -480 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 620 -450 0 0 {name=l19 lab=db}
C {lab_pin.sym} 620 -480 0 0 {name=l20 lab=VDDA}
T {18/9: matched to leg A} 640 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -380 0 0 {name=MBC l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -410 0 0 {name=l21 lab=db}
C {lab_pin.sym} 580 -380 0 0 {name=l22 lab=casp}
C {lab_pin.sym} 620 -350 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 620 -380 0 0 {name=l24 lab=VDDA}
T {18/2: cascode} 640 -400 0 0 0.2 0.2 {}

T {Output leg} 900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -480 0 0 {name=MO l=9u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 880 -480 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 920 -450 0 0 {name=l27 lab=dout}
C {lab_pin.sym} 920 -480 0 0 {name=l28 lab=VDDA}
T {18/9: copy of I0 into R3+R4} 940 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -380 0 0 {name=MOC l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 0 {name=l29 lab=dout}
C {lab_pin.sym} 880 -380 0 0 {name=l30 lab=casp}
C {lab_pin.sym} 920 -350 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 920 -380 0 0 {name=l32 lab=VDDA}
T {18/2: output impedance for PSRR} 940 -400 0 0 0.2 0.2 {}

T {Ia leg} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=MIA l=9u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1180 -480 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 1220 -450 0 0 {name=l35 lab=dia}
C {lab_pin.sym} 1220 -480 0 0 {name=l36 lab=VDDA}
T {4.5/9: Ia = I0/4, flat} 1240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -380 0 0 {name=MIAC l=2u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 0 {name=l37 lab=dia}
C {lab_pin.sym} 1180 -380 0 0 {name=l38 lab=casp}
C {lab_pin.sym} 1220 -350 0 0 {name=l39 lab=ia}
C {lab_pin.sym} 1220 -380 0 0 {name=l40 lab=VDDA}
T {4.5/2: cascode} 1240 -400 0 0 0.2 0.2 {}

T {2 Ia leg} 1500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=MI2 l=9u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1480 -480 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 1520 -450 0 0 {name=l43 lab=di2}
C {lab_pin.sym} 1520 -480 0 0 {name=l44 lab=VDDA}
T {9/9: 2 Ia for the subtraction} 1540 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -380 0 0 {name=MI2C l=2u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 0 {name=l45 lab=di2}
C {lab_pin.sym} 1480 -380 0 0 {name=l46 lab=casp}
C {lab_pin.sym} 1520 -350 0 0 {name=l47 lab=ia2}
C {lab_pin.sym} 1520 -380 0 0 {name=l48 lab=VDDA}
T {9/2: cascode} 1540 -400 0 0 0.2 0.2 {}

T {Kuijk pair and IPTAT copy} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -130 0 0 {name=l49 lab=na}
C {lab_pin.sym} 280 -100 0 0 {name=l50 lab=na}
C {lab_pin.sym} 320 -70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l52 lab=VSS}
T {8 separate units: one area draw each} 340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=q2}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=VSS}
T {64 units: 1:8 ratio, ln 8 in delta VBE} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QC[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=qc}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=na}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=VSS}
T {8 units: copy of Q1, carries IPTAT} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -130 0 0 {name=MNC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 0 {name=l61 lab=iptat}
C {lab_pin.sym} 1180 -130 0 0 {name=l62 lab=casn}
C {lab_pin.sym} 1220 -100 0 0 {name=l63 lab=qc}
C {lab_pin.sym} 1220 -130 0 0 {name=l64 lab=VSS}
T {4/2: cascode, holds VCE near 1 V under BVCEO} 1240 -150 0 0 0.2 0.2 {}

T {Resistors, rppd units of 2 um by 26 um} 300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1A[54:0] w=2e-6 l=26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l65 lab=na,r1a[53:0]}
C {lab_pin.sym} 300 230 0 0 {name=l66 lab=r1a[53:0],r1at}
T {55 units and a half unit: VBE/R1 sets the CTAT share} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1B[54:0] w=2e-6 l=26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l67 lab=nb,r1b[53:0]}
C {lab_pin.sym} 600 230 0 0 {name=l68 lab=r1b[53:0],r1bt}
T {55 units and a half unit: equal to R1A} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R2[7:0] w=2e-6 l=26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l69 lab=nb,r2n[6:0]}
C {lab_pin.sym} 900 230 0 0 {name=l70 lab=r2n[6:0],q2}
T {8 units: IPTAT 2 uA at 27 C} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R3[51:0] w=2e-6 l=26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l71 lab=VREF,r3n[50:0]}
C {lab_pin.sym} 1200 230 0 0 {name=l72 lab=r3n[50:0],tap}
T {52 units: sets VREF near 1.19 V} 1220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R4[11:0] w=2e-6 l=26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l73 lab=tap,r4n[10:0]}
C {lab_pin.sym} 1500 230 0 0 {name=l74 lab=r4n[10:0],VSS}
T {12 units: scales the squared current} 1520 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 280 0 0 {name=R1AT w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 250 0 0 {name=l95 lab=r1at}
C {lab_pin.sym} 300 310 0 0 {name=l96 lab=VSS}
T {half unit: trims the first-order balance} 320 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 280 0 0 {name=R1BT w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 250 0 0 {name=l97 lab=r1bt}
C {lab_pin.sym} 600 310 0 0 {name=l98 lab=VSS}
T {half unit: equal to R1AT} 620 270 0 0 0.2 0.2 {}
T {Power-down} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MPG l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} -20 380 0 0 {name=l76 lab=en}
C {lab_pin.sym} 20 410 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 20 380 0 0 {name=l78 lab=VDDA}
T {1/0.5: lifts the leg gates in power-down} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=MNV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 280 380 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 320 410 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 320 380 0 0 {name=l82 lab=VSS}
T {1/1: holds VREF at VSS in power-down} 340 360 0 0 0.2 0.2 {}

T {Wire loads} 600 300 0 0 0.3 0.3 {}
C {capa.sym} 600 380 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 600 350 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 600 410 0 0 {name=l84 lab=VSS}
C {capa.sym} 700 380 0 0 {name=Cw2 value=15f}
C {lab_pin.sym} 700 350 0 0 {name=l85 lab=na}
C {lab_pin.sym} 700 410 0 0 {name=l86 lab=VSS}
C {capa.sym} 800 380 0 0 {name=Cw3 value=15f}
C {lab_pin.sym} 800 350 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 800 410 0 0 {name=l88 lab=VSS}
C {capa.sym} 900 380 0 0 {name=Cw4 value=15f}
C {lab_pin.sym} 900 350 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 900 410 0 0 {name=l90 lab=VSS}
C {capa.sym} 1000 380 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 1000 350 0 0 {name=l91 lab=tap}
C {lab_pin.sym} 1000 410 0 0 {name=l92 lab=VSS}
C {capa.sym} 1100 380 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 1100 350 0 0 {name=l93 lab=casp}
C {lab_pin.sym} 1100 410 0 0 {name=l94 lab=VSS}
C {capa.sym} 1200 380 0 0 {name=Cw7 value=5f}
C {lab_pin.sym} 1200 350 0 0 {name=l99 lab=qc}
C {lab_pin.sym} 1200 410 0 0 {name=l100 lab=VSS}
