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
P 4 5 0 -10 160 -10 160 380 0 380 0 -10 {}
L 4 -20 10 0 10 {}
B 5 -22.5 7.5 -17.5 12.5 {name=p1in dir=in}
T {p1in} 5 4 0 0 0.15 0.15 {}
L 4 -20 30 0 30 {}
B 5 -22.5 27.5 -17.5 32.5 {name=p1ein dir=in}
T {p1ein} 5 24 0 0 0.15 0.15 {}
L 4 -20 50 0 50 {}
B 5 -22.5 47.5 -17.5 52.5 {name=p2in dir=in}
T {p2in} 5 44 0 0 0.15 0.15 {}
L 4 -20 70 0 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=p2ein dir=in}
T {p2ein} 5 64 0 0 0.15 0.15 {}
L 4 -20 90 0 90 {}
B 5 -22.5 87.5 -17.5 92.5 {name=bias_en dir=in}
T {bias_en} 5 84 0 0 0.15 0.15 {}
L 4 -20 110 0 110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=qhi dir=in}
T {qhi} 5 104 0 0 0.15 0.15 {}
L 4 -20 130 0 130 {}
B 5 -22.5 127.5 -17.5 132.5 {name=qlo dir=in}
T {qlo} 5 124 0 0 0.15 0.15 {}
L 4 160 10 180 10 {}
B 5 177.5 7.5 182.5 12.5 {name=p1 dir=out}
T {p1} 155 4 0 1 0.15 0.15 {}
L 4 160 30 180 30 {}
B 5 177.5 27.5 182.5 32.5 {name=p1b dir=out}
T {p1b} 155 24 0 1 0.15 0.15 {}
L 4 160 50 180 50 {}
B 5 177.5 47.5 182.5 52.5 {name=p1e dir=out}
T {p1e} 155 44 0 1 0.15 0.15 {}
L 4 160 70 180 70 {}
B 5 177.5 67.5 182.5 72.5 {name=p1eb dir=out}
T {p1eb} 155 64 0 1 0.15 0.15 {}
L 4 160 90 180 90 {}
B 5 177.5 87.5 182.5 92.5 {name=p2 dir=out}
T {p2} 155 84 0 1 0.15 0.15 {}
L 4 160 110 180 110 {}
B 5 177.5 107.5 182.5 112.5 {name=p2b dir=out}
T {p2b} 155 104 0 1 0.15 0.15 {}
L 4 160 130 180 130 {}
B 5 177.5 127.5 182.5 132.5 {name=p2e dir=out}
T {p2e} 155 124 0 1 0.15 0.15 {}
L 4 160 150 180 150 {}
B 5 177.5 147.5 182.5 152.5 {name=p2eb dir=out}
T {p2eb} 155 144 0 1 0.15 0.15 {}
L 4 160 170 180 170 {}
B 5 177.5 167.5 182.5 172.5 {name=selp dir=out}
T {selp} 155 164 0 1 0.15 0.15 {}
L 4 160 190 180 190 {}
B 5 177.5 187.5 182.5 192.5 {name=selpb dir=out}
T {selpb} 155 184 0 1 0.15 0.15 {}
L 4 160 210 180 210 {}
B 5 177.5 207.5 182.5 212.5 {name=sel0 dir=out}
T {sel0} 155 204 0 1 0.15 0.15 {}
L 4 160 230 180 230 {}
B 5 177.5 227.5 182.5 232.5 {name=sel0b dir=out}
T {sel0b} 155 224 0 1 0.15 0.15 {}
L 4 160 250 180 250 {}
B 5 177.5 247.5 182.5 252.5 {name=seln dir=out}
T {seln} 155 244 0 1 0.15 0.15 {}
L 4 160 270 180 270 {}
B 5 177.5 267.5 182.5 272.5 {name=selnb dir=out}
T {selnb} 155 264 0 1 0.15 0.15 {}
L 4 160 290 180 290 {}
B 5 177.5 287.5 182.5 292.5 {name=dhi dir=out}
T {dhi} 155 284 0 1 0.15 0.15 {}
L 4 160 310 180 310 {}
B 5 177.5 307.5 182.5 312.5 {name=dlo dir=out}
T {dlo} 155 304 0 1 0.15 0.15 {}
L 4 160 330 180 330 {}
B 5 177.5 327.5 182.5 332.5 {name=vdd dir=inout}
T {vdd} 155 324 0 1 0.15 0.15 {}
L 4 160 350 180 350 {}
B 5 177.5 347.5 182.5 352.5 {name=vss dir=inout}
T {vss} 155 344 0 1 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 385 0 0 0.2 0.2 {}
