v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdu: current differencing unit of the pawl-ladder CDTA. Iz = Ip - In flows out of z.} -400 -700 0 0 0.25 0.25 {}
T {Two flipped-voltage-follower (FVF) current cells, p and n. In each: MT (vbpf units) feeds the follower M1,} -400 -670 0 0 0.25 0.25 {}
T {whose source is the input; the shunt M2 sinks Ib + Iin; MO copies M2 (shared gate, both cascoded at vcn).} -400 -640 0 0 0.25 0.25 {}
T {Level shift in the loop: the follower drain d drives the shunt gate g through the source follower ML,} -400 -610 0 0 0.25 0.25 {}
T {so d = g + VGS(ML) sits above vcm + VDS(sat) at 1.98 V and below vdd - VSD(sat, MT) at 1.62 V.} -400 -580 0 0 0.25 0.25 {}
T {ML runs from MK, whose gate is vcm: more shift at 1.98 V, less at 1.62 V, tracking the supply. vcn from MBD over MBD2 (in triode) tracks the shunts' VDS(sat).} -400 -550 0 0 0.25 0.25 {}
T {The n copy sinks Ib + In from z; the p copy is turned by a PMOS low-voltage cascode mirror (vcp) to source Ib + Ip into z.} -400 -520 0 0 0.25 0.25 {}
T {Follower gate vg = vcm + VGS(M1) from the replica MR1 at 1/14 of M1 current density (width trimmed for its larger VDS), fed by MRT, a weak-inversion copy of the diode MRD on a cascoded vbnf unit;} -400 -490 0 0 0.25 0.25 {}
T {its 5 uA goes into vcm and MRS/MRC take it back out: the net vcm current is the unit mismatch only.} -400 -460 0 0 0.25 0.25 {}
T {Loop compensation: MCD on d (dominant pole), CF across ML (its pole becomes a close doublet; on n, CF carries most of it). The current MCD takes from d is lost} -400 -430 0 0 0.25 0.25 {}
T {from the follower: on p its far plate goes to the n output cascode's source qn, where the same current leaves Iz again (Iz keeps Ip whole); on n it stays on vss.} -400 -400 0 0 0.25 0.25 {}
T {Ports: p n z vcm vbpf vbpcf vbnf vbncf vdd vss. Bias drawn: vbpf 29 units (14 each in MTp and MTn, MBT), vbnf 3 units (MRS, MBS, MRN), vbpcf 1 cascode (MBTC), vbncf 2 cascodes (MRC, MRDC).} -400 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=z}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbpf}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vbpcf}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbnf}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbncf}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRT L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vrd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MRT W=40 L=1 nf=8: copy of MRD (5 uA) into the follower replica; vg sits only 0.09 V under vdd at 1.62 V, -40 C, so the feed runs in weak inversion (VDS(sat) 0.06 V; a vbpf unit, 0.16 V, was in triode and put 0.19 V of vg per volt of vdd)} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MR1 L=0.35 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {MR1 W=4.8 L=0.35 nf=1: follower replica: one M1 finger, 4.8/5.6 narrower to cancel its larger VDS (DIBL): p, n rest at vcm within 4 mV} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vrs}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbncf}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {MRC W=2 L=0.5 nf=1: cascode of the return unit} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vrs}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbnf}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {MRS W=2 L=1 nf=1: 1 vbnf unit returns the replica current: net vcm current ~ 0} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MBT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 lab=vbt}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbpf}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {MBT W=4 L=1 nf=1: 1 vbpf unit for the cascode gate} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MBTC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbpcf}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vbt}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {MBTC W=4 L=0.5 nf=1: its vbpcf cascode} 1940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MBD L=0.5 W=2.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vcn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=vcnm}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {MBD W=2.9 L=0.5 nf=1: cascode replica at the output cascodes' current density (5 uA against 70 uA on W=40): vcn = VGS(cascode) + V(vcnm)} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MTp L=1 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l29 lab=dp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=vbpf}
C {devices/lab_pin.sym} 420 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {MTp W=56 L=1 nf=14: 14 vbpf units: follower bias 70 uA, no cascode (headroom at 1.62 V); 80 uA gave less class-A modulation of the shunt (HD2) but took the filter over 8 mW once the x ports were merged} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M1p L=0.35 W=78.4 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=dp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=vg}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=p}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {M1p W=78.4 L=0.35 nf=14: follower, weak inversion: VDS(sat) ~ 0.1 V at ff, 1.98 V} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MLp L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=gp}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {MLp W=40 L=0.35 nf=8: level shift in the loop, d = g + VGS; wide and short (weak inversion, lower VT): about 0.1 V less shift than W=2.5 L=0.5, which the W/L-10 shunt's higher VGS takes (MT keeps 0.07 V over VDS(sat) at 1.62 V, -40 C)} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MKp L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=gp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {MKp W=3 L=1 nf=1: shift current follows vcm (13 uA at 1.62 V, -40 C; 36 uA at tt; 70 uA at 1.98 V, -40 C): 3.4 x W=1, so the shift's pole at g (gm(ML) over the shunt and copy gates) moves up 3 x and the loop keeps its phase with the W/L-10 shunt} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MC2p L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=p}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=sp}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {MC2p W=40 L=0.5 nf=4: cascode: shunt VDS = mirror VDS} 1940 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M2p L=2.8 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=sp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {M2p W=28 L=2.8 nf=4: FVF shunt, carries Ib + Iin; W/L 10 (gm/I 8-10 /V, was 14-17 at W/L 40): its noise current, which MOp copies to z, falls 2 dB; area 78 um2 as before (the p gain's mismatch, MOp/M2p)} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MOp L=2.8 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=qp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=gp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {MOp W=28 L=2.8 nf=4: 1:1 copy of the shunt, matched to M2p} 340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MCOp L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=pg}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=qp}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {MCOp W=40 L=0.5 nf=4: output cascode} 740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MTn L=1 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l61 lab=dn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=vbpf}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {MTn W=56 L=1 nf=14: 14 vbpf units: follower bias 70 uA, no cascode (headroom at 1.62 V); 80 uA gave less class-A modulation of the shunt (HD2) but took the filter over 8 mW once the x ports were merged} 1140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M1n L=0.35 W=78.4 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 lab=dn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=vg}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 lab=n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {M1n W=78.4 L=0.35 nf=14: follower, weak inversion: VDS(sat) ~ 0.1 V at ff, 1.98 V} 1540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MLn L=0.35 W=65 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=dn}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 lab=gn}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
T {MLn W=65 L=0.35 nf=13: level shift in the loop, d = g + VGS; wide and short (weak inversion, lower VT); 1.6 x MLp's width: the n shunt (L=2) sits 20 mV above the p shunt (L=2.8), and MLn's lower VGS brings dn down to dp, so MTn and MTp share one VSD and one output conductance and their supply-borne currents cancel in Iz (W=40: 5.7 uS apart at 1.62 V, -40 C; 21.6 uA/V of load current per volt of vdd)} 1940 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MKn L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=gn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {MKn W=3 L=1 nf=1: shift current follows vcm (13 uA at 1.62 V, -40 C; 36 uA at tt; 70 uA at 1.98 V, -40 C): 3.4 x W=1, so the shift's pole at g (gm(ML) over the shunt and copy gates) moves up 3 x and the loop keeps its phase with the W/L-10 shunt} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MC2n L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 lab=n}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=vcn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 lab=sn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {MC2n W=40 L=0.5 nf=4: cascode: shunt VDS = mirror VDS} 340 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=M2n L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 lab=sn}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=gn}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
T {M2n W=20 L=2 nf=4: FVF shunt, carries Ib + Iin; W/L 10 (gm/I 8-10 /V, was 14-17 at W/L 40): its noise current, which MOn copies to z, falls 2 dB} 740 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MOn L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 lab=qn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=gn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
T {MOn W=20 L=2 nf=4: 1:1 copy of the shunt} 1140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MCOn L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 lab=z}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=vcn}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 lab=qn}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 lab=vss}
T {MCOn W=40 L=0.5 nf=4: output cascode} 1540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MBS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 lab=vcp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=vbnf}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
T {MBS W=2 L=1 nf=1: 1 vbnf unit for the PMOS cascode gate} 1940 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBP L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l97 lab=vcp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=vcp}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {MBP W=3 L=2 nf=1: vcp diode: PMOS mirror VSD 0.19-0.27 V (vdsat + 0.09..0.13 V) over the corners, the rest of vdd left to z: z may rise 0.17 V above vzq at 1.62 V, 85 C with 50 mV margin on MPOC (W=1: VSD 0.27-0.38 V, 29 mV); W=2: 124 mV; W=3 costs 0.02 % THD at ss, -40 C} -60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPD L=0.7 W=112 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l101 lab=pd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=pg}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 lab=vdd}
T {MPD W=112 L=0.7 nf=8: p inversion mirror, wide: low VSG keeps pg high enough for the NMOS cascode at 1.62 V; W/L as at W=80 L=0.5, twice the area for the p gain's mismatch} 340 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPDC L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l105 lab=pg}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=vcp}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l107 lab=pd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 lab=vdd}
T {MPDC W=160 L=0.5 nf=16: low-voltage cascode diode, matched to MPOC} 740 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPO L=0.7 W=112 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l109 lab=po}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=pg}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vdd}
T {MPO W=112 L=0.7 nf=8: 1:1 output, same VSD as MPD} 1140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPOC L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l113 lab=z}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l115 lab=po}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vdd}
T {MPOC W=160 L=0.5 nf=16: output cascode: z resistance; wide: its lower VSG keeps the mirror's VSD up with vcp raised, at the same z window (W=80: MPO 0.04 V nearer triode)} 1540 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MCDp L=5 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 lab=qn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=dp}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 lab=qn}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {MCDp W=17 L=5 nf=1: MOS cap ~700 fF on dp (inverted: dp - qn > 0.8 V), dominant pole of the p loop (scaled with the shunt's lower gm); far plate on qn: the current dp loses to it stops sinking from z, so Iz keeps Ip whole (no C dVd/dt HD2)} 1940 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MCDn L=5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=dn}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 lab=vss}
T {MCDn W=6 L=5 nf=1: MOS cap ~250 fF on dn (inverted: dn > 1 V) to vss: with CFn 5 pF the n loop's dominant capacitance is mostly CFn in series with the gates at g; a small MCDn leaves Iz/In less lag at 5-20 MHz (the filter's passband peak) and the n echo through MCDp damped} -60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CFp model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l125 lab=dp}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l126 lab=gp}
T {CFp 1000 fF: feed-forward around the level shift: its pole becomes a doublet; its current from dp is not returned to z as MCDp's is, so it is kept small: 2 pF lagged Iz/Ip 3.1 deg at 5 MHz (tt) against 2.7 at 1 pF and took the filter's Butterworth shape at tt to 0.96 dB (0.83 at 1 pF)} -60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CFn model=cap_mim_m3_1 W=36 L=69.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l127 lab=dn}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l128 lab=gn}
T {CFn 5000 fF (36 x 69.45 um, the area of 40 x 62.5: 4 um narrower, so that the cdu's rows, wider with MRD/MRT and the L=2.8 n shunt, keep the x ports' PMOS row as the cell's widest): feed-forward around the level shift: its pole becomes a doublet; larger than CFp: it carries the n loop's compensation (MCDn small), which keeps the n step at 5-6 % with the W/L-10 shunt} 340 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MBD2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l137 lab=vcnm}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l138 lab=vcn}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l140 lab=vss}
T {MBD2 W=0.5 L=2 nf=1: in triode under MBD (gate on vcn): V(vcnm), and so the shunts' and copies' VDS, follows their VDS(sat): margin 0.07-0.12 V at every corner, with the p copy's cascode still 0.07 V out of triode at 1.62 V, -40 C} 2340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MRD L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l141 lab=vrd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l142 lab=vrd}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l144 lab=vdd}
T {MRD W=40 L=1 nf=8: the replica feed's diode, 5 uA at 1/8 of a vbpf unit's density: VSG 1.15 V, VDS(sat) 0.06 V at 1.62 V, -40 C (MRT's at its 0.09 V)} -60 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MRN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l145 lab=vrn}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l146 lab=vbnf}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l148 lab=vss}
T {MRN W=2 L=1 nf=1: 1 vbnf unit (5 uA) for MRD} 340 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MRDC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l149 lab=vrd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l150 lab=vbncf}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l151 lab=vrn}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l152 lab=vss}
T {MRDC W=2 L=0.5 nf=1: vbncf cascode over MRN: vrd follows vdd, MRN's current does not} 740 2160 0 0 0.15 0.15 {}
