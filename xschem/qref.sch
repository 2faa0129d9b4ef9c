v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qref: replica rest voltage vzq for all quads} 0 -400 0 0 0.4 0.4 {}
T {vzq = VGS(small quad device at Ib) + V(a), V(a) ~ tail Vdsat + half the z window; tracks corners and the code. vzqo = vzq through a lowpass arm, for the output pair.} 0 -340 0 0 0.25 0.25 {}
T {One qref for the filter; vzq is a gate-only line.} 0 -315 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vzq}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vzqo}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP1 L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=vzq}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vdd}
T {8 vbp units (W=2 L=2 each): 40 uA into the replica stack, following code and T as the tails (the vbq unit with a PMOS diode and copy drew 80 uA for it); 40 uA slews the 68 pF on vzq in 2 us and settles it (R out ~9 kOhm) before 5 us; VSD = vdd - vzq, 0.58 V or more} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MR L=2 W=41.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=vzq}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=vzq}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=a}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=a}
T {replica of the quad small device at its rest density (W 41.6 at 40 uA = 5.2 at 5 uA), L=2, 8 fingers; body=source} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MB L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=vzq}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l20 lab=vss}
T {triode replica of the tail headroom: V(a) = tail Vdsat + half the swing window (W=8 at 40 uA: the same V(a) as W=2 at 10 uA)} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MC1 L=20 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=vzq}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=vss}
T {decoupling MOS cap ~34 pF (8 x 25 x 20): noise on vzq enters every integrator, and every quad's gate-source capacitance couples its z into vzq (z1 to iout: 20 MHz stopband)} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MC2 L=20 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 180 550 0 0 {name=l26 lab=vzq}
C {devices/lab_pin.sym} 220 580 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 550 0 1 {name=l28 lab=vss}
T {decoupling MOS cap ~34 pF: 68 pF in all (34 pF until the quads went to L=2: their larger gates couple z into vzq more, and the floor at ff -40 C rose to -49.4 dB on the extracted cell; 68 pF and vzqo's 10 pF give -54 dB); with 8 pF the z-to-vzq-to-iout path cut the 20 MHz attenuation to 35 dB (docs/failures.md, item 30)} 140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 550 0 0 {name=RF L=9.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 520 0 1 {name=lRFp lab=vzq}
C {devices/lab_pin.sym} 600 580 0 1 {name=lRFm lab=vzqo}
C {devices/lab_pin.sym} 580 550 0 0 {name=lRFb lab=vss}
T {output-pair filter, series arm: about 2.5 kOhm (high-res poly, W=1.41 L=9.8); with MC3 (about 10 pF, W=56 L=20) a pole near 6 MHz: vzqo follows vzq through the band, and the z ripple that every other quad couples into vzq is cut 10-20 dB at 30-100 MHz before the output pair passes it on with 2 gm. A slower arm (34 pF, 1.9 MHz) took away a share of the in-band z ripple that offsets the ladder HD2 at ss, -40 C (THD 1.07-1.21 % there); 5 pF keeps thd at ss, -40 C at 0.96 % and the floor at -51.5 dB (extracted cdta)} 540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MC3 L=20 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=lMC3d lab=vss}
C {devices/lab_pin.sym} 980 550 0 0 {name=lMC3g lab=vzqo}
C {devices/lab_pin.sym} 1020 580 0 1 {name=lMC3s lab=vss}
C {devices/lab_pin.sym} 1020 550 0 1 {name=lMC3b lab=vss}
T {decoupling MOS cap of vzqo, about 10 pF (W=56 L=20; 5 pF before the quads went to L=2); the only gates on vzqo are the output pair's (CDTA4 xo1, xo2), whose z is z4 itself} 940 600 0 0 0.2 0.2 {}
