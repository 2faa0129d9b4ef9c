v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tclk: two non-overlapping phases p1 p2 (with p1b p2b) from clk, and tmode = tune and en and (clk has edges). Ports: clk tune en p1 p1b p2 p2b tmode vdd vss.
run = tune and en gates the clock at its first gate (MPK1/MNK1): with run = 0 ck and ckb are static, the NOR3s hold p1 = p2 = 0, MPI is off and MPC holds vc at vdd, so only clk's gate moves (leakage only).
Phases: cross-coupled NOR3s (x1 from ckb and f2, x2 from ck and f1); each x through two inverters to its drivers (p from a, pb from b); each feedback f from pb through three L=1.25 inverters.
Detector: MPI charges CD at vc; each clock edge empties it through MNQ1/MNQ2 (ck with f2) or MNQ3/MNQ4 (ckb with f1); with no edge, at either level, vc rises past MPV's threshold and tmode falls. Bench: benches/blocks/tclk.sp (tclk.sh, four corners).} -200 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=tune}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=p1}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=p1b}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=p2}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=p2b}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=tmode}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=tune}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=runb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {runb = NAND(tune, en): static logic, minimum} 245 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=runb}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 lab=vdd}
T {runb NAND, en leg: minimum} 585 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=runb}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=tune}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=nr}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vss}
T {runb NAND pull-down: minimum} 925 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=nr}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
T {runb NAND pull-down: minimum} 1265 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=runb}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 lab=run}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 lab=vdd}
T {run = not runb: static, minimum} 1605 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=run}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=runb}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vss}
T {run = not runb: static, minimum} 1945 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 220 290 0 1 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {first gate ckb = NAND(clk, run): clk sees only MPK1 and MNK1 (about 2 fF); with run = 0 nothing behind it moves} 245 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 260 0 0 {name=MPK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 520 260 0 0 {name=l30 lab=run}
C {devices/lab_pin.sym} 560 290 0 1 {name=l31 lab=ckb}
C {devices/lab_pin.sym} 560 260 0 1 {name=l32 lab=vdd}
T {run leg of the first gate: static, minimum} 585 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=MNK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 860 260 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 900 290 0 1 {name=l35 lab=nk}
C {devices/lab_pin.sym} 900 260 0 1 {name=l36 lab=vss}
T {series pull-down, 0.84 each: ckb falls about as fast as it rises} 925 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 260 0 0 {name=MNK2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l37 lab=nk}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l38 lab=run}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l40 lab=vss}
T {series pull-down (run)} 1265 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=MPK3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l43 lab=ck}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l44 lab=vdd}
T {ck = not ckb, for the phase-2 NOR and the rising-edge reset} 1605 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=MNK3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l45 lab=ck}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l48 lab=vss}
T {ck inverter: minimum} 1945 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MP1A L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=runb}
C {devices/lab_pin.sym} 220 550 0 1 {name=l51 lab=s1a}
C {devices/lab_pin.sym} 220 520 0 1 {name=l52 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 245 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=MP1B L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l53 lab=s1a}
C {devices/lab_pin.sym} 520 520 0 0 {name=l54 lab=f2}
C {devices/lab_pin.sym} 560 550 0 1 {name=l55 lab=s1b}
C {devices/lab_pin.sym} 560 520 0 1 {name=l56 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 585 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 520 0 0 {name=MP1C L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l57 lab=s1b}
C {devices/lab_pin.sym} 860 520 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 900 550 0 1 {name=l59 lab=x1}
C {devices/lab_pin.sym} 900 520 0 1 {name=l60 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 925 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l61 lab=x1}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l64 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1265 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l65 lab=x1}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l66 lab=f2}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l68 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1605 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l69 lab=x1}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l70 lab=runb}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l72 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1945 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MP2A L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 lab=runb}
C {devices/lab_pin.sym} 220 810 0 1 {name=l75 lab=s2a}
C {devices/lab_pin.sym} 220 780 0 1 {name=l76 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 245 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 780 0 0 {name=MP2B L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 750 0 1 {name=l77 lab=s2a}
C {devices/lab_pin.sym} 520 780 0 0 {name=l78 lab=f1}
C {devices/lab_pin.sym} 560 810 0 1 {name=l79 lab=s2b}
C {devices/lab_pin.sym} 560 780 0 1 {name=l80 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 585 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 780 0 0 {name=MP2C L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 750 0 1 {name=l81 lab=s2b}
C {devices/lab_pin.sym} 860 780 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 900 810 0 1 {name=l83 lab=x2}
C {devices/lab_pin.sym} 900 780 0 1 {name=l84 lab=vdd}
T {NOR3 pull-up, three in series: 1.26 each so x rises about as fast as it falls} 925 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 780 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l85 lab=x2}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l88 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1265 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l89 lab=x2}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l90 lab=f1}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l92 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1605 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 780 0 0 {name=MN2C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l93 lab=x2}
C {devices/lab_pin.sym} 1880 780 0 0 {name=l94 lab=runb}
C {devices/lab_pin.sym} 1920 810 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l96 lab=vss}
T {NOR3 pull-down: minimum (the runb leg holds x low with run = 0: p1 = p2 = 0)} 1945 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l98 lab=x1}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l99 lab=a1}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l100 lab=vdd}
T {a = not x: drives the p driver and the b inverter, minimum} 245 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1040 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1010 0 1 {name=l101 lab=a1}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l102 lab=x1}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 560 1040 0 1 {name=l104 lab=vss}
T {a inverter: minimum} 585 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1040 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l106 lab=a1}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l107 lab=b1}
C {devices/lab_pin.sym} 900 1040 0 1 {name=l108 lab=vdd}
T {b = x: drives the pb driver, so pb turns one small inverter after p} 925 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1040 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l109 lab=b1}
C {devices/lab_pin.sym} 1200 1040 0 0 {name=l110 lab=a1}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1240 1040 0 1 {name=l112 lab=vss}
T {b inverter: minimum} 1265 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=MPD1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l114 lab=a1}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l115 lab=p1}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l116 lab=vdd}
T {phase driver 3 / 1.26: 80 fF at the pin (60 fF switch gates + 20 fF wire), 10-90 % edges 0.33-0.56 ns over the corners (2 / 1: 0.83 ns at ss -40 C)} 1605 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1040 0 0 {name=MND1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1010 0 1 {name=l117 lab=p1}
C {devices/lab_pin.sym} 1880 1040 0 0 {name=l118 lab=a1}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 1040 0 1 {name=l120 lab=vss}
T {phase driver pull-down} 1945 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPDB1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l122 lab=b1}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l123 lab=p1b}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 lab=vdd}
T {phase driver 3 / 1.26: 80 fF at the pin (60 fF switch gates + 20 fF wire), 10-90 % edges 0.33-0.56 ns over the corners (2 / 1: 0.83 ns at ss -40 C)} 245 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1300 0 0 {name=MNDB1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l125 lab=p1b}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l126 lab=b1}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l128 lab=vss}
T {phase driver pull-down} 585 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1300 0 0 {name=MPE1a L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l130 lab=p1b}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l131 lab=e1a}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l132 lab=vdd}
T {feedback delay from pb, L=1.25 (three stages): sets the non-overlap, 1.57 ns at ff -40 C (L=1: 1.21 ns) while the phase stays high 21.4 ns at ss 85 C (L=1.5: 20.2 ns); taken from pb so the other phase waits for the transmission gate's pb too} 925 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1300 0 0 {name=MNE1a L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1270 0 1 {name=l133 lab=e1a}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l134 lab=p1b}
C {devices/lab_pin.sym} 1240 1330 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l136 lab=vss}
T {feedback delay stage, L=1.25} 1265 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=MPE1b L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l138 lab=e1a}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l139 lab=e1b}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l140 lab=vdd}
T {feedback delay stage, L=1.25} 1605 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MNE1b L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l141 lab=e1b}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l142 lab=e1a}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l144 lab=vss}
T {feedback delay stage, L=1.25} 1945 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=MPE1c L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l146 lab=e1b}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l147 lab=f1}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l148 lab=vdd}
T {feedback delay stage, L=1.25} 245 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1560 0 0 {name=MNE1c L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l149 lab=f1}
C {devices/lab_pin.sym} 520 1560 0 0 {name=l150 lab=e1b}
C {devices/lab_pin.sym} 560 1590 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 560 1560 0 1 {name=l152 lab=vss}
T {feedback delay stage, L=1.25} 585 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1560 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l154 lab=x2}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l155 lab=a2}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l156 lab=vdd}
T {a = not x: drives the p driver and the b inverter, minimum} 925 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1560 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l157 lab=a2}
C {devices/lab_pin.sym} 1200 1560 0 0 {name=l158 lab=x2}
C {devices/lab_pin.sym} 1240 1590 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1240 1560 0 1 {name=l160 lab=vss}
T {a inverter: minimum} 1265 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1560 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l162 lab=a2}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l163 lab=b2}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l164 lab=vdd}
T {b = x: drives the pb driver, so pb turns one small inverter after p} 1605 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1560 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l165 lab=b2}
C {devices/lab_pin.sym} 1880 1560 0 0 {name=l166 lab=a2}
C {devices/lab_pin.sym} 1920 1590 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1920 1560 0 1 {name=l168 lab=vss}
T {b inverter: minimum} 1945 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1820 0 0 {name=MPD2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l170 lab=a2}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l171 lab=p2}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l172 lab=vdd}
T {phase driver 3 / 1.26: 80 fF at the pin (60 fF switch gates + 20 fF wire), 10-90 % edges 0.33-0.56 ns over the corners (2 / 1: 0.83 ns at ss -40 C)} 245 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1820 0 0 {name=MND2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l173 lab=p2}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l174 lab=a2}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 560 1820 0 1 {name=l176 lab=vss}
T {phase driver pull-down} 585 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1820 0 0 {name=MPDB2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l178 lab=b2}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l179 lab=p2b}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l180 lab=vdd}
T {phase driver 3 / 1.26: 80 fF at the pin (60 fF switch gates + 20 fF wire), 10-90 % edges 0.33-0.56 ns over the corners (2 / 1: 0.83 ns at ss -40 C)} 925 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1820 0 0 {name=MNDB2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1790 0 1 {name=l181 lab=p2b}
C {devices/lab_pin.sym} 1200 1820 0 0 {name=l182 lab=b2}
C {devices/lab_pin.sym} 1240 1850 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1240 1820 0 1 {name=l184 lab=vss}
T {phase driver pull-down} 1265 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1820 0 0 {name=MPE2a L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l186 lab=p2b}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l187 lab=e2a}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l188 lab=vdd}
T {feedback delay from pb, L=1.25 (three stages): sets the non-overlap, 1.57 ns at ff -40 C (L=1: 1.21 ns) while the phase stays high 21.4 ns at ss 85 C (L=1.5: 20.2 ns); taken from pb so the other phase waits for the transmission gate's pb too} 1605 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1820 0 0 {name=MNE2a L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1790 0 1 {name=l189 lab=e2a}
C {devices/lab_pin.sym} 1880 1820 0 0 {name=l190 lab=p2b}
C {devices/lab_pin.sym} 1920 1850 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1920 1820 0 1 {name=l192 lab=vss}
T {feedback delay stage, L=1.25} 1945 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=MPE2b L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l194 lab=e2a}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l195 lab=e2b}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l196 lab=vdd}
T {feedback delay stage, L=1.25} 245 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2080 0 0 {name=MNE2b L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2050 0 1 {name=l197 lab=e2b}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l198 lab=e2a}
C {devices/lab_pin.sym} 560 2110 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 560 2080 0 1 {name=l200 lab=vss}
T {feedback delay stage, L=1.25} 585 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2080 0 0 {name=MPE2c L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l202 lab=e2b}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l203 lab=f2}
C {devices/lab_pin.sym} 900 2080 0 1 {name=l204 lab=vdd}
T {feedback delay stage, L=1.25} 925 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2080 0 0 {name=MNE2c L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2050 0 1 {name=l205 lab=f2}
C {devices/lab_pin.sym} 1200 2080 0 0 {name=l206 lab=e2b}
C {devices/lab_pin.sym} 1240 2110 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1240 2080 0 1 {name=l208 lab=vss}
T {feedback delay stage, L=1.25} 1265 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2080 0 0 {name=MPI L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l210 lab=runb}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l211 lab=vc}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l212 lab=vdd}
T {detector source: L=20 (the longest bin at W=0.42), gate at vss while run: 0.31-0.96 uA over the corners, 0.54 uA tt; off with run = 0} 1605 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2080 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2050 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1880 2080 0 0 {name=l214 lab=run}
C {devices/lab_pin.sym} 1920 2110 0 1 {name=l215 lab=vc}
C {devices/lab_pin.sym} 1920 2080 0 1 {name=l216 lab=vdd}
T {holds vc at vdd (no clock) while run = 0: tmode starts low when run rises; no current} 1945 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l217 lab=vc}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l218 lab=ck}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l219 lab=nq1}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l220 lab=vss}
T {rising-edge reset of vc: ck high while f2 is still high (about the non-overlap, >= 1.5 ns); 0.84 so a few edges empty CD} 245 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2340 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2310 0 1 {name=l221 lab=nq1}
C {devices/lab_pin.sym} 520 2340 0 0 {name=l222 lab=f2}
C {devices/lab_pin.sym} 560 2370 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 560 2340 0 1 {name=l224 lab=vss}
T {rising-edge reset, f2 leg} 585 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2340 0 0 {name=MNQ3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l225 lab=vc}
C {devices/lab_pin.sym} 860 2340 0 0 {name=l226 lab=ckb}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l227 lab=nq2}
C {devices/lab_pin.sym} 900 2340 0 1 {name=l228 lab=vss}
T {falling-edge reset of vc: ckb high while f1 is still high} 925 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2340 0 0 {name=MNQ4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2310 0 1 {name=l229 lab=nq2}
C {devices/lab_pin.sym} 1200 2340 0 0 {name=l230 lab=f1}
C {devices/lab_pin.sym} 1240 2370 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1240 2340 0 1 {name=l232 lab=vss}
T {falling-edge reset, f1 leg} 1265 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2340 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2310 0 1 {name=l233 lab=vc}
C {devices/lab_pin.sym} 1560 2370 0 1 {name=l234 lab=vss}
T {detector MIM 15 x 15 um (about 0.47 pF): vc crosses MPV's threshold 0.36 us (ff -40 C) to 1.02 us (ss 85 C) after the last edge; at 10 MHz it rises at most about 0.1 V between two edges} 1500 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2340 0 0 {name=MPV L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2310 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1880 2340 0 0 {name=l236 lab=vc}
C {devices/lab_pin.sym} 1920 2370 0 1 {name=l237 lab=vcb}
C {devices/lab_pin.sym} 1920 2340 0 1 {name=l238 lab=vdd}
T {vc inverter, L=1: small crossing current while vc ramps} 1945 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MNV L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l239 lab=vcb}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l240 lab=vc}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l242 lab=vss}
T {vc inverter pull-down, L=1} 245 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2600 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2570 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l244 lab=vcb}
C {devices/lab_pin.sym} 560 2630 0 1 {name=l245 lab=tmb}
C {devices/lab_pin.sym} 560 2600 0 1 {name=l246 lab=vdd}
T {tmb = NAND(run, vcb): minimum} 585 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2600 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l248 lab=run}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l249 lab=tmb}
C {devices/lab_pin.sym} 900 2600 0 1 {name=l250 lab=vdd}
T {tmb = NAND(run, vcb): minimum} 925 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2600 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2570 0 1 {name=l251 lab=tmb}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l252 lab=vcb}
C {devices/lab_pin.sym} 1240 2630 0 1 {name=l253 lab=nt}
C {devices/lab_pin.sym} 1240 2600 0 1 {name=l254 lab=vss}
T {tmb = NAND(run, vcb): minimum} 1265 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2600 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2570 0 1 {name=l255 lab=nt}
C {devices/lab_pin.sym} 1540 2600 0 0 {name=l256 lab=run}
C {devices/lab_pin.sym} 1580 2630 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 1 {name=l258 lab=vss}
T {tmb = NAND(run, vcb): minimum} 1605 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2600 0 0 {name=MPT3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2570 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1880 2600 0 0 {name=l260 lab=tmb}
C {devices/lab_pin.sym} 1920 2630 0 1 {name=l261 lab=tmode}
C {devices/lab_pin.sym} 1920 2600 0 1 {name=l262 lab=vdd}
T {tmode driver 1.68 / 0.84: a few transmission gates + wire (100 fF in the bench), edges under 1.6 ns} 1945 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2860 0 0 {name=MNT3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l263 lab=tmode}
C {devices/lab_pin.sym} 180 2860 0 0 {name=l264 lab=tmb}
C {devices/lab_pin.sym} 220 2890 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 220 2860 0 1 {name=l266 lab=vss}
T {tmode driver pull-down} 245 2900 0 0 0.15 0.15 {}
