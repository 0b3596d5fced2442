v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -10 160 -10 160 180 0 180 0 -10 {}
L 4 -20 10 0 10 {}
B 5 -22.5 7.5 -17.5 12.5 {name=ibias dir=in}
T {ibias} 5 4 0 0 0.15 0.15 {}
L 4 -20 30 0 30 {}
B 5 -22.5 27.5 -17.5 32.5 {name=bias_en dir=in}
T {bias_en} 5 24 0 0 0.15 0.15 {}
L 4 160 10 180 10 {}
B 5 177.5 7.5 182.5 12.5 {name=vbn dir=out}
T {vbn} 155 4 0 1 0.15 0.15 {}
L 4 160 30 180 30 {}
B 5 177.5 27.5 182.5 32.5 {name=vbn2 dir=out}
T {vbn2} 155 24 0 1 0.15 0.15 {}
L 4 160 50 180 50 {}
B 5 177.5 47.5 182.5 52.5 {name=vbnc dir=out}
T {vbnc} 155 44 0 1 0.15 0.15 {}
L 4 160 70 180 70 {}
B 5 177.5 67.5 182.5 72.5 {name=vbpc dir=out}
T {vbpc} 155 64 0 1 0.15 0.15 {}
L 4 160 90 180 90 {}
B 5 177.5 87.5 182.5 92.5 {name=vbcm dir=out}
T {vbcm} 155 84 0 1 0.15 0.15 {}
L 4 160 110 180 110 {}
B 5 177.5 107.5 182.5 112.5 {name=vcmi dir=out}
T {vcmi} 155 104 0 1 0.15 0.15 {}
L 4 160 130 180 130 {}
B 5 177.5 127.5 182.5 132.5 {name=vdd dir=inout}
T {vdd} 155 124 0 1 0.15 0.15 {}
L 4 160 150 180 150 {}
B 5 177.5 147.5 182.5 152.5 {name=vss dir=inout}
T {vss} 155 144 0 1 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 185 0 0 0.2 0.2 {}
