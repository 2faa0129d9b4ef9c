v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=p dir=inout}
L 4 -100 10 -80 10 {}
T {p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=n dir=inout}
L 4 -100 30 -80 30 {}
T {n} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=z dir=inout}
L 4 -100 50 -80 50 {}
T {z} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vcm dir=inout}
L 4 -100 70 -80 70 {}
T {vcm} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbpf dir=inout}
L 4 -100 90 -80 90 {}
T {vbpf} -75 84 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbpcf dir=inout}
L 4 80 10 100 10 {}
T {vbpcf} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbnf dir=inout}
L 4 80 30 100 30 {}
T {vbnf} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vbncf dir=inout}
L 4 80 50 100 50 {}
T {vbncf} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vdd dir=inout}
L 4 80 70 100 70 {}
T {vdd} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vss dir=inout}
L 4 80 90 100 90 {}
T {vss} 75 84 0 1 0.2 0.2 {}
T {@symname} -40 90 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
