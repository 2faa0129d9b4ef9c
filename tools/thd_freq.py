#!/usr/bin/env python3
"""THD against frequency with HD2 and HD3 apart, run outside CI (make thd-freq).

Distortion that grows with frequency comes from capacitive current at nodes that follow a
square-law VGS; distortion that does not is static. This run takes the thd deck that
`signoff sim signoff/pawl_ladder.toml thd --corner C` writes (30 uA peak at 1 MHz) and runs it
again at 250 kHz and 500 kHz (4 us to settle, then 8 whole periods), printing THD, HD2 and
HD3 at each frequency.
Usage: tools/thd_freq.py CORNER [AMPLITUDE_UA]
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_cold"
    amp = float(sys.argv[2]) if len(sys.argv) > 2 else 30.0
    base = os.path.join(ROOT, "build", "thd_freq", corner, "base")
    # its exit status tells of the rows; the deck it writes is what counts here
    subprocess.run(["signoff", "sim", "signoff/pawl_ladder.toml", "thd", "--corner", corner,
                    "--samples", "0", "-j", "1", "--out", base], cwd=ROOT, stdout=subprocess.DEVNULL)
    run = os.path.join(base, "spec", "thd", corner)
    deck = open(os.path.join(run, "run.sp")).read()
    if "sin(0 30u 1meg)" not in deck or "tran 1n 12u 3.9u 1n" not in deck:
        sys.exit("the thd deck has changed: its source or its tran line is not the one expected")
    for f in (250e3, 500e3, 1e6):
        d = os.path.join(ROOT, "build", "thd_freq", corner, f"{f / 1e3:.0f}k")
        os.makedirs(d, exist_ok=True)
        shutil.copy(os.path.join(run, "cells.spice"), d)
        shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                                     "spinit"), os.path.join(d, ".spiceinit"))
        stop = 4e-6 + 8 / f
        text = deck.replace("sin(0 30u 1meg)", f"sin(0 {amp}u {f:.6g})")
        text = text.replace("tran 1n 12u 3.9u 1n", f"tran 1n {stop:.6g} 3.9u 1n")
        with open(os.path.join(d, "run.sp"), "w") as fh:
            fh.write(text)
        subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=d, check=True,
                       stdout=subprocess.DEVNULL)
        log = open(os.path.join(d, "run.log")).read()
        if re.search(r"^error", log, flags=re.M | re.I):
            sys.exit(f"{f:g} Hz: ngspice reported an error, see {d}/run.log")
        w = meas.read_wrdata(os.path.join(d, "thd.txt"), ["iload"])
        t, x = w["scale"], w["iload"]
        thd = meas.thd_pct(t, x, f, 4e-6, 8)
        fund = meas.tone(t, x, f, 4e-6, 8)
        hd = [100 * meas.tone(t, x, k * f, 4e-6, 8, f_base=f) / fund for k in (2, 3)]
        print(f"{corner}, {amp:g} uA peak, {f / 1e3:.0f} kHz: THD {thd:.4f} %, HD2 {hd[0]:.4f} %, "
              f"HD3 {hd[1]:.4f} %")


if __name__ == "__main__":
    main()
