v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kuijk core, current-mode output} -780 -800 0 0 0.5 0.5 {}
C {iopin.sym} -760 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -760 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -540 0 0 {name=p3 lab=en}
C {iopin.sym} -760 -480 0 0 {name=p5 lab=gate}
C {ipin.sym} -760 -450 0 0 {name=p6 lab=casp}
C {ipin.sym} -760 -420 0 0 {name=p7 lab=casn}
C {opin.sym} -760 -390 0 0 {name=p8 lab=na}
C {opin.sym} -760 -360 0 0 {name=p9 lab=nb}
C {opin.sym} -760 -330 0 0 {name=p10 lab=ia}
C {opin.sym} -760 -300 0 0 {name=p11 lab=ia2}
C {iopin.sym} -760 -270 0 0 {name=p12 lab=iptat}
C {iopin.sym} -760 -240 0 0 {name=p13 lab=vtop}
C {iopin.sym} -760 -210 0 0 {name=p14 lab=r3top}

T {Power-down} -240 -760 0 0 0.3 0.3 {}
T {Leg master} -20 -760 0 0 0.3 0.3 {}
T {Leg A} 380 -760 0 0 0.3 0.3 {}
T {Leg B} 780 -760 0 0 0.3 0.3 {}
T {Output leg} 1180 -760 0 0 0.3 0.3 {}
T {Ia leg} 1580 -760 0 0 0.3 0.3 {}
T {2 Ia leg} 1980 -760 0 0 0.3 0.3 {}

