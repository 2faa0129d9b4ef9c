v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 330 60 330 {}
L 4 -60 -10 -60 330 {}
L 4 60 -10 60 330 {}
T {@symname} -40 340 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=iref dir=inout}
T {iref} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code4 dir=inout}
T {code4} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code3 dir=inout}
T {code3} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=code2 dir=inout}
T {code2} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=code1 dir=inout}
T {code1} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=code0 dir=inout}
T {code0} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vbq dir=inout}
T {vbq} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vbp dir=inout}
T {vbp} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vbpc dir=inout}
T {vbpc} -55 164 0 0 0.2 0.2 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vbnc dir=inout}
T {vbnc} -55 184 0 0 0.2 0.2 {}
L 7 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=vbnf dir=inout}
T {vbnf} -55 204 0 0 0.2 0.2 {}
L 7 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=vbpf dir=inout}
T {vbpf} -55 224 0 0 0.2 0.2 {}
L 7 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=vbncf dir=inout}
T {vbncf} -55 244 0 0 0.2 0.2 {}
L 7 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=vbpcf dir=inout}
T {vbpcf} -55 264 0 0 0.2 0.2 {}
L 7 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=vdd dir=inout}
T {vdd} -55 284 0 0 0.2 0.2 {}
L 7 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=vss dir=inout}
T {vss} -55 304 0 0 0.2 0.2 {}
L 7 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=vcm dir=inout}
T {vcm} -55 324 0 0 0.2 0.2 {}
L 7 -80 350 -60 350 {}
B 5 -82.5 347.5 -77.5 352.5 {name=vcmi dir=inout}
T {vcmi} -55 344 0 0 0.2 0.2 {}
