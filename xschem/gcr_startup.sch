v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: capacitor kick and dead-loop sense} -380 -400 0 0 0.5 0.5 {}
C {iopin.sym} -360 -320 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -360 -230 0 0 {name=p4 lab=en_b}
C {ipin.sym} -360 -200 0 0 {name=p5 lab=iptat}
C {iopin.sym} -360 -170 0 0 {name=p6 lab=na}
C {iopin.sym} -360 -140 0 0 {name=p7 lab=bn}

T {Weak pull-up, on only while enabled} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MPU1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -290 0 0 {name=l3 lab=pu}
C {lab_pin.sym} 20 -320 0 0 {name=l4 lab=VDDA}
T {0.3/100: about 0.1 uA with its twin} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MPU2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l5 lab=pu}
C {lab_pin.sym} -20 -220 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 20 -190 0 0 {name=l7 lab=kick}
C {lab_pin.sym} 20 -220 0 0 {name=l8 lab=VDDA}
T {0.3/100: second half of the long pull-up} 40 -240 0 0 0.2 0.2 {}

T {Dead-loop sense} 300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=MPS l=14u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 280 -320 0 0 {name=l10 lab=iptat}
C {lab_pin.sym} 320 -290 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 320 -320 0 0 {name=l12 lab=VDDA}
T {2/14: a quarter of the squarer's IPTAT diode, zero while the diodes are off} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 280 -200 0 0 {name=l44 lab=sense}
C {lab_pin.sym} 320 -170 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l46 lab=VSS}
T {1/4: diode of the IPTAT sense} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l47 lab=kick}
C {lab_pin.sym} 280 -100 0 0 {name=l48 lab=sense}
C {lab_pin.sym} 320 -70 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l50 lab=VSS}
T {1/4: takes the pull-up current once IPTAT passes about 0.6 uA} 340 -120 0 0 0.2 0.2 {}

T {Kick capacitor and its reset} 600 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -320 0 0 {name=CK model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -350 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 600 -290 0 0 {name=l14 lab=en}
T {8x8: 0.1 pF lifts kick about 1.5 V on PD release} 620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -220 0 0 {name=MR l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l15 lab=kick}
C {lab_pin.sym} 780 -220 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 820 -190 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 820 -220 0 0 {name=l18 lab=VSS}
T {0.5/1: resets the kick node within 2 us of PD} 840 -240 0 0 0.2 0.2 {}

T {Kick mirror} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l19 lab=kick}
C {lab_pin.sym} -20 20 0 0 {name=l20 lab=kick}
C {lab_pin.sym} 20 50 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 20 0 0 {name=l22 lab=VSS}
T {0.5/4: diode for the pull-up current} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 20 0 0 {name=MK1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l23 lab=turn}
C {lab_pin.sym} 280 20 0 0 {name=l24 lab=kick}
C {lab_pin.sym} 320 50 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 320 20 0 0 {name=l26 lab=VSS}
T {2/4: four times the pull-up current} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 180 0 0 {name=MPK3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 580 180 0 0 {name=l30 lab=turn}
C {lab_pin.sym} 620 210 0 0 {name=l31 lab=bn}
C {lab_pin.sym} 620 180 0 0 {name=l32 lab=VDDA}
T {1/2: about 0.6 uA into the bias NMOS gate, which also frees casp} 640 160 0 0 0.2 0.2 {}

T {Injection into node A} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MPK l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 180 0 0 {name=l34 lab=turn}
C {lab_pin.sym} 20 210 0 0 {name=l35 lab=turn}
C {lab_pin.sym} 20 180 0 0 {name=l36 lab=VDDA}
T {1/2: diode that turns the kick towards VDDA} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 180 0 0 {name=MPK2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 280 180 0 0 {name=l38 lab=turn}
C {lab_pin.sym} 320 210 0 0 {name=l39 lab=na}
C {lab_pin.sym} 320 180 0 0 {name=l40 lab=VDDA}
T {2/2: lifts node A over node B, so any op-amp offset is overcome} 340 160 0 0 0.2 0.2 {}

T {Wire load} 900 -60 0 0 0.3 0.3 {}
C {capa.sym} 900 20 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 900 -10 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 900 50 0 0 {name=l28 lab=VSS}
C {capa.sym} 1000 20 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 1000 -10 0 0 {name=l41 lab=pu}
C {lab_pin.sym} 1000 50 0 0 {name=l42 lab=VSS}
T {route between the two long halves; without it the node is stiff at PD release} 1040 60 0 0 0.2 0.2 {}
