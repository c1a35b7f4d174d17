v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 200 -130 200 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDDA dir=inout}
L 4 -150 10 -130 10 {}
T {VDDA} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=en dir=in}
L 4 -150 50 -130 50 {}
T {en} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=en_b dir=in}
L 4 -150 70 -130 70 {}
T {en_b} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=inp dir=in}
L 4 -150 90 -130 90 {}
T {inp} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=inn dir=in}
L 4 -150 110 -130 110 {}
T {inn} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=bp dir=in}
L 4 -150 130 -130 130 {}
T {bp} -125 126 0 0 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=gate dir=out}
L 4 130 150 150 150 {}
T {gate} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=stage1 dir=out}
L 4 130 170 150 170 {}
T {stage1} 125 166 0 1 0.2 0.2 {}
T {@symname} -60 180 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
