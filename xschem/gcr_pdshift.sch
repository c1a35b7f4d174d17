v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PD level shifter} -200 -900 0 0 0.6 0.6 {}
T {Every NMOS body is at VSS, every PMOS body at VDDA except M1 (VDDD)} -200 -830 0 0 0.25 0.25 {}

C {iopin.sym} -200 -700 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 320 2 0 {name=p3 lab=VSS}
C {ipin.sym} -200 110 0 0 {name=p4 lab=PD}
C {opin.sym} 1460 140 0 0 {name=p5 lab=en}
C {opin.sym} 1460 -440 0 0 {name=p6 lab=en_b}

N -200 -700 1200 -700 {lab=VDDA}
N -200 320 1200 320 {lab=VSS}

T {VDDD input inverter} -60 -130 0 0 0.25 0.25 {}
N -200 110 60 110 {lab=PD}
C {capa.sym} -140 170 0 0 {name=Cw3 value=5f m=1}
N -140 140 -140 110 {lab=PD}
C {lab_pin.sym} -140 200 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {PD route
from the pin} -190 220 0 0 0.18 0.18 {}
N -200 -60 100 -60 {lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 20 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -10 100 -60 {lab=VDDD}
N 100 20 100 -10 {lab=VDDD}
N 60 20 60 200 {lab=PD}
N 100 50 100 170 {lab=pd_inv}
T {1/0.5: drives
the M5 gate only} 130 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 200 100 230 {lab=VSS}
N 100 230 100 320 {lab=VSS}
T {1/0.5: drives
the M5 gate only} 130 230 0 0 0.18 0.18 {}
N 100 110 360 110 {lab=pd_inv}
N 360 110 360 200 {lab=pd_inv}

T {VDDD presence sense} 0 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -620 0 1 {name=M8 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -620 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 250 -650 250 -700 {lab=VDDA}
N 250 -620 250 -650 {lab=VDDA}
N 250 -590 250 -530 {lab=sense1}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -500 0 1 {name=M9 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -500 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 250 -500 190 -500 {lab=VDDA}
C {lab_pin.sym} 190 -500 0 0 {name=l4 sig_type=std_logic lab=VDDA}
N 250 -470 250 -410 {lab=sense2}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -380 0 1 {name=M18 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -380 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 250 -380 190 -380 {lab=VDDA}
C {lab_pin.sym} 190 -380 0 0 {name=l6 sig_type=std_logic lab=VDDA}
N 250 -350 250 -290 {lab=sense3}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -260 0 1 {name=M19 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 250 -260 190 -260 {lab=VDDA}
C {lab_pin.sym} 190 -260 0 0 {name=l8 sig_type=std_logic lab=VDDA}
N 250 -230 400 -230 {lab=off_node}
T {0.45/100 each, four
in series: 0.1 uA
pulls off_node up
once VDDD is gone} -140 -600 0 0 0.18 0.18 {}

T {Latch} 540 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -620 0 0 {name=M3 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -650 400 -700 {lab=VDDA}
N 400 -620 400 -650 {lab=VDDA}
N 400 -590 400 170 {lab=off_node}
N 360 -620 360 -480 {lab=on_node}
N 360 -480 800 -480 {lab=on_node}
T {0.45/10: weak, 2x
under M5 at ss and sf} 470 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -620 0 0 {name=M4 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -650 800 -700 {lab=VDDA}
N 800 -620 800 -650 {lab=VDDA}
N 800 -590 800 170 {lab=on_node}
N 400 -400 760 -400 {lab=off_node}
N 760 -400 760 -620 {lab=off_node}
N 760 -400 960 -400 {lab=off_node}
T {0.45/10: weak, 2x
under M6 at ss and sf} 870 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 200 400 230 {lab=VSS}
N 400 230 400 320 {lab=VSS}
T {8/0.5: sets running
from 1.08 V} 420 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 200 600 230 {lab=VSS}
N 600 230 600 320 {lab=VSS}
N 400 100 560 100 {lab=off_node}
N 560 100 560 200 {lab=off_node}
N 600 170 600 60 {lab=on_node}
N 600 60 800 60 {lab=on_node}
T {1/1: holds power-down
once off_node is high} 560 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 200 800 230 {lab=VSS}
N 800 230 800 320 {lab=VSS}
N -100 110 -100 270 {lab=PD}
N -100 270 760 270 {lab=PD}
N 760 270 760 200 {lab=PD}
T {8/0.5: sets power-down
from 1.08 V} 820 240 0 0 0.18 0.18 {}

T {en_b buffer} 1040 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -500 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -530 1000 -700 {lab=VDDA}
N 1000 -500 1000 -530 {lab=VDDA}
N 960 -500 960 -380 {lab=off_node}
N 1000 -470 1000 -410 {lab=en_b_pre}
T {1/0.5: small load
on the latch} 910 -570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -380 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 -380 1000 -350 {lab=VSS}
C {lab_pin.sym} 1000 -350 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {0.5/0.5: small
load on the latch} 910 -320 0 0 0.18 0.18 {}
N 1000 -440 1160 -440 {lab=en_b_pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -500 0 0 {name=M16 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 -530 1200 -700 {lab=VDDA}
N 1200 -500 1200 -530 {lab=VDDA}
N 1160 -500 1160 -380 {lab=en_b_pre}
N 1200 -470 1200 -410 {lab=en_b}
T {1/8: edges of 20 to 80 ns,
so that ns edges on 0.3 pF of
switch gates do not kick the core} 1240 -560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -380 0 0 {name=M17 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -380 1200 -350 {lab=VSS}
C {lab_pin.sym} 1200 -350 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {1/8: matched to its PMOS} 1240 -360 0 0 0.18 0.18 {}
N 1200 -440 1460 -440 {lab=en_b}
C {capa.sym} 1380 -380 0 0 {name=Cw2 value=20f m=1}
N 1380 -410 1380 -440 {lab=en_b}
C {lab_pin.sym} 1380 -350 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {enable route} 1400 -340 0 0 0.18 0.18 {}

T {en buffer} 1040 -30 0 0 0.25 0.25 {}
N 800 140 960 140 {lab=on_node}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 80 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 50 1000 80 {lab=VDDA}
N 1000 50 1000 10 {lab=VDDA}
C {lab_pin.sym} 1000 10 0 0 {name=l12 sig_type=std_logic lab=VDDA}
N 960 80 960 200 {lab=on_node}
N 1000 110 1000 170 {lab=en_pre}
T {1/0.5: small load
on the latch} 1040 -10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 200 1000 230 {lab=VSS}
N 1000 230 1000 320 {lab=VSS}
T {0.5/0.5: small
load on the latch} 910 250 0 0 0.18 0.18 {}
N 1000 140 1160 140 {lab=en_pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 80 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 50 1200 80 {lab=VDDA}
N 1200 50 1200 10 {lab=VDDA}
C {lab_pin.sym} 1200 10 0 0 {name=l13 sig_type=std_logic lab=VDDA}
N 1160 80 1160 200 {lab=en_pre}
N 1200 110 1200 170 {lab=en}
T {1/8: edges of 20 to 80 ns,
so that ns edges on 0.3 pF of
switch gates do not kick the core} 1240 -10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 200 1200 230 {lab=VSS}
N 1200 230 1200 320 {lab=VSS}
T {1/8: matched to its PMOS} 1240 240 0 0 0.18 0.18 {}
N 1200 140 1460 140 {lab=en}
C {capa.sym} 1380 200 0 0 {name=Cw1 value=20f m=1}
N 1380 170 1380 140 {lab=en}
C {lab_pin.sym} 1380 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {enable route} 1400 240 0 0 0.18 0.18 {}

T {off_node} 410 -200 0 0 0.2 0.2 {layer=4}
T {on_node} 810 -200 0 0 0.2 0.2 {layer=4}
T {pd_inv} 200 90 0 0 0.2 0.2 {layer=4}
