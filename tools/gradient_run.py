#!/usr/bin/env python3
"""Threshold gradient across the four CDTA instances, run once outside CI (make gradient).

The DC gain rests on gm ratios between CDTA1-4, which sit apart in the filter, and no
centroid inside one cell covers a gradient between instances. This run takes the ac deck
that `signoff sim signoff/pawl_ladder.toml ac --corner tt` writes and shifts the threshold of
every transistor of instance k by G x (position of k), G = 0.5 mV per 100 um (|Vth| up for
both NMOS and PMOS, through BSIM4's delvto), with the bias (pbias, qref) at the position 0.
Placements, each with the instances' centres in um:
  row:      CDTA1-4 side by side in one row at a pitch P (the drawn cell's width), in
            ladder order, bias beside CDTA1;
  spread:   the same row at a pitch of 4 P (the cells scattered with other blocks between);
  reversed: the row with CDTA4 beside the bias (order 4-3-2-1);
  centred:  the row in ladder order with the bias at its middle.
It prints the DC gain and f3db of each placement against the run without a gradient.
The kit's models carry their corner and mismatch offsets in delvto, which alter replaces:
both are zero at tt without mismatch samples, so the run is made at tt alone.
Usage: tools/gradient_run.py PITCH_UM
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

G_MV_PER_UM = 0.5 / 100.0


def mos_devices(netlist, block, prefix):
    """Paths of every kit MOS device below instance `prefix` of subcircuit `block`."""
    out = []
    for inst, (nodes, master) in netlist.get(block, {}).items():
        if master in netlist:
            out += mos_devices(netlist, master, f"{prefix}.{inst}")
        elif master.startswith("sky130_fd_pr__") and ("fet" in master):
            out.append((f"{prefix}.{inst}", master))
    return out


def main():
    pitch = float(sys.argv[1]) if len(sys.argv) > 1 else 200.0
    base = os.path.join(ROOT, "build", "gradient", "base")
    # its exit status tells of the rows (some are open); the deck and its run are what count here
    subprocess.run(["signoff", "sim", "signoff/pawl_ladder.toml", "ac", "--corner", "tt",
                    "--samples", "0", "-j", "1", "--out", base], cwd=ROOT,
                   stdout=subprocess.DEVNULL)
    run = os.path.join(base, "spec", "ac", "tt")
    if not os.path.exists(os.path.join(run, "ac.txt")):
        sys.exit(f"the ac run at tt wrote no ac.txt: see {run}")
    deck = open(os.path.join(run, "run.sp")).read()
    cells = open(os.path.join(run, "cells.spice")).read()
    netlist = meas.read_subckts(cells + "\n" + deck)
    placements = {"none": None,
                  "row": [pitch * k for k in (1, 2, 3, 4)],
                  "spread": [4 * pitch * k for k in (1, 2, 3, 4)],
                  "reversed": [pitch * k for k in (4, 3, 2, 1)],
                  "centred": [pitch * (k - 2.5) for k in (1, 2, 3, 4)]}
    ref = None
    for name, where in placements.items():
        alters = []
        if where is not None:
            for k, x in enumerate(where, start=1):
                dv = G_MV_PER_UM * x * 1e-3
                for path, master in mos_devices(netlist, "cdta", f"xdut.xc{k}"):
                    sign = -1 if "pfet" in master else 1
                    alters.append(f"alter @m.{path}.m{master}[delvto] = {sign * dv:.6e}")
        d = os.path.join(ROOT, "build", "gradient", name)
        os.makedirs(d, exist_ok=True)
        shutil.copy(os.path.join(run, "cells.spice"), d)
        shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                                     "spinit"), os.path.join(d, ".spiceinit"))
        text = re.sub(r"^set num_threads=1$", "set num_threads=1\n" + "\n".join(alters), deck,
                      count=1, flags=re.M)
        with open(os.path.join(d, "run.sp"), "w") as fh:
            fh.write(text)
        subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=d, check=True,
                       stdout=subprocess.DEVNULL)
        log = open(os.path.join(d, "run.log")).read()
        if "error" in log.lower() and "no error" not in log.lower():
            sys.exit(f"{name}: ngspice reported an error, see {d}/run.log")
        a = meas.read_wrdata(os.path.join(d, "ac.txt"), ["mag_db"])
        gain, f3 = meas.gain_db(a["scale"], a["mag_db"]), meas.f3db(a["scale"], a["mag_db"])
        if ref is None:
            ref = (gain, f3)
        span = "" if where is None else f", centres {', '.join(f'{x:.0f}' for x in where)} um"
        print(f"{name}: {len(alters)} devices shifted{span}: DC gain {gain:.4f} dB "
              f"({gain - ref[0]:+.4f}), f3db {f3 / 1e6:.4f} MHz ({100 * (f3 / ref[1] - 1):+.2f} %)")


if __name__ == "__main__":
    main()
