"""Shared by the command benches (dr, trim, model, im3): write a deck around the filter and run ngspice.

A deck is the corner's header and the cells that signoff hands over
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, the drawn cdta among them), the filter's level, the
bench's drive and load (dut.spice), then the bench's own lines. Each run has
its own deck and log in $SIGNOFF_DIR; a run that fails stops the bench.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
VCM = float(os.environ["SIGNOFF_VCM"])


def sources(code):
    """Supply, mid-rail, reference current and the 5-bit code as static bench sources."""
    lines = [f"vdd vdd 0 {VDD}", f"vvcm vcm 0 {VCM}", "iiref iref 0 20u"]
    for bit in range(5):
        level = VDD if (code >> bit) & 1 else 0
        lines.append(f"vc{bit} code{bit} 0 {level}")
    return lines


# the netlists every deck includes after the corner's header: the cells signoff hands over
# (the drawn cdta among them), the SPICE level above them, and the bench's drive and load
NETLISTS = [os.environ["SIGNOFF_NETLIST"],
            f"{ROOT}/spice/pawl_ladder.spice",
            f"{ROOT}/benches/dut.spice"]


def run(name, body, control, netlists=None):
    """Run one ngspice deck named NAME in the run folder; return its log text.

    NETLISTS follow the corner's header unless the bench names its own list (the model's
    fit holds single cells, and its ladder takes the model in place of the cells)."""
    deck = [f"* {name}", f".include {os.environ['SIGNOFF_HEADER']}"]
    deck += [f".include {path}" for path in (NETLISTS if netlists is None else netlists)]
    deck += body
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    deck += control
    deck += [".endc", ".end", ""]
    # the kit's ngspice settings (BSIM compatibility mode for nf and W), as signoff's own runs have
    shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "spinit"),
                    os.path.join(RUN, ".spiceinit"))
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(deck))
    log = os.path.join(RUN, f"{name}.log")
    proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=RUN,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
    text = open(log).read() if os.path.exists(log) else ""
    bad = [ln for ln in text.splitlines() if ln.lower().startswith("error") or "fatal" in ln.lower()]
    if proc.returncode != 0 or bad:
        sys.stderr.write(f"ngspice run {name} failed (exit {proc.returncode}): {bad[:3]}\n")
        sys.exit(1)
    return text
