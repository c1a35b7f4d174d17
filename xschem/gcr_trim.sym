v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -150 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VSS dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=en_b dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vtop dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=r3top dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t3 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t3_b dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=t2_b dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=t1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=t1_b dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=t0 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=t0_b dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=VREF dir=out}
L 7 -80 -140 -60 -140 {}
L 7 -80 -120 -60 -120 {}
L 7 -80 -100 -60 -100 {}
L 7 -80 -80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 -80 60 -60 60 {}
L 7 -80 80 -60 80 {}
L 7 60 -140 80 -140 {}
T {@symname} -40 95 0 0 0.3 0.3 {}
T {@name} -40 115 0 0 0.2 0.2 {}
T {VSS} -55 -145 0 0 0.15 0.15 {}
T {en_b} -55 -125 0 0 0.15 0.15 {}
T {vtop} -55 -105 0 0 0.15 0.15 {}
T {r3top} -55 -85 0 0 0.15 0.15 {}
T {t3} -55 -65 0 0 0.15 0.15 {}
T {t3_b} -55 -45 0 0 0.15 0.15 {}
T {t2} -55 -25 0 0 0.15 0.15 {}
T {t2_b} -55 -5 0 0 0.15 0.15 {}
T {t1} -55 15 0 0 0.15 0.15 {}
T {t1_b} -55 35 0 0 0.15 0.15 {}
T {t0} -55 55 0 0 0.15 0.15 {}
T {t0_b} -55 75 0 0 0.15 0.15 {}
T {VREF} 25 -145 0 0 0.15 0.15 {}
