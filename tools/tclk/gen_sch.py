#!/usr/bin/env python3
"""Writes xschem/tclk.sch and xschem/tclk.sym from the device table in tools/tclk/devices.py.

Usage: python3 tools/tclk/gen_sch.py xschem/tclk tools/tclk/devices.py
The schematic and symbol of tclk are generated files: edit the table, then run this."""
import sys
out = sys.argv[1]
PORTS = "clk tune en p1 p1b p2 p2b tmode vdd vss".split()
JUNC = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
exec(open(sys.argv[2]).read())   # defines HEAD (title text) and DEV (rows)

lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {%s} -200 -400 0 0 0.3 0.3 {}" % HEAD)
for i, p in enumerate(PORTS):
    lines.append("C {devices/iopin.sym} -200 %d 0 0 {name=p%d lab=%s}" % (-300 + 40 * i, i + 1, p))
lab = [0]
def pin(x, y, net, flip):
    lab[0] += 1
    lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, lab[0], net))
cols = 6
for k, row in enumerate(DEV):
    x = 200 + 340 * (k % cols)
    y = 0 + 260 * (k // cols)
    if row[0] == "group":
        continue
    kind = row[0]
    if kind in ("n", "p"):
        _, name, d, g, s, w, l, nf, why = row
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        b = "vss" if kind == "n" else "vdd"
        lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X}"
                     % (model, x, y, name, l, w, nf, JUNC, model))
        top, bot = (d, s) if kind == "n" else (s, d)
        pin(x + 20, y - 30, top, 1); pin(x - 20, y, g, 0); pin(x + 20, y + 30, bot, 1); pin(x + 20, y, b, 1)
        lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (why, x + 45, y + 40))
    elif kind == "c":
        _, name, top, bot, w, l, why = row
        lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                     % (x, y, name, w, l))
        pin(x, y - 30, top, 1); pin(x, y + 30, bot, 1)
        lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (why, x - 60, y + 60))
open(out + ".sch", "w").write("\n".join(lines) + "\n")

h = 20 * len(PORTS) + 10
s = ["v {xschem version=3.4.4 file_version=1.2}", "G {}",
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
     "L 4 -60 -10 60 -10 {}", "L 4 -60 %d 60 %d {}" % (h, h), "L 4 -60 -10 -60 %d {}" % h, "L 4 60 -10 60 %d {}" % h,
     "T {@symname} -40 %d 0 0 0.3 0.3 {}" % (h + 10), "T {@name} -40 -30 0 0 0.2 0.2 {}"]
for i, p in enumerate(PORTS):
    y = 10 + 20 * i
    s += ["L 7 -80 %d -60 %d {}" % (y, y), "B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=inout}" % (y - 2.5, y + 2.5, p),
          "T {%s} -55 %d 0 0 0.2 0.2 {}" % (p, y - 6)]
open(out + ".sym", "w").write("\n".join(s) + "\n")
