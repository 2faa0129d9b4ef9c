v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: linearized cross-coupled NMOS quad (1:n), Ix = I(da) - I(db) = gm (Vz - Vzq)} 0 -400 0 0 0.4 0.4 {}
T {n = 10.5 (4 : 42 fingers of 1.975 x 1.5; even counts, so each device splits into two halves for the ABBA pockets), L = 1.5 on all four: gm flat within 5 % over +-117 mV at ss cold, +-229 mV at tt, +-125 mV fast/85 C/1.62 V (quad bench); the small device's area (12 um2) holds the x port's gm sigma near 1 % over mismatch.} 0 -340 0 0 0.25 0.25 {}
T {Each source node has its own tail of IB = 100 uA (20 vbq units), so IB/(n+1) flows in the small and n IB/(n+1) in the wide device.} 0 -315 0 0 0.25 0.25 {}
T {gm = 4n/(n+1) sqrt(k Ib) in square law: 250 uS at tt 27 C with 5 uA units; in moderate inversion gm rises about as code^0.7 (trim bench).} 0 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vzq}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=da}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=db}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vbq}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=1.5 W=3.95 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=a}
T {small, z side of node a: W=7.9 L=1.5 (4 fingers; 7.3 until the uncascoded xmirror took 1.6 % of gm: 8 % wider gives it back); Ib=IB/(n+1) ~8.7 uA; area against Vth mismatch, which splits IB and so sets gm; body=source (deep n-well)} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M3 L=1.5 W=35.55 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=vzq}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=a}
T {wide n=10.5 x small (42 fingers), gate vzq; n IB/(n+1) ~91 uA to db} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MTA L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=vbq}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {tail of node a: 20 vbq units (W=4 L=4 each) = 100 uA (IB); L=4 for low flicker and thermal noise (it reaches x whole)} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M2 L=1.5 W=3.95 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=db}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=vzq}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=b}
T {small, vzq side of node b (same size as M1)} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M4 L=1.5 W=35.55 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l17 lab=da}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=z}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l20 lab=b}
T {wide, gate z: its current rises with Vz (da)} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MTB L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=vbq}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=vss}
T {tail of node b: own IB, never shared with node a} 2140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 520 0 1 {name=l25 lab=z}
C {devices/lab_pin.sym} 200 580 0 1 {name=l26 lab=vss}
T {estimated wire load on z (route to the cdu and the MIM)} 140 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 520 0 1 {name=l27 lab=vzq}
C {devices/lab_pin.sym} 600 580 0 1 {name=l28 lab=vss}
T {estimated wire load on vzq (shared line from qref)} 540 600 0 0 0.2 0.2 {}
