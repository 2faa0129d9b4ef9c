v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xmirror: PMOS sources + cascoded NMOS unity-gain negative mirror; out of x: Ix = I(da) - I(x path)} 0 -400 0 0 0.4 0.4 {}
T {The quad (cross-summed) sinks IB + s from da and IB - s from x (s odd in Vz - Vzq); MP1 feeds Ip into da, the diode takes Ip - IB - s, its copy sinks that from x, MP2 returns Ip: out of x = 2 s.} 0 -340 0 0 0.25 0.25 {}
T {Each path carries only the odd part, so the mirror's gain or phase error scales gm and adds no HD2 (design review R9). Low-voltage cascode: MN1 and MN2 sit at the same VDS, so the ratio does not follow vcm or vdd (R10).} 0 -315 0 0 0.25 0.25 {}
T {Ports: da x vbp vdd vss z (z for the phase-lead MIM CC). vc, the cascode gate, comes from this port's own vbp unit into a long diode: it follows code and temperature with the mirror, needs no line from pbias, and falls to 0 V with the output pair off (vbpo = vdd), which opens the mirror.} 0 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=da}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=z}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=2 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=lMP1d lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=lMP1g lab=vbp}
C {devices/lab_pin.sym} 220 170 0 1 {name=lMP1s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=lMP1b lab=vdd}
T {22 vbp units (W=2 L=2 each) = 110 uA at code 16 (114 uA tt, 77 uA ss -40 C): the diode keeps Ip - IB = 41-63 uA, twice the peak s at +-30 uA out (class A <= 1/2); no cascode: VSD = vdd - da >= 0.7 V, gm/I near 5 /V} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=lMN1Cd lab=da}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMN1Cg lab=vc}
C {devices/lab_pin.sym} 620 230 0 1 {name=lMN1Cs lab=g1}
C {devices/lab_pin.sym} 620 200 0 1 {name=lMN1Cb lab=vss}
T {input cascode, gate vc: W=32 L=0.5 (8 fingers) for a low VGS (0.74-0.78 V), so vc fits under the vbp unit MP3 at 1.62 V, 85 C; drain at da} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN1 L=2 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=lMN1d lab=g1}
C {devices/lab_pin.sym} 980 200 0 0 {name=lMN1g lab=da}
C {devices/lab_pin.sym} 1020 230 0 1 {name=lMN1s lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=lMN1b lab=vss}
T {mirror diode (gate at da, drain under MN1C): W=6 L=2, vdsat 0.2-0.45 V; da = its VGS, 0.92-1.04 V at rest: high enough that the quad devices with gate z (M1, M4, drains at da) keep their VDS as their sources follow z up (fast, 85 C, 1.62 V: the + side of the linear range 84 mV with W=12, da 0.85 V; 100 mV with W=6 at the same quad)} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN2 L=2 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=lMN2d lab=g2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=lMN2g lab=da}
C {devices/lab_pin.sym} 1420 230 0 1 {name=lMN2s lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=lMN2b lab=vss}
T {copy of MN1 (1:1): its VDS equals the diode's (both cascodes at vc carry the same current), so the copy is exact at any vcm and vdd} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN2C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lMN2Cd lab=x}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lMN2Cg lab=vc}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lMN2Cs lab=g2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lMN2Cb lab=vss}
T {output cascode, as MN1C; drain x (vcm 0.81-0.99 V): 0.3 V or more above vdsat} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP2 L=2 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=lMP2d lab=x}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lMP2g lab=vbp}
C {devices/lab_pin.sym} 2220 170 0 1 {name=lMP2s lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 1 {name=lMP2b lab=vdd}
T {second source Ip into x (22 units, as MP1): returns the Ip that the mirror sinks; x is the next cdu input (low resistance), so no cascode} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MP3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 1 {name=lMP3d lab=vc}
C {devices/lab_pin.sym} 2580 200 0 0 {name=lMP3g lab=vbp}
C {devices/lab_pin.sym} 2620 170 0 1 {name=lMP3s lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 1 {name=lMP3b lab=vdd}
T {one vbp unit: 5 uA at code 16 into MNB, following code and temperature as Ip does} 2540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MNB L=5.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lMNBd lab=vc}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lMNBg lab=vc}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lMNBs lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lMNBb lab=vss}
T {cascode-gate diode, W=0.6 L=5.7 (the W/L of 0.42/4; a 0.42 um finger put its contacts 0.125 um under its own gate run in the layout, under the metal1 spacing): vc = 1.09-1.35 V over the corners, so MN1 keeps VDS - vdsat >= 69 mV at the peak current (ff -40 C, vz low) with da raised; at ss and ff, 85 C, 1.62 V MP3 runs 0.07-0.14 V short of its vdsat (a self-limiting bias: vc stops rising), the cascodes keep 0.13 V or more} 2940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 200 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 170 0 1 {name=lCCt lab=z}
C {devices/lab_pin.sym} 3400 230 0 1 {name=lCCb lab=g2}
T {phase lead: MIM 12 x 12 um (0.29 pF; 15 x 15 before the diode went to W=6 and the quad to L=2, 13.25 before the pockets' well junctions on a and b, which add a lead of their own, were in the extraction: 0.36 pF then took the ss -40 C shape to 1.76 dB on the extracted cell) from z into g2, the output cascode's source: the current it carries leaves MN2C's share, so the port sinks j w CC Vz less from x, a lead that cancels the port's excess lag (-1.1 deg at 5.75 MHz, tt). Through g2 (about 1.7 kOhm, pole near 160 MHz) and not onto x itself, so the next cdu's input does not carry 0.45 pF a port (on x the stab bench gave 21 % overshoot at ss -40 C). With it the ladder sits on the prototype ratio C2/C1 = 2.414 (docs/attempts/xport.txt, Y6-Y11)} 3340 250 0 0 0.2 0.2 {}
