#!/usr/bin/env python3
"""The pockets' well junctions in the filter (make wells): the project's stand-in check.

Each quad's nodes a and b sit in isolated p-wells inside one deep n-well; the chip has a
p-well to deep n-well junction on every a and b and a deep n-well to substrate junction.
Magic's C extraction lists no device for them, so `make extract` writes them as the kit's
diodes into build/pex/cdta_wells.spice beside the netlist that the rows simulate
(build/pex/cdta.spice). signoff refuses that netlist (its pex check counts the diodes as
devices that the schematic lacks, and LVS cannot have them in the schematic since Magic
extracts none): signoff/pending holds the item with a reason starting 'tool:'.

This stands in until then. It takes the ac and thd runs that `signoff sim` makes of the filter
on the plain extraction at every corner (RUN, the sim's --out folder), runs each deck again
with the cdta cell taken from the wells netlist, runs the bench's own post script on both,
and prints each figure on both netlists with the difference. It fails when a run or a post
script fails, a figure is missing on either side, or the junctions move a figure by more than
SHIFT below: then the rows signed off on the plain extraction no longer stand for the chip.
Usage: tools/wells.py RUN WELLS_NETLIST
"""
import os
import re
import shutil
import subprocess
import sys

# the largest shift the junctions may make, per figure (units as the bench prints them):
# a tenth of each row's margin as the specification sets it, or less
SHIFT = {"gain_dc_db": 0.05, "f3db_mhz": 0.05, "atten_20m_db": 0.5, "peak_db": 0.05,
         "shape_dev_db": 0.1, "floor_db": 1.0, "vin_dc_mv": 1.0, "thd_pct": 0.05,
         "hd2_pct": 0.05, "hd3_pct": 0.05}
POSTS = {"ac": "benches/ac_post.py", "thd": "benches/thd_post.py"}
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(msg):
    sys.stderr.write(f"wells: {msg}\n")
    sys.exit(1)


def subckt(text, name):
    """The lines of subcircuit NAME in a netlist's text (continuations joined as they stand)."""
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not m:
        fail(f"no subcircuit {name}")
    return m.group(0)


def figures(text, where):
    out = {}
    for ln in text.splitlines():
        m = LINE.match(ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    if not out:
        fail(f"{where}: no figure printed")
    return out


def post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    proc = subprocess.run([sys.executable, POSTS[bench]], env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        fail(f"{folder}: the post script failed: {proc.stdout.strip()[-300:]}")
    return figures(proc.stdout, folder)


def main():
    if len(sys.argv) != 3:
        fail("usage: tools/wells.py RUN WELLS_NETLIST")
    run, wells = sys.argv[1], sys.argv[2]
    cell = subckt(open(wells).read(), "cdta")
    if "parasitic__diode_pw2dn" not in cell:
        fail(f"{wells} holds no well diode")
    rows, bad, count = [], [], 0
    for bench in POSTS:
        top = os.path.join(run, "spec", bench)
        if not os.path.isdir(top):
            fail(f"no runs of {bench} in {top}")
        for corner in sorted(os.listdir(top)):
            plain = os.path.join(top, corner)
            if not os.path.exists(os.path.join(plain, "run.sp")):
                continue
            diodes = os.path.join(run, "wells", bench, corner)
            shutil.rmtree(diodes, ignore_errors=True)
            shutil.copytree(plain, diodes, ignore=shutil.ignore_patterns("*.txt", "*.log"))
            cells = os.path.join(diodes, "cells.spice")
            text = open(cells).read()
            old = subckt(text, "cdta")
            open(cells, "w").write(text.replace(old, cell))
            # the kit's ngspice settings (BSIM compatibility mode for nf and W), as signoff's runs have
            shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                                         "spinit"), os.path.join(diodes, ".spiceinit"))
            proc = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=diodes,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            log = open(os.path.join(diodes, "run.log")).read()
            if proc.returncode != 0 or re.search(r"^error|fatal", log, re.M | re.I):
                fail(f"{diodes}: ngspice failed (exit {proc.returncode})")
            a, b = post(bench, plain), post(bench, diodes)
            count += 1
            for name in sorted(a):
                if name not in b:
                    fail(f"{diodes}: {name} missing")
                if name not in SHIFT:
                    fail(f"{diodes}: no allowed shift for {name}")
                d = b[name] - a[name]
                ok = abs(d) <= SHIFT[name]
                rows.append((bench, corner, name, a[name], b[name], d, ok))
                if not ok:
                    bad.append(f"{bench} {corner} {name}")
    if count == 0:
        fail(f"no run found in {run}")
    print("| bench | corner | figure | extraction | with the well junctions | shift | within |")
    print("|---|---|---|---|---|---|---|")
    for bench, corner, name, x, y, d, ok in rows:
        print(f"| {bench} | {corner} | {name} | {x:.4g} | {y:.4g} | {d:+.3g} | "
              f"{'yes' if ok else 'NO'} (<= {SHIFT[name]:g}) |")
    print(f"{count} runs on both netlists; {len(bad)} figures moved beyond their allowed shift")
    if bad:
        fail("the well junctions move " + ", ".join(bad))


if __name__ == "__main__":
    main()
