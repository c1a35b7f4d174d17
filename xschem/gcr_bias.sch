v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -120 -560 0 0 0.6 0.6 {}
C {iopin.sym} -120 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -120 260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 -300 0 0 {name=p3 lab=en}
C {ipin.sym} -120 -260 0 0 {name=p4 lab=en_b}
C {iopin.sym} -60 -150 0 1 {name=p5 lab=bn}
C {opin.sym} 840 -170 0 0 {name=p6 lab=bp}
C {opin.sym} 1240 -170 0 0 {name=p7 lab=casp}
C {opin.sym} 1780 -150 0 0 {name=p8 lab=casn}

N -120 -400 200 -400 {}
N 200 -400 600 -400 {}
N 600 -400 800 -400 {}
N 800 -400 1000 -400 {}
N 1000 -400 1200 -400 {}
N 1200 -400 1520 -400 {}
N -120 260 20 260 {}
N 20 260 200 260 {}
N 200 260 600 260 {}
N 600 260 1000 260 {}
N 1000 260 1520 260 {}
N 1520 260 1740 260 {}
N 1740 260 1900 260 {}
N 1900 260 2000 260 {}
N 2000 260 2100 260 {}
N 2100 260 2200 260 {}

T {Beta multiplier} 240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -330 0 1 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=VDDA}
T {W/L 2/10: 1.1 uA mirror} 250 -310 0 0 0.2 0.2 {}
N 200 -400 200 -360 {}
N 200 -300 200 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -230 0 1 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l2 lab=VDDA}
T {W/L 4/2: cascode} 250 -210 0 0 0.2 0.2 {}
N 200 -200 200 -150 {}
N 200 -150 200 -110 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -80 0 1 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l3 lab=VSS}
T {W/L 8/2: weak
inversion at 1.1 uA} 310 -70 0 0 0.2 0.2 {}
N 240 -80 240 -150 {}
N 240 -150 200 -150 {}
N 200 -50 200 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 40 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 40 0 0 {name=l4 lab=en}
C {lab_pin.sym} 200 40 0 1 {name=l5 lab=VSS}
T {W/L 2/1: series switch} 210 90 0 0 0.2 0.2 {}
N 200 70 200 260 {}

N 240 -330 380 -330 {}
N 380 -330 560 -330 {}
N 380 -330 380 -170 {}
N 380 -170 600 -170 {}
N 240 -230 300 -230 {}
N 300 -230 560 -230 {}
C {lab_pin.sym} 300 -230 0 1 {name=l6 lab=casp}
N 240 -80 300 -80 {}
N 300 -80 300 40 {}
N 300 40 560 40 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 580 -330 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l7 lab=VDDA}
T {W/L 2/10: 1.1 uA diode} 640 -300 0 0 0.2 0.2 {}
N 600 -400 600 -360 {}
N 600 -300 600 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -230 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l8 lab=VDDA}
T {W/L 4/2: cascode} 700 -240 0 0 0.2 0.2 {}
N 600 -200 600 -170 {}
N 600 -170 600 -110 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -80 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l9 lab=en}
C {lab_pin.sym} 600 -80 0 1 {name=l10 lab=VSS}
T {W/L 2/1: series switch,
keeps VDDA off M2} 640 -100 0 0 0.2 0.2 {}
N 600 -50 600 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 40 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 40 0 1 {name=l11 lab=VSS}
T {W/L 32/2 ng 4: K = 4} 640 30 0 0 0.2 0.2 {}
N 600 70 600 120 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R1 w=1e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {49 kohm: sets 1.1 uA} 640 190 0 0 0.2 0.2 {}
N 600 180 600 260 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -330 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l12 lab=en}
C {lab_pin.sym} 800 -330 0 1 {name=l13 lab=VDDA}
T {W/L 1/1: clamp} 840 -300 0 0 0.2 0.2 {}
N 800 -400 800 -360 {}
N 800 -300 800 -170 {}
N 600 -170 800 -170 {}
N 800 -170 840 -170 {}

