v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDDA dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en_b dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=iptat dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=na dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=bn dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=gate dir=inout}
L 7 -80 -80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 60 -80 80 -80 {}
L 7 60 -60 80 -60 {}
L 7 60 -40 80 -40 {}
T {@symname} -40 50 0 0 0.3 0.3 {}
T {@name} -40 70 0 0 0.2 0.2 {}
T {VDDA} -55 -85 0 0 0.15 0.15 {}
T {VSS} -55 -65 0 0 0.15 0.15 {}
T {en} -55 -45 0 0 0.15 0.15 {}
T {en_b} -55 -25 0 0 0.15 0.15 {}
T {iptat} -55 -5 0 0 0.15 0.15 {}
T {na} 30 -85 0 0 0.15 0.15 {}
T {bn} 30 -65 0 0 0.15 0.15 {}
T {gate} 25 -45 0 0 0.15 0.15 {}
