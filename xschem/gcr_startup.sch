v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: capacitor kick and dead-loop sense} -200 -900 0 0 0.6 0.6 {}
T {Every NMOS body is at VSS and every PMOS body at VDDA} -200 -830 0 0 0.25 0.25 {}

C {iopin.sym} -200 -700 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 320 2 0 {name=p2 lab=VSS}
C {ipin.sym} 520 -860 0 0 {name=p3 lab=en}
C {ipin.sym} 520 -820 0 0 {name=p4 lab=en_b}
C {ipin.sym} -200 -620 0 0 {name=p5 lab=iptat}
C {iopin.sym} 1400 -400 0 0 {name=p6 lab=na}
C {iopin.sym} 1400 -460 0 0 {name=p7 lab=bn}

N -200 -700 1200 -700 {lab=VDDA}
N -200 320 820 320 {lab=VSS}

T {Dead-loop sense} 0 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -620 0 0 {name=MPS l=14u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -650 100 -700 {lab=VDDA}
N 100 -620 100 -650 {lab=VDDA}
N -200 -620 60 -620 {lab=iptat}
N 100 -590 100 170 {lab=sense}
T {1.2/14: 0.15 IPTAT from the
squarer's IPTAT diode,
zero while the diodes
are off} -100 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 1 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 200 100 230 {lab=VSS}
N 100 230 100 320 {lab=VSS}
N 140 200 140 100 {lab=sense}
N 140 100 100 100 {lab=sense}
N 140 200 260 200 {lab=sense}
T {1/4: diode of
the IPTAT sense} -60 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 0 {name=MS l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 200 300 230 {lab=VSS}
N 300 230 300 320 {lab=VSS}
T {1.5/4: 1.5 times the sense
diode, takes the pull-up
current once IPTAT
passes about 0.6 uA} 240 240 0 0 0.18 0.18 {}

T {Weak pull-up, on only while enabled} 220 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -620 0 0 {name=MPU1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -620 0 0 {name=l1 sig_type=std_logic lab=en_b}
N 300 -650 300 -700 {lab=VDDA}
N 300 -620 300 -650 {lab=VDDA}
N 300 -590 300 -530 {lab=pu}
T {0.3/100: about 0.1 uA
with its twin} 370 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -500 0 0 {name=MPU2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -500 0 0 {name=l2 sig_type=std_logic lab=en_b}
N 300 -500 380 -500 {lab=VDDA}
C {lab_pin.sym} 380 -500 0 1 {name=l3 sig_type=std_logic lab=VDDA}
N 300 -470 300 170 {lab=kick}
T {0.3/100: second half
of the long pull-up} 370 -470 0 0 0.18 0.18 {}
N 300 -560 600 -560 {lab=pu}
C {capa.sym} 600 -530 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 600 -500 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {route between the two long
halves; without it the node
is stiff at PD release} 690 -520 0 0 0.18 0.18 {}

T {Kick capacitor, reset and mirror} 420 -360 0 0 0.3 0.3 {}
N 300 -300 720 -300 {lab=kick}
C {lab_pin.sym} 720 -300 0 1 {name=l15 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} 540 -240 0 0 {name=CK model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 540 -270 540 -300 {lab=kick}
C {lab_pin.sym} 540 -210 0 0 {name=l5 sig_type=std_logic lab=en}
T {8x8: 0.1 pF lifts kick
about 1.5 V on PD release} 420 -150 0 0 0.18 0.18 {}
C {capa.sym} 720 -240 0 0 {name=Cw1 value=5f}
N 720 -270 720 -300 {lab=kick}
C {lab_pin.sym} 720 -210 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {kick route} 750 -190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MR l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l7 sig_type=std_logic lab=en_b}
N 460 170 460 -300 {lab=kick}
N 460 200 460 230 {lab=VSS}
N 460 230 460 320 {lab=VSS}
T {0.5/1: resets the kick
node within 2 us of PD} 420 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 1 {name=MD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 170 620 -300 {lab=kick}
N 620 200 620 230 {lab=VSS}
N 620 230 620 320 {lab=VSS}
N 660 200 660 100 {lab=kick}
N 660 100 620 100 {lab=kick}
N 660 200 780 200 {lab=kick}
T {0.5/4: diode for
the pull-up current} 640 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MK1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 200 820 230 {lab=VSS}
N 820 230 820 320 {lab=VSS}
N 820 170 820 -590 {lab=turn}
T {2/4: four times the
pull-up current} 850 240 0 0 0.18 0.18 {}

T {Injection into node A and the bias} 820 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -620 0 1 {name=MPK l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -650 820 -700 {lab=VDDA}
N 820 -620 820 -650 {lab=VDDA}
N 820 -540 860 -540 {lab=turn}
N 860 -540 860 -620 {lab=turn}
N 860 -540 1160 -540 {lab=turn}
T {1/2: diode that turns
the kick towards VDDA} 840 -500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -620 0 0 {name=MPK2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -650 1000 -700 {lab=VDDA}
N 1000 -620 1000 -650 {lab=VDDA}
N 960 -620 960 -540 {lab=turn}
N 1000 -590 1000 -400 {lab=na}
N 1000 -400 1400 -400 {lab=na}
T {2/2: lifts node A over
node B, so any op-amp
offset is overcome} 1010 -370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -620 0 0 {name=MPK3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 -650 1200 -700 {lab=VDDA}
N 1200 -620 1200 -650 {lab=VDDA}
N 1160 -620 1160 -540 {lab=turn}
N 1200 -590 1200 -460 {lab=bn}
N 1200 -460 1400 -460 {lab=bn}
T {1/2: about 0.6 uA into
the bias NMOS gate,
which also frees casp} 1250 -650 0 0 0.18 0.18 {}

T {sense} 110 -100 0 0 0.2 0.2 {layer=4}
T {pu} 310 -580 0 0 0.2 0.2 {layer=4}
T {kick} 310 -330 0 0 0.2 0.2 {layer=4}
T {turn} 830 -100 0 0 0.2 0.2 {layer=4}

T {Leg-gate pre-bias, on only while kicking} 1620 -780 0 0 0.3 0.3 {}
C {iopin.sym} 2300 -620 0 0 {name=p8 lab=gate}
N 1200 -700 1900 -700 {lab=VDDA}
N 820 320 2100 320 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -620 0 0 {name=MGU l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -620 0 0 {name=l8 sig_type=std_logic lab=en}
N 1700 -650 1700 -700 {lab=VDDA}
N 1700 -620 1700 -650 {lab=VDDA}
N 1700 -590 1700 -540 {lab=compare}
T {1/1: holds compare at
VDDA in power-down} 1500 -660 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -620 0 1 {name=MGR l=18u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -650 1900 -700 {lab=VDDA}
N 1900 -620 1900 -650 {lab=VDDA}
N 1900 -590 1900 -540 {lab=compare}
N 1900 -540 1700 -540 {lab=compare}
N 1940 -620 2100 -620 {lab=gate}
N 2100 -620 2300 -620 {lab=gate}
T {9/18: one leg finger on
the leg gates, turns on
where the legs do} 1950 -590 0 0 0.18 0.18 {}

N 1700 -540 1700 -300 {lab=compare}
N 1700 -300 2060 -300 {lab=compare}
C {capa.sym} 1800 -270 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 1800 -240 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {compare route} 1830 -220 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -300 0 0 {name=MGS l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2100 -620 2100 -330 {lab=gate}
N 2100 -300 2160 -300 {lab=VDDA}
C {lab_pin.sym} 2160 -300 0 1 {name=l10 sig_type=std_logic lab=VDDA}
N 2100 -270 2100 30 {lab=sink}
T {1/8: sinks from the leg
gates while compare is low,
1/2 settled slower and 1/20
let VREF overshoot} 2130 -260 0 0 0.18 0.18 {}

N 1700 -300 1700 -130 {lab=compare}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=MGE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -100 0 0 {name=l11 sig_type=std_logic lab=en}
N 1700 -100 1760 -100 {lab=VSS}
C {lab_pin.sym} 1760 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1700 -70 1700 30 {lab=mirror}
T {1/1: second off device
in power-down} 1500 -160 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1680 60 0 0 {name=MGK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 60 0 0 {name=l12 sig_type=std_logic lab=kick}
N 1700 60 1700 90 {lab=VSS}
N 1700 90 1700 320 {lab=VSS}
T {1/4: twice MD, about
0.25 uA against the
replica while kicking} 1500 120 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2080 60 0 0 {name=MGW l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 60 0 0 {name=l13 sig_type=std_logic lab=en}
N 2100 60 2100 90 {lab=VSS}
N 2100 90 2100 320 {lab=VSS}
T {2/1: sink switch, second
off device in power-down} 2130 100 0 0 0.18 0.18 {}

T {compare} 1710 -420 0 0 0.2 0.2 {layer=4}
T {sink} 2110 -100 0 0 0.2 0.2 {layer=4}
