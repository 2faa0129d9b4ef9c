v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xmirror: PMOS sources + NMOS unity-gain negative mirror, no cascodes, Ix = I(da) - I(db) out of x} 0 -400 0 0 0.4 0.4 {}
T {x = Ip - (Ip - I(da)) - I(db) = I(da) - I(db); the quad's db drain joins x at the level above (cdta), so the wide device sinks I(db) from x.} 0 -340 0 0 0.25 0.25 {}
T {No cascodes: x is the low-resistance input of the next cdu and da is a diode node, so each source gets the whole VSD (0.6 V or more at ss, -40 C, 1.62 V) and runs at gm/I near 5 /V (noise 2I/Vov).} 0 -315 0 0 0.25 0.25 {}
T {The diode and its copy both rest near mid-rail (da = VGS of MN1, x = vcm), so they match without cascodes. Sources follow the code as the quad tails do (vbp units).} 0 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=da}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=da}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {25 vbp units (W=2 L=2 each) = 125 uA at code 16 (130 uA tt, 88 uA ss -40 C): above I(da) at the top of the window. No cascode: VSD = vdd - da >= 0.8 V, vdsat 0.25-0.35 V, gm/I 4.9-6.8 /V (was 11 behind a cascode)} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=da}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=da}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {diode (gate at da) takes Ip - I(da): 34 uA at tt, 23 uA at ss -40 C. W=8 L=2: gm 250 uS holds da within about 40 mV over the swing, so the wide quad device keeps its VDS (linear range fast, hot, 1.62 V: W=4 gave 87 mV)} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN2 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=da}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {copy of MN1 (1:1), drain at x (vcm) against the diode at da (0.81-0.82 V): matched without a cascode; sinks Ip - I(da) from x} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP2 L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=x}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=vdd}
T {second source Ip into x (25 units, as MP1): cancels the Ip that the mirror sinks; x is the next cdu input (low resistance), so no cascode} 1340 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l18 lab=vss}
T {estimated wire load on x (route to the next p/n input)} 1740 250 0 0 0.2 0.2 {}
