v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xmirror: cascoded NMOS unity-gain negative mirror + PMOS sources, Ix = I(da) - I(db) out of x} 0 -400 0 0 0.4 0.4 {}
T {x = Ip - (Ip - I(da)) - I(db) = I(da) - I(db); the quad's db drain joins x at the level above (cdta), so the wide device sinks I(db) from x.} 0 -340 0 0 0.25 0.25 {}
T {All currents are vbp / vbnc copies, so they follow the code as the quad tails do.} 0 -315 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=da}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vbnc}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {23 vbp units = 115 uA into da: above I(da) max in the window (~107 uA)} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP1C L=0.5 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=da}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=vdd}
T {vbpc cascode: holds MP1 VSD at the unit value; high R at da} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN1C L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=da}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=vbnc}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {cascode of the diode: vbnc density (W=2 per 5 uA), MN1 VDS ~0.22 V} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN1 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=vss}
T {diode (gate at da) takes Ip - I(da), 23 uA at rest; L=2 for flicker} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP2 L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l19 lab=p2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l20 lab=vdd}
T {second source Ip into x: cancels the Ip that the mirror sinks} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP2C L=0.5 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l21 lab=p2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=vdd}
T {cascode: Rx} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MN2C L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 180 550 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 220 580 0 1 {name=l27 lab=n2}
C {devices/lab_pin.sym} 220 550 0 1 {name=l28 lab=vss}
T {cascode of the copy: Rx} 140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MN2 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l30 lab=da}
C {devices/lab_pin.sym} 620 580 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l32 lab=vss}
T {copy of MN1 (1:1): sinks Ip - I(da) from x} 540 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 550 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 1400 580 0 1 {name=l38 lab=vss}
T {estimated wire load on x (route to the next p/n input)} 1340 600 0 0 0.2 0.2 {}