T {Core cascode gate} 940 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -330 0 0 {name=M9 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l14 lab=VDDA}
T {W/L 20/2: weak inversion,
sets leg VSD} 1050 -300 0 0 0.2 0.2 {}
N 1000 -400 1000 -360 {}
N 960 -330 960 -280 {}
N 960 -280 1000 -280 {}
N 1000 -300 1000 -280 {}
N 1000 -280 1000 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -230 0 0 {name=M10 l=2u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l15 lab=VDDA}
T {W/L 3.5/2: core
cascode density} 1060 -200 0 0 0.2 0.2 {}
N 960 -230 960 -170 {}
N 960 -170 1000 -170 {}
N 1000 -200 1000 -170 {}
N 1000 -170 1000 -110 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -80 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -80 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1000 -80 0 1 {name=l17 lab=VSS}
T {W/L 2/1: series switch} 1050 -100 0 0 0.2 0.2 {}
N 1000 -50 1000 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 40 0 0 {name=M12 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 40 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 1000 40 0 1 {name=l19 lab=VSS}
T {W/L 8/2: copy of M1} 1050 30 0 0 0.2 0.2 {}
N 1000 70 1000 260 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -330 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -330 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1200 -330 0 1 {name=l21 lab=VDDA}
T {W/L 1/1: clamp} 1240 -300 0 0 0.2 0.2 {}
N 1200 -400 1200 -360 {}
N 1200 -300 1200 -170 {}
N 1000 -170 1200 -170 {}
N 1200 -170 1240 -170 {}

T {npn copy cascode gate} 1460 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -330 0 0 {name=M13 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 1520 -330 0 1 {name=l23 lab=VDDA}
T {W/L 2/10: copy of M4} 1610 -340 0 0 0.2 0.2 {}
N 1520 -400 1520 -360 {}
N 1520 -300 1520 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -230 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 0 {name=l24 lab=en_b}
C {lab_pin.sym} 1520 -230 0 1 {name=l25 lab=VDDA}
T {W/L 2/1: series switch} 1610 -240 0 0 0.2 0.2 {}
N 1520 -200 1520 -150 {}
N 1520 -150 1520 -110 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -80 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l26 lab=VSS}
T {W/L 2/2: core
cascode density} 1610 -90 0 0 0.2 0.2 {}
N 1480 -80 1480 -150 {}
N 1480 -150 1520 -150 {}
N 1520 -50 1520 -20 {}
N 1520 -20 1520 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 40 0 1 {name=l27 lab=VSS}
T {W/L 2/4: collector
level near 0.8 V} 1610 20 0 0 0.2 0.2 {}
N 1480 40 1480 -20 {}
N 1480 -20 1520 -20 {}
N 1520 70 1520 260 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -80 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 1740 -80 0 1 {name=l29 lab=VSS}
T {W/L 1/1: clamp} 1780 -100 0 0 0.2 0.2 {}
N 1520 -150 1740 -150 {}
N 1740 -150 1740 -110 {}
N 1740 -150 1780 -150 {}
N 1740 -50 1740 260 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 20 -80 0 1 {name=l31 lab=VSS}
T {W/L 1/1: clamp} -80 -30 0 0 0.2 0.2 {}
N -60 -150 20 -150 {}
N 20 -150 200 -150 {}
N 20 -150 20 -110 {}
N 20 -50 20 260 {}

T {Wire load} 1900 -20 0 0 0.3 0.3 {}
C {capa.sym} 1900 160 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 1900 130 0 0 {name=l32 lab=bp}
T {route to
gcr_opamp} 1910 200 0 0 0.2 0.2 {}
N 1900 190 1900 260 {}
C {capa.sym} 2000 160 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2000 130 0 0 {name=l33 lab=casp}
T {route to the
core cascodes} 2010 100 0 0 0.2 0.2 {}
N 2000 190 2000 260 {}
C {capa.sym} 2100 160 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l34 lab=casn}
T {route to the
npn copy} 2110 200 0 0 0.2 0.2 {}
N 2100 190 2100 260 {}
C {capa.sym} 2200 160 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 2200 130 0 0 {name=l35 lab=bn}
T {route from
gcr_startup} 2210 100 0 0 0.2 0.2 {}
N 2200 190 2200 260 {}
