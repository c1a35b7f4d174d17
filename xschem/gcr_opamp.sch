v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage op-amp} -160 -600 0 0 0.6 0.6 {}
T {The Miller loop closes around the VSS-referenced
second stage, so gate follows VDDA through the master} 1100 520 0 0 0.25 0.25 {}
C {iopin.sym} -160 -420 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -160 460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -100 -280 0 0 {name=p4 lab=en_b}
C {ipin.sym} 100 -130 0 0 {name=p5 lab=inn}
C {ipin.sym} 340 -130 0 0 {name=p6 lab=inp}
C {ipin.sym} 180 -260 0 0 {name=p7 lab=bp}
C {opin.sym} 1700 0 0 0 {name=p8 lab=gate}
C {opin.sym} 470 120 0 0 {name=p9 lab=stage1}

N -160 -420 280 -420 {}
N 280 -420 900 -420 {}
N 900 -420 1500 -420 {}
N -160 460 140 460 {}
N 140 460 200 460 {}
N 200 460 440 460 {}
N 440 460 540 460 {}
N 540 460 600 460 {}
N 600 460 700 460 {}
N 700 460 900 460 {}
N 900 460 1200 460 {}
N 1200 460 1500 460 {}
N 1500 460 1620 460 {}
N 1620 460 1800 460 {}

