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
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDDA dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=en dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=gate dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=casp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=casn dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=na dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=nb dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=ia dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=ia2 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=iptat dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vtop dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=r3top dir=inout}
L 7 -80 -140 -60 -140 {}
L 7 -80 -120 -60 -120 {}
L 7 -80 -100 -60 -100 {}
L 7 -80 -80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 60 -140 80 -140 {}
L 7 60 -120 80 -120 {}
L 7 60 -100 80 -100 {}
L 7 60 -80 80 -80 {}
L 7 60 -60 80 -60 {}
L 7 60 -40 80 -40 {}
L 7 60 -20 80 -20 {}
T {@symname} -40 100 0 0 0.3 0.3 {}
T {@name} -40 120 0 0 0.2 0.2 {}
T {VDDA} -55 -145 0 0 0.15 0.15 {}
T {VSS} -55 -125 0 0 0.15 0.15 {}
T {en} -55 -105 0 0 0.15 0.15 {}
T {gate} -55 -85 0 0 0.15 0.15 {}
T {casp} -55 -65 0 0 0.15 0.15 {}
T {casn} -55 -45 0 0 0.15 0.15 {}
T {na} 30 -145 0 0 0.15 0.15 {}
T {nb} 30 -125 0 0 0.15 0.15 {}
T {ia} 30 -105 0 0 0.15 0.15 {}
T {ia2} 30 -85 0 0 0.15 0.15 {}
T {iptat} 20 -65 0 0 0.15 0.15 {}
T {vtop} 25 -45 0 0 0.15 0.15 {}
T {r3top} 20 -25 0 0 0.15 0.15 {}
