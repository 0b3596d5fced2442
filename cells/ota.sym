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
P 4 5 0 -10 160 -10 160 220 0 220 0 -10 {}
L 4 -20 10 0 10 {}
B 5 -22.5 7.5 -17.5 12.5 {name=inp dir=in}
T {inp} 5 4 0 0 0.15 0.15 {}
L 4 -20 30 0 30 {}
B 5 -22.5 27.5 -17.5 32.5 {name=inn dir=in}
T {inn} 5 24 0 0 0.15 0.15 {}
L 4 160 10 180 10 {}
B 5 177.5 7.5 182.5 12.5 {name=outp dir=out}
T {outp} 155 4 0 1 0.15 0.15 {}
L 4 160 30 180 30 {}
B 5 177.5 27.5 182.5 32.5 {name=outn dir=out}
T {outn} 155 24 0 1 0.15 0.15 {}
L 4 -20 50 0 50 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vcmfb dir=in}
T {vcmfb} 5 44 0 0 0.15 0.15 {}
L 4 -20 70 0 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vbn dir=in}
T {vbn} 5 64 0 0 0.15 0.15 {}
L 4 -20 90 0 90 {}
B 5 -22.5 87.5 -17.5 92.5 {name=vbn2 dir=in}
T {vbn2} 5 84 0 0 0.15 0.15 {}
L 4 -20 110 0 110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=vbnc dir=in}
T {vbnc} 5 104 0 0 0.15 0.15 {}
L 4 -20 130 0 130 {}
B 5 -22.5 127.5 -17.5 132.5 {name=vbpc dir=in}
T {vbpc} 5 124 0 0 0.15 0.15 {}
L 4 -20 150 0 150 {}
B 5 -22.5 147.5 -17.5 152.5 {name=en dir=in}
T {en} 5 144 0 0 0.15 0.15 {}
L 4 160 50 180 50 {}
B 5 177.5 47.5 182.5 52.5 {name=vdd dir=inout}
T {vdd} 155 44 0 1 0.15 0.15 {}
L 4 160 70 180 70 {}
B 5 177.5 67.5 182.5 72.5 {name=vss dir=inout}
T {vss} 155 64 0 1 0.15 0.15 {}
L 4 -20 170 0 170 {}
B 5 -22.5 167.5 -17.5 172.5 {name=p1 dir=in}
T {p1} 5 164 0 0 0.15 0.15 {}
L 4 -20 190 0 190 {}
B 5 -22.5 187.5 -17.5 192.5 {name=p1b dir=in}
T {p1b} 5 184 0 0 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 225 0 0 0.2 0.2 {}
