v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim string and 16:1 tap tree} -780 -800 0 0 0.5 0.5 {}
T {Every NMOS body is at VSS. No DC current flows in the tree, VREF drives only the ADC's 2 pF.} -780 -740 0 0 0.25 0.25 {}
C {iopin.sym} -760 -660 0 0 {name=p1 lab=VSS}
C {ipin.sym} -760 -630 0 0 {name=p2 lab=en_b}
C {iopin.sym} -760 -600 0 0 {name=p3 lab=vtop}
C {iopin.sym} -760 -570 0 0 {name=p4 lab=r3top}
C {ipin.sym} -760 -540 0 0 {name=p5 lab=t3}
C {ipin.sym} -760 -510 0 0 {name=p6 lab=t3_b}
C {ipin.sym} -760 -480 0 0 {name=p7 lab=t2}
C {ipin.sym} -760 -450 0 0 {name=p8 lab=t2_b}
C {ipin.sym} -760 -420 0 0 {name=p9 lab=t1}
C {ipin.sym} -760 -390 0 0 {name=p10 lab=t1_b}
C {ipin.sym} -760 -360 0 0 {name=p11 lab=t0}
C {ipin.sym} -760 -330 0 0 {name=p12 lab=t0_b}
C {opin.sym} -760 -300 0 0 {name=p13 lab=VREF}

T {Trim string} -200 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} -260 -600 0 0 {name=l1 lab=vtop}
N -260 -600 -200 -600 {lab=vtop}
C {capa.sym} -200 -570 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} -200 -540 0 0 {name=l2 lab=VSS}
T {route from
the core} -300 -540 0 0 0.18 0.18 {}

