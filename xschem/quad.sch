v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: linearized cross-coupled NMOS quad (1:n), cross-summed drains: I(da) = IB + s, I(db) = IB - s, Ix = I(da) - I(db) = 2 s = gm (Vz - Vzq)} 0 -400 0 0 0.4 0.4 {}
T {Cross-summed: M1 and M4 (both gate z) drain into da, M2 and M3 (both gate vzq) into db. With I1 + I3 = IB and I2 + I4 = IB each path carries IB plus or minus the same odd s(Vz - Vzq): a gain or phase error between the two paths (the x mirror) scales gm and adds no HD2 (design review R9); gm is twice an uncrossed quad's at the same tails, so the tails and W run at half. n = 9.1 (2 fingers of 2.6 : 18 of 2.629, even counts for the ABBA halves), L = 2.0 (from 1.975 x 1.5: 1.76 x the gate area for the gm mismatch, less DIBL so the hot + side of the linear range reaches 100-103 mV; 2.765 x 2.1 gave 105 mV but a 50,098 um2 cell; n = 9.1 adds 2 mV hot, -40 C still +-210 mV): with the small drains at da and x (VDS 0.5-0.6 V, less DIBL than at vdd) n = 10.5 over-corrected (HD3 1.0 % at 30 uA, ss -40 C, xport_hd); n = 9 gives HD3 0.19 %.} 0 -340 0 0 0.25 0.25 {}
T {Each source node has its own tail of IB = 50 uA (10 vbq units), so IB/(n+1) flows in the small and n IB/(n+1) in the wide device. The vdd port stays for the cell's port list (the off pair ties its x to vdd); no device here uses it.} 0 -315 0 0 0.25 0.25 {}
T {gm = 8n/(n+1) sqrt(k IB) in square law for the cross-summed quad: 258 uS at tt 27 C with 5 uA units (xport_ac); in moderate inversion gm rises about as code^0.7 (trim bench).} 0 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vzq}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=da}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=db}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vbq}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=2 W=5.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=a}
T {small, z side of node a, drain da: W=5.2 L=2 (2 fingers, 10.4 um2: sigma of the DC gain over mismatch); Ib = IB/(n+1) ~5 uA at tt; the same W/I and L as qref's replica MR (41.6 um at 40 uA); body=source (deep n-well)} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M3 L=2 W=47.32 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=vzq}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=a}
T {wide, 9.1 x small (18 fingers of 2.629), gate vzq, drain db: n IB/(n+1) ~48 uA at tt} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MTA L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=vbq}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {tail of node a: 10 vbq units (W=4 L=4 each) = 50 uA (IB); L=4 for low flicker and thermal noise; its noise reaches x as (n-1)/(n+1) of it} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M2 L=2 W=5.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=db}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=vzq}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=b}
T {small, vzq side of node b, drain db (same size as M1)} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M4 L=2 W=47.32 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l17 lab=da}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=z}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l20 lab=b}
T {wide, gate z, drain da: its current rises with Vz} 1740 250 0 0 0.2 0.2 {}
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
