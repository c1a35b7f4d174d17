v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 180 -130 180 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDDA dir=inout}
L 4 -150 10 -130 10 {}
T {VDDA} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VDDD dir=inout}
L 4 -150 30 -130 30 {}
T {VDDD} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VSS dir=inout}
L 4 -150 50 -130 50 {}
T {VSS} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=en dir=in}
L 4 -150 90 -130 90 {}
T {en} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=en_b dir=in}
L 4 -150 110 -130 110 {}
T {en_b} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=in dir=in}
L 4 -150 150 -130 150 {}
T {in} -125 146 0 0 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=t dir=out}
L 4 130 90 150 90 {}
T {t} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=t_b dir=out}
L 4 130 110 150 110 {}
T {t_b} 125 106 0 1 0.2 0.2 {}
T {@symname} -60 160 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
