v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim bit level shifter} -200 -700 0 0 0.6 0.6 {}
T {Every NMOS body is at VSS, every PMOS body at VDDA except MI1 (VDDD)} -200 -630 0 0 0.25 0.25 {}
T {en is not used by this form. Both outputs are gated by en_b alone.} -200 -600 0 0 0.25 0.25 {}

C {iopin.sym} -200 -500 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -80 2 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 300 2 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=en_b}
C {ipin.sym} -200 100 0 0 {name=p6 lab=in}
C {opin.sym} 1460 -300 0 0 {name=p7 lab=t}
C {opin.sym} 1460 140 0 0 {name=p8 lab=t_b}

N -200 -500 1000 -500 {lab=VDDA}
N -200 300 1100 300 {lab=VSS}

T {VDDD input inverter} -60 -160 0 0 0.25 0.25 {}
N -200 100 60 100 {lab=in}
C {capa.sym} -140 160 0 0 {name=Cw1 value=5f m=1}
N -140 130 -140 100 {lab=in}
C {lab_pin.sym} -140 190 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {trim bit route
from the pin} -190 210 0 0 0.18 0.18 {}
N -200 -80 100 -80 {lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MI1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -30 100 -80 {lab=VDDD}
N 100 0 100 -30 {lab=VDDD}
N 60 0 60 180 {lab=in}
N 100 30 100 150 {lab=in_b}
T {2/0.5: lifts the MN2
gate from 1.08 V at ss} 130 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 180 0 0 {name=MI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 180 100 210 {lab=VSS}
N 100 210 100 300 {lab=VSS}
T {1/0.5: drives
the MN2 gate only} 130 220 0 0 0.18 0.18 {}
N 100 90 200 90 {lab=in_b}
C {lab_pin.sym} 200 90 0 1 {name=l2 sig_type=std_logic lab=in_b}

T {Latch} 520 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -400 0 0 {name=MP1 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -430 400 -500 {lab=VDDA}
N 400 -400 400 -430 {lab=VDDA}
N 400 -370 400 150 {lab=q_b}
T {0.45/5: weak, MN1 8.6x
stronger at ss, 3.6 V,
-20 C, 2x needed} 250 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 1 {name=MP2 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -430 700 -500 {lab=VDDA}
N 700 -400 700 -430 {lab=VDDA}
N 700 -370 700 150 {lab=q}
T {0.45/5: matched
to MP1} 760 -440 0 0 0.18 0.18 {}
N 360 -400 360 -300 {lab=q}
N 360 -300 700 -300 {lab=q}
N 740 -400 740 -250 {lab=q_b}
N 740 -250 400 -250 {lab=q_b}
N 400 -60 320 -60 {lab=q_b}
C {lab_pin.sym} 320 -60 0 0 {name=l3 sig_type=std_logic lab=q_b}
N 700 -60 780 -60 {lab=q}
C {lab_pin.sym} 780 -60 0 1 {name=l4 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 180 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 180 400 210 {lab=VSS}
N 400 210 400 300 {lab=VSS}
N 360 180 300 180 {lab=in}
C {lab_pin.sym} 300 180 0 0 {name=l5 sig_type=std_logic lab=in}
T {4/0.5: sets q_b low
from 1.08 V, 8.6x MP1} 420 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 180 0 1 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 180 700 210 {lab=VSS}
N 700 210 700 300 {lab=VSS}
N 740 180 800 180 {lab=in_b}
C {lab_pin.sym} 800 180 0 1 {name=l6 sig_type=std_logic lab=in_b}
T {4/0.5: sets q low
from 1.08 V} 560 220 0 0 0.18 0.18 {}

T {t = NOR(q_b, en_b)} 1040 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -440 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -470 1000 -500 {lab=VDDA}
N 1000 -440 1000 -470 {lab=VDDA}
N 960 -440 920 -440 {lab=en_b}
C {lab_pin.sym} 920 -440 0 0 {name=l7 sig_type=std_logic lab=en_b}
N 1000 -410 1000 -390 {lab=t_mid}
T {2/0.5 in series
with MP4: t rises in
about 2 ns into 80 fF} 1040 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -360 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -360 1060 -360 {lab=VDDA}
C {lab_pin.sym} 1060 -360 0 1 {name=l8 sig_type=std_logic lab=VDDA}
N 960 -360 960 -240 {lab=q_b}
N 900 -300 960 -300 {lab=q_b}
C {lab_pin.sym} 900 -300 0 0 {name=l9 sig_type=std_logic lab=q_b}
N 1000 -330 1000 -270 {lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -240 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 -240 1000 -210 {lab=VSS}
N 1000 -210 1000 -180 {lab=VSS}
C {lab_pin.sym} 1000 -180 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {1/0.5: fall as fast
as the PMOS pair rises} 830 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -240 0 1 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 -240 1100 -210 {lab=VSS}
N 1100 -210 1100 -180 {lab=VSS}
C {lab_pin.sym} 1100 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1100 -300 1100 -270 {lab=t}
N 1140 -240 1180 -240 {lab=en_b}
C {lab_pin.sym} 1180 -240 0 1 {name=l12 sig_type=std_logic lab=en_b}
T {1/0.5: holds t low
in power-down} 1150 -200 0 0 0.18 0.18 {}
N 1000 -300 1460 -300 {lab=t}
C {capa.sym} 1300 -240 0 0 {name=Cw2 value=5f m=1}
N 1300 -270 1300 -300 {lab=t}
C {lab_pin.sym} 1300 -210 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {output route in the
cell; the route to
gcr_trim is in the load} 1320 -280 0 0 0.18 0.18 {}

T {t_b = NOR(q, en_b)} 1040 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -30 1000 -60 {lab=VDDA}
C {lab_pin.sym} 1000 -60 0 0 {name=l14 sig_type=std_logic lab=VDDA}
N 1000 0 1000 -30 {lab=VDDA}
N 960 0 920 0 {lab=en_b}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=en_b}
N 1000 30 1000 50 {lab=t_b_mid}
T {2/0.5 in series
with MP6, as MP3} 1040 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 80 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 80 1060 80 {lab=VDDA}
C {lab_pin.sym} 1060 80 0 1 {name=l16 sig_type=std_logic lab=VDDA}
N 960 80 960 200 {lab=q}
N 900 140 960 140 {lab=q}
C {lab_pin.sym} 900 140 0 0 {name=l17 sig_type=std_logic lab=q}
N 1000 110 1000 170 {lab=t_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=MN5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 200 1000 230 {lab=VSS}
N 1000 230 1000 300 {lab=VSS}
T {1/0.5, as MN3} 880 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 1 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 200 1100 230 {lab=VSS}
N 1100 230 1100 300 {lab=VSS}
N 1100 140 1100 170 {lab=t_b}
N 1140 200 1180 200 {lab=en_b}
C {lab_pin.sym} 1180 200 0 1 {name=l18 sig_type=std_logic lab=en_b}
T {1/0.5: holds t_b low
in power-down} 1150 240 0 0 0.18 0.18 {}
N 1000 140 1460 140 {lab=t_b}
C {capa.sym} 1300 200 0 0 {name=Cw3 value=5f m=1}
N 1300 170 1300 140 {lab=t_b}
C {lab_pin.sym} 1300 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {output route
in the cell} 1320 160 0 0 0.18 0.18 {}

T {q_b} 410 -120 0 0 0.2 0.2 {layer=4}
T {q} 710 -120 0 0 0.2 0.2 {layer=4}
T {in_b} 110 60 0 0 0.2 0.2 {layer=4}
