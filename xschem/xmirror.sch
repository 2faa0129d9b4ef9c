v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xmirror: PMOS sources + cascoded NMOS unity-gain negative mirror, Ix = I(db) - I(da)... see below} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=da}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=2 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=lMP1d lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=lMP1g lab=vbp}
C {devices/lab_pin.sym} 220 170 0 1 {name=lMP1s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=lMP1b lab=vdd}
T {MP1 text} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=lMN1Cd lab=da}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMN1Cg lab=vc}
C {devices/lab_pin.sym} 620 230 0 1 {name=lMN1Cs lab=g1}
C {devices/lab_pin.sym} 620 200 0 1 {name=lMN1Cb lab=vss}
T {MN1C text} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN1 L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=lMN1d lab=g1}
C {devices/lab_pin.sym} 980 200 0 0 {name=lMN1g lab=da}
C {devices/lab_pin.sym} 1020 230 0 1 {name=lMN1s lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=lMN1b lab=vss}
T {MN1 text} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN2 L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=lMN2d lab=g2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=lMN2g lab=da}
C {devices/lab_pin.sym} 1420 230 0 1 {name=lMN2s lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=lMN2b lab=vss}
T {MN2 text} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN2C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lMN2Cd lab=x}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lMN2Cg lab=vc}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lMN2Cs lab=g2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lMN2Cb lab=vss}
T {MN2C text} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP2 L=2 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=lMP2d lab=x}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lMP2g lab=vbp}
C {devices/lab_pin.sym} 2220 170 0 1 {name=lMP2s lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 1 {name=lMP2b lab=vdd}
T {MP2 text} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MP3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 1 {name=lMP3d lab=vc}
C {devices/lab_pin.sym} 2580 200 0 0 {name=lMP3g lab=vbp}
C {devices/lab_pin.sym} 2620 170 0 1 {name=lMP3s lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 1 {name=lMP3b lab=vdd}
T {MP3 text} 2540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MNB L=4 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lMNBd lab=vc}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lMNBg lab=vc}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lMNBs lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lMNBb lab=vss}
T {MNB text} 2940 250 0 0 0.2 0.2 {}