N -240 -680 -180 -680 {lab=VDDA}
N -180 -680 20 -680 {lab=VDDA}
N 20 -680 420 -680 {lab=VDDA}
N 420 -680 820 -680 {lab=VDDA}
N 820 -680 1220 -680 {lab=VDDA}
N 1220 -680 1620 -680 {lab=VDDA}
N 1620 -680 2020 -680 {lab=VDDA}
N 2020 -680 2460 -680 {lab=VDDA}
N 2460 -680 2520 -680 {lab=VDDA}
N 2520 -680 2560 -680 {lab=VDDA}
C {lab_pin.sym} -240 -680 0 0 {name=l1 lab=VDDA}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -600 0 0 {name=MPG l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -680 -180 -650 {lab=VDDA}
N -180 -650 -180 -630 {lab=VDDA}
N -180 -600 -120 -600 {lab=VDDA}
N -120 -600 -120 -650 {lab=VDDA}
N -120 -650 -180 -650 {lab=VDDA}
N -180 -570 -180 -540 {lab=gate}
N -180 -540 -80 -540 {lab=gate}
C {lab_pin.sym} -220 -600 0 0 {name=l2 lab=en}
T {1/0.5: lifts the leg gates
in power-down} -380 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MM l=18u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -680 20 -650 {lab=VDDA}
N 20 -650 20 -630 {lab=VDDA}
N 20 -600 80 -600 {lab=VDDA}
N 80 -600 80 -650 {lab=VDDA}
N 80 -650 20 -650 {lab=VDDA}
N -20 -600 -20 -540 {lab=gate}
N 20 -570 20 -510 {}
T {4 x 9/18: same as a leg, so a kick
below I0 cannot take over the loop} 100 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MMC l=2u w=18u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -480 80 -480 {lab=VDDA}
C {lab_pin.sym} 80 -480 0 1 {name=l3 lab=VDDA}
N -20 -480 -20 -430 {lab=casp}
T {4 x 4.5/2: cascode, keeps VDS
equal to the legs} 140 -510 0 0 0.2 0.2 {}
N 20 -450 20 -400 {lab=gate}
N 20 -400 -80 -400 {lab=gate}
N -80 -400 -80 -540 {lab=gate}
N -80 -400 -120 -400 {lab=gate}
N -120 -400 -160 -400 {lab=gate}
C {lab_pin.sym} -160 -400 0 0 {name=l4 lab=gate}

N -80 -540 -20 -540 {lab=gate}
N -20 -540 380 -540 {lab=gate}
N 380 -540 780 -540 {lab=gate}
N 780 -540 1180 -540 {lab=gate}
N 1180 -540 1580 -540 {lab=gate}
N 1580 -540 1980 -540 {lab=gate}

N -20 -430 380 -430 {lab=casp}
N 380 -430 780 -430 {lab=casp}
N 780 -430 1180 -430 {lab=casp}
N 1180 -430 1580 -430 {lab=casp}
N 1580 -430 1980 -430 {lab=casp}
N 1980 -430 2100 -430 {lab=casp}
C {lab_pin.sym} 2100 -430 0 1 {name=l6 lab=casp}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MA l=18u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -680 420 -650 {lab=VDDA}
N 420 -650 420 -630 {lab=VDDA}
N 420 -600 480 -600 {lab=VDDA}
N 480 -600 480 -650 {lab=VDDA}
N 480 -650 420 -650 {lab=VDDA}
N 380 -600 380 -540 {lab=gate}
N 420 -570 420 -510 {}
T {4 x 9/18: 650 um2 for
0.11% copy sigma} 500 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MAC l=2u w=18u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -480 480 -480 {lab=VDDA}
C {lab_pin.sym} 480 -480 0 1 {name=l7 lab=VDDA}
N 380 -480 380 -430 {lab=casp}
T {4 x 4.5/2: cascode for
supply rejection} 540 -510 0 0 0.2 0.2 {}
N 420 -450 420 -360 {lab=na}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MB l=18u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -680 820 -650 {lab=VDDA}
N 820 -650 820 -630 {lab=VDDA}
N 820 -600 880 -600 {lab=VDDA}
N 880 -600 880 -650 {lab=VDDA}
N 880 -650 820 -650 {lab=VDDA}
N 780 -600 780 -540 {lab=gate}
N 820 -570 820 -510 {}
T {4 x 9/18: matched to leg A} 900 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MBC l=2u w=18u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -480 880 -480 {lab=VDDA}
C {lab_pin.sym} 880 -480 0 1 {name=l8 lab=VDDA}
N 780 -480 780 -430 {lab=casp}
T {4 x 4.5/2: cascode} 940 -510 0 0 0.2 0.2 {}
N 820 -450 820 -360 {lab=nb}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MO l=18u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -680 1220 -650 {lab=VDDA}
N 1220 -650 1220 -630 {lab=VDDA}
N 1220 -600 1280 -600 {lab=VDDA}
N 1280 -600 1280 -650 {lab=VDDA}
N 1280 -650 1220 -650 {lab=VDDA}
N 1180 -600 1180 -540 {lab=gate}
N 1220 -570 1220 -510 {}
T {4 x 9/18: copy of I0
into the output branch} 1300 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=MOC l=2u w=18u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -480 1280 -480 {lab=VDDA}
C {lab_pin.sym} 1280 -480 0 1 {name=l9 lab=VDDA}
N 1180 -480 1180 -430 {lab=casp}
T {4 x 4.5/2: output impedance
for PSRR} 1340 -510 0 0 0.2 0.2 {}
N 1220 -450 1220 -360 {lab=vtop}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MIA l=18u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -680 1620 -650 {lab=VDDA}
N 1620 -650 1620 -630 {lab=VDDA}
N 1620 -600 1680 -600 {lab=VDDA}
N 1680 -600 1680 -650 {lab=VDDA}
N 1680 -650 1620 -650 {lab=VDDA}
N 1580 -600 1580 -540 {lab=gate}
N 1620 -570 1620 -510 {}
T {1 x 9/18: Ia = I0/4, flat} 1700 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -480 0 0 {name=MIAC l=2u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -480 1680 -480 {lab=VDDA}
C {lab_pin.sym} 1680 -480 0 1 {name=l10 lab=VDDA}
N 1580 -480 1580 -430 {lab=casp}
T {1 x 4.5/2: cascode} 1740 -510 0 0 0.2 0.2 {}
N 1620 -450 1620 -400 {lab=ia}
C {lab_pin.sym} 1620 -400 0 1 {name=l11 lab=ia}

C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MI2 l=18u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -680 2020 -650 {lab=VDDA}
N 2020 -650 2020 -630 {lab=VDDA}
N 2020 -600 2080 -600 {lab=VDDA}
N 2080 -600 2080 -650 {lab=VDDA}
N 2080 -650 2020 -650 {lab=VDDA}
N 1980 -600 1980 -540 {lab=gate}
N 2020 -570 2020 -510 {}
T {2 x 9/18: 2 Ia for
the subtraction} 2100 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -480 0 0 {name=MI2C l=2u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -480 2080 -480 {lab=VDDA}
C {lab_pin.sym} 2080 -480 0 1 {name=l12 lab=VDDA}
N 1980 -480 1980 -430 {lab=casp}
T {2 x 4.5/2: cascode} 2140 -510 0 0 0.2 0.2 {}
N 2020 -450 2020 -400 {lab=ia2}
C {lab_pin.sym} 2020 -400 0 1 {name=l13 lab=ia2}

T {Kuijk pair} 160 -320 0 0 0.3 0.3 {}
N 420 -360 320 -360 {lab=na}
N 320 -360 260 -360 {lab=na}
C {lab_pin.sym} 260 -360 0 0 {name=l14 lab=na}
N 420 -360 420 -310 {lab=na}
N 420 -310 420 -290 {lab=na}
N 380 -260 380 -310 {lab=na}
N 380 -310 420 -310 {lab=na}
C {sg13g2_pr/npn13G2.sym} 400 -260 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
N 420 -260 450 -260 {lab=VSS}
C {lab_pin.sym} 450 -260 0 1 {name=l16 lab=VSS}
N 420 -230 420 460 {lab=VSS}
T {16 separate units:
one area draw each} 200 -240 0 0 0.2 0.2 {}

N 420 -360 540 -360 {lab=na}
N 540 -360 540 -190 {lab=na}
C {sg13g2_pr/rppd.sym} 540 -160 0 0 {name=R1A[114] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -130 0 0 {name=l17 lab=r1a[113]}
C {sg13g2_pr/rppd.sym} 540 -60 0 0 {name=R1A[113:1] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -90 0 0 {name=l18 lab=r1a[113:1]}
C {lab_pin.sym} 540 -30 0 0 {name=l19 lab=r1a[112:0]}
C {sg13g2_pr/rppd.sym} 540 40 0 0 {name=R1A[0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 10 0 0 {name=l20 lab=r1a[0]}
N 540 70 540 100 {}
C {sg13g2_pr/rppd.sym} 540 130 0 0 {name=R1AH[1:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 540 160 540 200 {lab=r1aq}
C {lab_wire.sym} 540 180 3 0 {name=l53 lab=r1aq}
C {sg13g2_pr/rppd.sym} 540 230 0 0 {name=R1AQ[3:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 540 260 540 460 {lab=VSS}
T {115 units in series, then 2 in parallel
(a half unit) and 4 in parallel (a quarter):
VBE/R1 sets the CTAT share, and the
quarter-unit grid sets the first-order slope} 560 320 0 0 0.2 0.2 {}

N 820 -360 820 -190 {lab=nb}
C {sg13g2_pr/rppd.sym} 820 -160 0 0 {name=R2[15] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -130 0 0 {name=l21 lab=r2n[14]}
C {sg13g2_pr/rppd.sym} 820 -60 0 0 {name=R2[14:1] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -90 0 0 {name=l22 lab=r2n[14:1]}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=r2n[13:0]}
C {sg13g2_pr/rppd.sym} 820 40 0 0 {name=R2[0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 10 0 0 {name=l24 lab=r2n[0]}
T {16 units:
IPTAT 2 uA at 27 C} 840 -240 0 0 0.2 0.2 {}
N 820 70 820 90 {}
N 820 90 820 110 {}
N 780 140 780 90 {}
N 780 90 820 90 {}
C {sg13g2_pr/npn13G2.sym} 800 140 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1}
N 820 140 850 140 {lab=VSS}
C {lab_pin.sym} 850 140 0 1 {name=l25 lab=VSS}
N 820 170 820 460 {lab=VSS}
T {128 units: 1:8 ratio,
ln 8 in delta VBE} 840 190 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 90 0 0 {name=l55 lab=q2}

N 820 -360 920 -360 {lab=nb}
N 920 -360 1000 -360 {lab=nb}
C {lab_pin.sym} 920 -360 0 1 {name=l26 lab=nb}
N 1000 -360 1000 -190 {lab=nb}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=R1B[114] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l28 lab=r1b[113]}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=R1B[113:1] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -90 0 0 {name=l29 lab=r1b[113:1]}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=r1b[112:0]}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=R1B[0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10 0 0 {name=l31 lab=r1b[0]}
N 1000 70 1000 100 {}
C {sg13g2_pr/rppd.sym} 1000 130 0 0 {name=R1BH[1:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 160 1000 200 {lab=r1bq}
C {lab_wire.sym} 1000 180 3 0 {name=l54 lab=r1bq}
C {sg13g2_pr/rppd.sym} 1000 230 0 0 {name=R1BQ[3:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 260 1000 460 {lab=VSS}
T {equal to R1A,
unit for unit} 1020 320 0 0 0.2 0.2 {}

C {lab_pin.sym} 1220 -190 0 0 {name=l43 lab=r3top}
C {sg13g2_pr/rppd.sym} 1220 -160 0 0 {name=R3[104] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -130 0 0 {name=l32 lab=r3n[103]}
C {sg13g2_pr/rppd.sym} 1220 -60 0 0 {name=R3[103:1] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -90 0 0 {name=l33 lab=r3n[103:1]}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 lab=r3n[102:0]}
C {sg13g2_pr/rppd.sym} 1220 40 0 0 {name=R3[0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 10 0 0 {name=l35 lab=r3n[0]}
T {105 units: with R4 and the 8 trim
steps below code 8, sets VREF
near 1.19 V} 1340 -80 0 0 0.2 0.2 {}
N 1220 70 1220 100 {lab=tap}
N 1220 100 1220 130 {lab=tap}
N 1220 100 1300 100 {lab=tap}
N 1300 100 1360 100 {lab=tap}
C {lab_pin.sym} 1360 100 0 1 {name=l36 lab=tap}
C {sg13g2_pr/rppd.sym} 1220 160 0 0 {name=R4[23] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 190 0 0 {name=l38 lab=r4n[22]}
C {sg13g2_pr/rppd.sym} 1220 260 0 0 {name=R4[22:1] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=r4n[22:1]}
C {lab_pin.sym} 1220 290 0 0 {name=l40 lab=r4n[21:0]}
C {sg13g2_pr/rppd.sym} 1220 360 0 0 {name=R4[0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=r4n[0]}
N 1220 390 1220 460 {lab=VSS}
T {24 units: R3+R4 is 129,
five short of the untrimmed
branch, for the trim string} 1340 330 0 0 0.2 0.2 {}

N 1220 -360 1380 -360 {lab=vtop}
N 1380 -360 1520 -360 {lab=vtop}
C {lab_pin.sym} 1520 -360 0 1 {name=l42 lab=vtop}
T {I0 and Isq enter here
and run down the trim
string to r3top} 1540 -330 0 0 0.2 0.2 {}

T {IPTAT copy} 1700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 0 0 0 {name=MNC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 -30 1800 -70 {lab=iptat}
C {lab_pin.sym} 1800 -70 0 1 {name=l45 lab=iptat}
C {lab_pin.sym} 1760 0 0 0 {name=l46 lab=casn}
N 1800 0 1830 0 {lab=VSS}
C {lab_pin.sym} 1830 0 0 1 {name=l47 lab=VSS}
T {4/2: cascode, holds VCE
near 1 V under BVCEO} 1860 -50 0 0 0.2 0.2 {}
N 1800 30 1800 70 {}
C {lab_wire.sym} 1800 50 3 0 {name=l56 lab=qc}
N 1800 70 1800 110 {}
C {sg13g2_pr/npn13G2.sym} 1780 140 0 0 {name=QC[15:0] model=npn13G2 spiceprefix=X Nx=1}
N 1760 140 1720 140 {lab=na}
C {lab_pin.sym} 1720 140 0 0 {name=l49 lab=na}
N 1800 140 1830 140 {lab=VSS}
C {lab_pin.sym} 1830 140 0 1 {name=l50 lab=VSS}
N 1800 170 1800 460 {lab=VSS}
T {16 units: copy of Q1,
carries IPTAT} 1840 200 0 0 0.2 0.2 {}

N 260 460 420 460 {lab=VSS}
N 420 460 540 460 {lab=VSS}
N 540 460 820 460 {lab=VSS}
N 820 460 1000 460 {lab=VSS}
N 1000 460 1220 460 {lab=VSS}
N 1220 460 1520 460 {lab=VSS}
N 1520 460 1800 460 {lab=VSS}
C {lab_pin.sym} 260 460 0 0 {name=l51 lab=VSS}
T {Every resistor is made of one rppd unit, 2 um by 13 um. Mirror fingers are 9/18, cascode fingers 4.5/2. The dummies stand for the dummy units of the layout.} 260 500 0 0 0.2 0.2 {}

T {Row dummies} 2440 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MDM[1:0] l=18u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -680 2520 -630 {lab=VDDA}
N 2560 -680 2560 -600 {lab=VDDA}
N 2560 -600 2560 -540 {lab=VDDA}
N 2560 -540 2560 -480 {lab=VDDA}
N 2560 -480 2560 -420 {lab=VDDA}
N 2520 -600 2560 -600 {lab=VDDA}
N 2520 -570 2520 -540 {lab=VDDA}
N 2520 -540 2560 -540 {lab=VDDA}
N 2480 -600 2460 -600 {lab=VDDA}
N 2460 -600 2460 -680 {lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -480 0 0 {name=MDC[1:0] l=2u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -540 2520 -510 {lab=VDDA}
N 2520 -480 2560 -480 {lab=VDDA}
N 2520 -450 2520 -420 {lab=VDDA}
N 2520 -420 2560 -420 {lab=VDDA}
N 2480 -480 2460 -480 {lab=VDDA}
N 2460 -480 2460 -600 {lab=VDDA}
T {one 9/18 and one 4.5/2 finger
at each end of the leg rows,
every pin on VDDA} 2640 -580 0 0 0.2 0.2 {}

T {Dummies} 2040 180 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=QD[55:0] model=npn13G2 spiceprefix=X Nx=1}
N 2080 300 2060 300 {lab=VSS}
N 2060 300 2060 460 {lab=VSS}
N 2120 330 2120 460 {lab=VSS}
N 2120 300 2150 300 {lab=VSS}
N 2120 270 2150 270 {lab=VSS}
N 2150 270 2150 300 {lab=VSS}
N 2150 300 2150 460 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2300 320 0 0 {name=RD[12:0] w=2e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 350 2300 460 {lab=VSS}
N 2300 290 2300 260 {lab=VSS}
N 2300 260 2360 260 {lab=VSS}
N 2360 260 2360 460 {lab=VSS}
N 1800 460 2060 460 {lab=VSS}
N 2060 460 2120 460 {lab=VSS}
N 2120 460 2150 460 {lab=VSS}
N 2150 460 2300 460 {lab=VSS}
N 2300 460 2360 460 {lab=VSS}
T {56 units: the dummy
ring of the npn array} 2000 480 0 0 0.2 0.2 {}
T {13 units: one at each
resistor row end, and five
where R3 gave up units
to the trim string} 2260 480 0 0 0.2 0.2 {}