C {lab_pin.sym} -200 -480 0 0 {name=l3 lab=vtop,tap[14:1]}
N -200 -480 -140 -480 {lab=vtop,tap[14:1]}
N -140 -480 40 -480 {lab=vtop,tap[14:1]}
N -140 -480 -140 -430 {lab=vtop,tap[14:1]}
C {sg13g2_pr/rppd.sym} -140 -400 0 0 {name=RA[14:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -140 -370 -140 -240 {lab=tap[14:1],r3top}
N 40 -480 40 -450 {lab=vtop,tap[14:1]}
C {sg13g2_pr/rppd.sym} 40 -420 0 0 {name=RB[14:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 40 -390 40 -360 {lab=mid[14:0]}
N 40 -360 160 -360 {lab=mid[14:0]}
C {lab_wire.sym} 100 -360 0 0 {name=l4 lab=mid[14:0]}
N 40 -360 40 -330 {lab=mid[14:0]}
C {sg13g2_pr/rppd.sym} 40 -300 0 0 {name=RP[14:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 160 -360 160 -330 {lab=mid[14:0]}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RQ[14:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 40 -270 40 -240 {lab=tap[14:1],r3top}
N 160 -270 160 -240 {lab=tap[14:1],r3top}
N -140 -240 40 -240 {lab=tap[14:1],r3top}
N 40 -240 160 -240 {lab=tap[14:1],r3top}
N 160 -240 220 -240 {lab=tap[14:1],r3top}
C {lab_pin.sym} 220 -240 0 1 {name=l5 lab=tap[14:1],r3top}
T {15 steps from vtop (tap 15)
down to r3top (tap 0)} -340 -440 0 0 0.18 0.18 {}
T {RA beside RB over RP and RQ in parallel:
1 || 1.5 = 0.6 unit, four units of R3's
2/13 rppd, 0.448% of VREF at code 8} -160 -200 0 0 0.18 0.18 {}

T {Dummies} 320 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 360 -420 0 0 {name=RD[1:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 -450 360 -480 {lab=VSS}
N 360 -480 420 -480 {lab=VSS}
N 420 -480 420 -360 {lab=VSS}
N 360 -390 360 -360 {lab=VSS}
N 360 -360 420 -360 {lab=VSS}
C {lab_pin.sym} 420 -360 0 1 {name=l6 lab=VSS}
T {one unit at each
end of the string} 320 -330 0 0 0.18 0.18 {}

T {Level 0, t0} 660 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 720 -540 0 0 {name=l7 lab=tap[14:2:2],r3top}
N 720 -540 720 -490 {lab=tap[14:2:2],r3top}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -460 0 0 {name=MT0B[7:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 -460 640 -460 {lab=t0_b}
C {lab_pin.sym} 640 -460 0 0 {name=l8 lab=t0_b}
N 720 -460 760 -460 {lab=VSS}
C {lab_pin.sym} 760 -460 0 1 {name=l9 lab=VSS}
N 720 -430 720 -380 {lab=l1[7:0]}
C {lab_pin.sym} 920 -540 0 0 {name=l10 lab=vtop,tap[13:1:2]}
N 920 -540 920 -490 {lab=vtop,tap[13:1:2]}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -460 0 0 {name=MT0[7:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 -460 840 -460 {lab=t0}
C {lab_pin.sym} 840 -460 0 0 {name=l11 lab=t0}
N 920 -460 960 -460 {lab=VSS}
C {lab_pin.sym} 960 -460 0 1 {name=l12 lab=VSS}
N 920 -430 920 -380 {lab=l1[7:0]}
N 720 -380 920 -380 {lab=l1[7:0]}
N 920 -380 1000 -380 {lab=l1[7:0]}
C {lab_pin.sym} 1000 -380 0 1 {name=l13 lab=l1[7:0]}
T {2/0.6: even taps on t0_b,
odd taps on t0} 660 -330 0 0 0.18 0.18 {}

T {Level 1, t1} 1100 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 1160 -540 0 0 {name=l14 lab=l1[6:0:2]}
N 1160 -540 1160 -490 {lab=l1[6:0:2]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -460 0 0 {name=MT1B[3:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 -460 1080 -460 {lab=t1_b}
C {lab_pin.sym} 1080 -460 0 0 {name=l15 lab=t1_b}
N 1160 -460 1200 -460 {lab=VSS}
C {lab_pin.sym} 1200 -460 0 1 {name=l16 lab=VSS}
N 1160 -430 1160 -380 {lab=l2[3:0]}
C {lab_pin.sym} 1360 -540 0 0 {name=l17 lab=l1[7:1:2]}
N 1360 -540 1360 -490 {lab=l1[7:1:2]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -460 0 0 {name=MT1[3:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -460 1280 -460 {lab=t1}
C {lab_pin.sym} 1280 -460 0 0 {name=l18 lab=t1}
N 1360 -460 1400 -460 {lab=VSS}
C {lab_pin.sym} 1400 -460 0 1 {name=l19 lab=VSS}
N 1360 -430 1360 -380 {lab=l2[3:0]}
N 1160 -380 1360 -380 {lab=l2[3:0]}
N 1360 -380 1440 -380 {lab=l2[3:0]}
C {lab_pin.sym} 1440 -380 0 1 {name=l20 lab=l2[3:0]}
T {2/0.6: as level 0, so
every path is alike} 1100 -330 0 0 0.18 0.18 {}

T {Level 2, t2} 1540 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 1600 -540 0 0 {name=l21 lab=l2[2:0:2]}
N 1600 -540 1600 -490 {lab=l2[2:0:2]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -460 0 0 {name=MT2B[1:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 -460 1520 -460 {lab=t2_b}
C {lab_pin.sym} 1520 -460 0 0 {name=l22 lab=t2_b}
N 1600 -460 1640 -460 {lab=VSS}
C {lab_pin.sym} 1640 -460 0 1 {name=l23 lab=VSS}
N 1600 -430 1600 -380 {lab=l3[1:0]}
C {lab_pin.sym} 1800 -540 0 0 {name=l24 lab=l2[3:1:2]}
N 1800 -540 1800 -490 {lab=l2[3:1:2]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -460 0 0 {name=MT2[1:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1760 -460 1720 -460 {lab=t2}
C {lab_pin.sym} 1720 -460 0 0 {name=l25 lab=t2}
N 1800 -460 1840 -460 {lab=VSS}
C {lab_pin.sym} 1840 -460 0 1 {name=l26 lab=VSS}
N 1800 -430 1800 -380 {lab=l3[1:0]}
N 1600 -380 1800 -380 {lab=l3[1:0]}
N 1800 -380 1880 -380 {lab=l3[1:0]}
C {lab_pin.sym} 1880 -380 0 1 {name=l27 lab=l3[1:0]}
T {2/0.6: as level 0} 1540 -330 0 0 0.18 0.18 {}

T {Level 3, t3} 1980 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 2040 -540 0 0 {name=l28 lab=l3[0]}
N 2040 -540 2040 -490 {lab=l3[0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -460 0 0 {name=MT3B l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2000 -460 1960 -460 {lab=t3_b}
C {lab_pin.sym} 1960 -460 0 0 {name=l29 lab=t3_b}
N 2040 -460 2080 -460 {lab=VSS}
C {lab_pin.sym} 2080 -460 0 1 {name=l30 lab=VSS}
N 2040 -430 2040 -380 {lab=VREF}
C {lab_pin.sym} 2240 -540 0 0 {name=l31 lab=l3[1]}
N 2240 -540 2240 -490 {lab=l3[1]}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -460 0 0 {name=MT3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 -460 2160 -460 {lab=t3}
C {lab_pin.sym} 2160 -460 0 0 {name=l32 lab=t3}
N 2240 -460 2280 -460 {lab=VSS}
C {lab_pin.sym} 2280 -460 0 1 {name=l33 lab=VSS}
N 2240 -430 2240 -380 {lab=VREF}
N 2040 -380 2240 -380 {lab=VREF}
N 2240 -380 2440 -380 {lab=VREF}
N 2440 -380 2600 -380 {lab=VREF}
C {lab_pin.sym} 2600 -380 0 1 {name=l34 lab=VREF}
T {Every pass device 2/0.6: the on gates sit at VDDA,
and their gate charge couples VDDA ripple into VREF,
so W is half of the first 4 um. Four in series give
7.5 kohm at ss, 3.0 V, -20 C and 9.8 kohm at ff,
3.0 V, 85 C on tap 15 at 1.25 V, under 12 kohm.
L of 0.6 um because VGS reaches VDDA less a tap.} 1960 -300 0 0 0.18 0.18 {}

T {Pull-down at the pin} 2400 -680 0 0 0.3 0.3 {}
N 2440 -380 2440 -290 {lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -260 0 0 {name=MNV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2400 -260 2360 -260 {lab=en_b}
C {lab_pin.sym} 2360 -260 0 0 {name=l35 lab=en_b}
N 2440 -260 2480 -260 {lab=VSS}
N 2480 -260 2480 -200 {lab=VSS}
N 2440 -230 2440 -200 {lab=VSS}
N 2440 -200 2480 -200 {lab=VSS}
C {lab_pin.sym} 2480 -200 0 1 {name=l36 lab=VSS}
T {1/1: holds VREF at VSS in
power-down, when every pass
device is off} 2500 -320 0 0 0.18 0.18 {}
N 2600 -380 2600 -350 {lab=VREF}
C {capa.sym} 2600 -320 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2600 -290 0 0 {name=l37 lab=VSS}
T {route to
the pin} 2620 -300 0 0 0.18 0.18 {}

T {Gate-line wire loads} 660 -200 0 0 0.3 0.3 {}
C {lab_pin.sym} 720 -140 0 0 {name=l38 lab=t0}
N 720 -140 720 -110 {lab=t0}
C {capa.sym} 720 -80 0 0 {name=Cw3 value=15f m=1}
C {lab_pin.sym} 720 -50 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 880 -140 0 0 {name=l40 lab=t0_b}
N 880 -140 880 -110 {lab=t0_b}
C {capa.sym} 880 -80 0 0 {name=Cw4 value=15f m=1}
C {lab_pin.sym} 880 -50 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1040 -140 0 0 {name=l42 lab=t1}
N 1040 -140 1040 -110 {lab=t1}
C {capa.sym} 1040 -80 0 0 {name=Cw5 value=10f m=1}
C {lab_pin.sym} 1040 -50 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1200 -140 0 0 {name=l44 lab=t1_b}
N 1200 -140 1200 -110 {lab=t1_b}
C {capa.sym} 1200 -80 0 0 {name=Cw6 value=10f m=1}
C {lab_pin.sym} 1200 -50 0 0 {name=l45 lab=VSS}
T {t0 and t0_b run along all 16 level-0 gates, t1 and t1_b along 8} 660 0 0 0 0.18 0.18 {}
