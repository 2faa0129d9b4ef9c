#!/usr/bin/env python3
"""Effective capacitance at each integrating node z1-z4, outside CI (make zcap).

The ladder's ratios hold for the whole capacitance at each z: the MIM plus the node's own
(quad gates, the cdu's output drains, wiring). This run takes the ac deck that
`signoff sim signoff/pawl_ladder.toml ac --corner C` writes, silences the input, injects a
1 A ac current into one z node at a time and reads the node's admittance Y = 1/V(z) from 40
to 80 MHz, where the integrator loops are far below unity gain: C = Im(Y)/w. It prints C at
60 MHz for each node, the MIM on it, their difference (the node's own), and the ratios
C2/C1, C3/C4 against the prototype's 1.8478/0.7654 = 2.414.
Usage: tools/zcap.py [CORNER] [--schematic]
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def mim_pf(deck, node):
    """Sum of the MIMs (w x l um at 2 fF/um2, nominal) whose top plate is on `node`."""
    total = 0.0
    for m in re.finditer(rf"^x\S+ {node} vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", deck,
                         flags=re.M | re.I):
        total += 2e-3 * float(m.group(1)) * float(m.group(2))
    return total


def main():
    args = [a for a in sys.argv[1:] if a != "--schematic"]
    corner = args[0] if args else "tt"
    # --schematic: the cells' schematics even where a layout is listed (while designing)
    extra = ["--schematic"] if "--schematic" in sys.argv[1:] else []
    base = os.path.join(ROOT, "build", "zcap", corner, "base")
    # its exit status tells of the rows; the deck it writes is what counts here
    subprocess.run(["signoff", "sim", "signoff/pawl_ladder.toml", "ac", "--corner", corner,
                    "--samples", "0", "-j", "1", "--out", base] + extra, cwd=ROOT, stdout=subprocess.DEVNULL)
    run = os.path.join(base, "spec", "ac", corner)
    deck = open(os.path.join(run, "run.sp")).read()
    body = deck[:deck.index(".control")]
    if ".ends pawl_ladder" not in body or "isig vcm iin dc 0 ac 1" not in body:
        sys.exit("the ac deck has changed: no pawl_ladder subcircuit or no ac source as expected")
    caps = {}
    for k in range(1, 5):
        d = os.path.join(ROOT, "build", "zcap", corner, f"z{k}")
        os.makedirs(d, exist_ok=True)
        shutil.copy(os.path.join(run, "cells.spice"), d)
        shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                                     "spinit"), os.path.join(d, ".spiceinit"))
        text = body.replace(".ends pawl_ladder", f"iinj vss z{k} dc 0 ac 1\n.ends pawl_ladder")
        text = text.replace("isig vcm iin dc 0 ac 1", "isig vcm iin dc 0 ac 0")
        text += (".control\nset num_threads=1\nac lin 3 40meg 80meg\n"
                 f"let c = imag(1/v(xdut.z{k}))/(2*pi*frequency)\nprint c\n.endc\n.end\n")
        with open(os.path.join(d, "zcap.sp"), "w") as fh:
            fh.write(text)
        out = subprocess.run(["ngspice", "-b", "zcap.sp"], cwd=d, capture_output=True, text=True)
        # rows "index<TAB>real,<TAB>imag": c is real (its imaginary part prints as 0)
        vals = [float(ln.split()[1].rstrip(",")) for ln in out.stdout.splitlines()
                if re.match(r"^\d+\t\S+,\t", ln)]
        if out.returncode != 0 or len(vals) != 3:
            sys.exit(f"z{k}: the run failed or printed no capacitance; see {d}")
        caps[k] = vals[1] * 1e12
        mim = mim_pf(body, f"z{k}")
        print(f"{corner} z{k}: {caps[k]:.3f} pF at 60 MHz (40 MHz {vals[0] * 1e12:.3f}, "
              f"80 MHz {vals[2] * 1e12:.3f}); MIM {mim:.3f} pF nominal; own {caps[k] - mim:.3f} pF")
    print(f"{corner} C2/C1 = {caps[2] / caps[1]:.3f}, C3/C4 = {caps[3] / caps[4]:.3f}, "
          f"C4/C1 = {caps[4] / caps[1]:.3f} (prototype 2.414, 2.414, 1)")


if __name__ == "__main__":
    main()