T {Tail} 300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -350 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -350 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 280 -350 0 1 {name=l2 lab=VDDA}
T {W/L 2/1: tail series switch} 320 -390 0 0 0.2 0.2 {}
N 280 -420 280 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -260 0 0 {name=M9 l=10u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -260 0 1 {name=l3 lab=VDDA}
T {W/L 4/10 m 3: tail 6.9 uA,
six bias branches for pair gm} 320 -300 0 0 0.2 0.2 {}
N 280 -320 280 -290 {}
N 180 -260 240 -260 {}
N 280 -230 280 -200 {}
N 200 -200 230 -200 {}
N 230 -200 280 -200 {}
N 280 -200 440 -200 {}
N 440 -200 470 -200 {}

T {Input pair} 20 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -130 0 0 {name=M1 l=8u w=256u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 256/8: weak inversion
for gm and white noise,
2048 um2 for offset and flicker} 0 -60 0 0 0.2 0.2 {}
N 100 -130 160 -130 {}
N 200 -200 200 -160 {}
N 200 -130 230 -130 {}
N 230 -200 230 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -130 0 0 {name=M2 l=8u w=256u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 256/8: matches M1} 490 -170 0 0 0.2 0.2 {}
N 340 -130 400 -130 {}
N 440 -200 440 -160 {}
N 440 -130 470 -130 {}
N 470 -200 470 -130 {}

T {Mirror load} 250 390 0 0 0.3 0.3 {}
N 200 -100 200 220 {}
N 200 220 200 290 {}
N 200 290 200 310 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 340 0 1 {name=M5 l=30u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 340 0 0 {name=l4 lab=VSS}
T {W/L 30/30: gm a third of the pair's,
small gate so the mirror wakes fast} 250 240 0 0 0.2 0.2 {}
N 200 370 200 460 {}
N 240 340 400 340 {}
N 240 290 240 340 {}
N 200 290 240 290 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 340 0 0 {name=M6 l=30u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 340 0 1 {name=l5 lab=VSS}
T {W/L 30/30: matches M5} 450 370 0 0 0.2 0.2 {}
N 440 370 440 460 {}
N 440 -100 440 120 {}
N 440 120 440 220 {}
N 440 220 440 310 {}
N 440 120 470 120 {}

T {Power-down clamps} 20 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 250 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 250 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 140 250 0 1 {name=l11 lab=VSS}
T {W/L 1/1: clamp} 30 290 0 0 0.2 0.2 {}
N 140 220 200 220 {}
N 140 280 140 460 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 250 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 540 250 0 1 {name=l13 lab=VSS}
T {W/L 1/1: clamp} 550 300 0 0 0.2 0.2 {}
N 440 220 540 220 {}
N 540 280 540 460 {}

T {Second stage} 940 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -350 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l23 lab=en_b}
C {lab_pin.sym} 1020 -350 0 1 {name=l24 lab=VDDA}
T {W/L 2/1: load series switch} 1060 -390 0 0 0.2 0.2 {}
N 1020 -420 1020 -380 {}
N 1020 -320 1020 -290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=M12 l=10u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -260 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 1020 -260 0 1 {name=l26 lab=VDDA}
T {W/L 4/10 m 4: 9.2 uA load,
so that o2 slews fast} 1060 -300 0 0 0.2 0.2 {}
N 1020 -230 1020 20 {}
N 1020 20 1020 200 {}
N 1020 200 1020 270 {}
C {lab_pin.sym} 1020 -100 0 1 {name=l27 lab=o2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M7 l=4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l20 lab=VSS}
T {W/L 12/4: common source at the
mirror's current density, so stage1
sits at the level of the mirror node} 840 320 0 0 0.2 0.2 {}
N 1020 330 1020 370 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1020 400 0 1 {name=l29 lab=VSS}
T {W/L 2/1: series switch} 830 420 0 0 0.2 0.2 {}
N 1020 430 1020 460 {}
C {lab_pin.sym} 880 260 0 0 {name=l21 lab=stage1}
N 880 260 960 260 {}
N 960 260 960 300 {}
N 960 300 980 300 {}
N 960 260 1200 260 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 400 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 1100 400 0 1 {name=l31 lab=VSS}
T {W/L 1/1: clamp} 1110 440 0 0 0.2 0.2 {}
N 1020 200 1100 200 {}
N 1100 200 1100 370 {}
N 1100 430 1100 460 {}

T {Miller network} 1160 -40 0 0 0.3 0.3 {}
N 1020 20 1200 20 {}
N 1200 20 1200 50 {}
C {sg13g2_pr/cap_cmim.sym} 1200 80 0 0 {name=C1 model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
T {12 pF across M7: dominant
pole at stage1} 1290 60 0 0 0.2 0.2 {}
N 1200 110 1200 160 {}
C {sg13g2_pr/rppd.sym} 1200 190 0 0 {name=R1 w=1e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {78 kohm: nulling zero} 1290 180 0 0 0.2 0.2 {}
N 1200 220 1200 260 {}

T {Master sink} 1440 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -350 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1500 -350 0 1 {name=l17 lab=VDDA}
T {W/L 1/1: gate to VDDA
in power-down} 1540 -320 0 0 0.2 0.2 {}
N 1500 -420 1500 -380 {}
N 1500 -320 1500 0 {}
N 1500 0 1500 170 {}
N 1500 0 1620 0 {}
N 1620 0 1700 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 200 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1500 200 0 1 {name=l19 lab=VSS}
T {W/L 4/1: sink series switch} 1560 160 0 0 0.2 0.2 {}
N 1500 230 1500 270 {}
N 1200 20 1440 20 {}
N 1440 20 1440 300 {}
N 1440 300 1460 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 300 0 0 {name=M18 l=4u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 300 0 1 {name=l32 lab=VSS}
T {W/L 96/4 ng 8: sinks the 5.2 uA
master current at a low Vgs, so the
degeneration fits under o2} 1560 370 0 0 0.2 0.2 {}
N 1500 330 1500 370 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R2 w=1e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {59 kohm: linearises M18 against
the wake overshoot} 1540 450 0 0 0.2 0.2 {}
N 1500 430 1500 460 {}

T {Wire load} 1620 -100 0 0 0.3 0.3 {}
C {capa.sym} 1620 100 0 0 {name=Cw1 value=20f m=1}
T {route to the
leg gates} 1640 110 0 0 0.2 0.2 {}
N 1620 0 1620 70 {}
N 1620 130 1620 460 {}
C {capa.sym} 1800 100 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l22 lab=bp}
T {route from
gcr_bias} 1820 110 0 0 0.2 0.2 {}
N 1800 130 1800 460 {}
