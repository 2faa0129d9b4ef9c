#!/usr/bin/env python3
"""Records too long for CI, from the Verilog-A model (make records), outside CI.

For each corner, `signoff sim signoff/pawl_ladder.toml model --corner C` fits the model
on the cells and leaves its decks in build/records/C/ (the model's ladder with the
fitted cards, and the transistor filter's deck). From those decks this writes:

  docs/records/thd_amplitude.txt     the model's THD, HD2 and HD3 at 1 MHz for inputs of
                                     10-120 uA peak, every corner
  docs/records/thd_transistors.txt   the transistor filter's (extracted cdta) at 10, 30, 60
                                     and 120 uA, the same corners: where the model departs
  docs/records/two_tone.txt          the model's long two-tone run: 15 uA peak at 0.9 and
                                     1.1 MHz, 20 periods of 100 kHz after 2 us; IM3, IM5
  docs/two_tone.png                  its spectra

Every run is made; a run that fails is written into its file as a failed line, and the
target fails at the end. Usage: tools/records.py [CORNER ...] (default: the four).
"""
import datetime
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
AMPS_MODEL = [10, 20, 30, 45, 60, 80, 100, 120]      # uA peak
AMPS_TR = [10, 30, 60, 120]
F0 = 1e6
F1, F2, BASE, TONE = 0.9e6, 1.1e6, 0.1e6, 15e-6
TT0, TT_PERIODS = 2e-6, 20


def utc():
    return datetime.datetime.now(datetime.timezone.utc)


def _deck(template, name, source_lines, control):
    """A copy of a deck of the model bench's run with its own source and control lines."""
    text = open(template).read()
    head, _, _ = text.partition("\nisig ")
    if not _:
        raise meas.MeasError(f"{template}: no isig line")
    pre = head.split("\n")
    return "\n".join(pre + source_lines + [".control", "set num_threads=1", "set wr_singlescale",
                                            "set wr_vecnames"] + control + [".endc", ".end", ""])


def _ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(folder, f"{name}.log")
    proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder, stdout=subprocess.DEVNULL,
                          stderr=subprocess.STDOUT, timeout=3600)
    text = open(log).read() if os.path.exists(log) else ""
    bad = [ln for ln in text.splitlines() if ln.lower().startswith("error") or "fatal" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise meas.MeasError(f"ngspice {name} failed (exit {proc.returncode}): {bad[:2]}")


def _harmonics(t, x):
    _, y = meas.uniform(t, x, 4e-6, 8, F0)
    freq, amp = meas.spectrum(y, F0 * 256)
    a = [amp[8 * k] for k in range(1, 4)]
    return (meas.thd_pct(t, x, F0, 4e-6, 8), 20 * math.log10(a[1] / a[0]), 20 * math.log10(a[2] / a[0]))


def thd_run(folder, template, tag, amp, opts):
    name = f"{tag}_thd_{amp}u"
    deck = _deck(template, name, [f"isig vcm iin dc 0 sin(0 {amp}u 1meg)"] + opts + [".save i(vsense)"],
                 ["tran 1n 12u 3.9u 1n", "let iload = i(vsense)", f"wrdata {name}.txt iload"])
    _ngspice(folder, name, deck)
    d = meas.read_wrdata(os.path.join(folder, f"{name}.txt"), ["iload"])
    return _harmonics(d["scale"], d["iload"])


def two_tone(folder, template):
    t_end = TT0 + TT_PERIODS / BASE
    deck = _deck(template, "two_tone", [f"isig1 vcm iin dc 0 sin(0 {TONE} {F1})",
                                        f"isig2 vcm iin dc 0 sin(0 {TONE} {F2})",
                                        ".options reltol=1e-6 abstol=1e-14", ".save i(vsense)"],
                 [f"tran 2n {t_end} 0 2n", "let iload = i(vsense)", "wrdata two_tone.txt iload"])
    _ngspice(folder, "two_tone", deck)
    d = meas.read_wrdata(os.path.join(folder, "two_tone.txt"), ["iload"])
    t, x = d["scale"], d["iload"]
    _, y = meas.uniform(t, x, TT0, TT_PERIODS, BASE)
    freq, amp = meas.spectrum(y, BASE * 256)
    tone = min(amp[int(round(f / (BASE / TT_PERIODS)))] for f in (F1, F2))
    im5 = max(amp[int(round(f / (BASE / TT_PERIODS)))] for f in (3 * F1 - 2 * F2, 3 * F2 - 2 * F1))
    return {"im3_dbc": meas.im3_dbc(t, x, F1, F2, BASE, TT0, TT_PERIODS),
            "im5_dbc": 20 * math.log10(im5 / tone), "tone_ua": tone * 1e6, "freq": freq, "amp": amp}


def corner_records(corner):
    folder = os.path.join(ROOT, "build", "records", corner)
    out = {"corner": corner, "model": [], "tr": [], "failed": []}
    proc = subprocess.run(["signoff", "sim", "signoff/pawl_ladder.toml", "model", "--corner", corner,
                           "--samples", "0", "-j", "1", "--out", folder], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run = os.path.join(folder, "spec", "model", corner)
    # the bench's own figures (signoff's summary line cuts the list short)
    log = os.path.join(run, "command.log")
    m = re.search(r"^f3db_err_pct = (\S+)", open(log).read(), re.M) if os.path.exists(log) else None
    out["fit"] = proc.stdout.strip().splitlines()[0] if proc.stdout.strip() else ""
    model_deck, tr_deck = os.path.join(run, "model_thd.sp"), os.path.join(run, "model_tr_ac.sp")
    if not m or not os.path.exists(model_deck):
        out["failed"].append(f"{corner}: the model bench gave no fit: {proc.stdout.strip()[-300:]}")
        return out
    out["f3db_err_pct"] = float(m.group(1).rstrip(","))
    for amp in AMPS_MODEL:
        try:
            out["model"].append((amp,) + thd_run(run, model_deck, "model", amp,
                                                 [".options reltol=1e-6 abstol=1e-14"]))
        except (meas.MeasError, subprocess.TimeoutExpired) as err:
            out["failed"].append(f"{corner} model {amp} uA: {err}")
    for amp in AMPS_TR:
        try:
            out["tr"].append((amp,) + thd_run(run, tr_deck, "tr", amp, [".options reltol=1e-4"]))
        except (meas.MeasError, subprocess.TimeoutExpired) as err:
            out["failed"].append(f"{corner} transistors {amp} uA: {err}")
    try:
        out["two_tone"] = two_tone(run, model_deck)
    except (meas.MeasError, subprocess.TimeoutExpired) as err:
        out["failed"].append(f"{corner} two-tone: {err}")
    return out


def main():
    corners = sys.argv[1:] or CORNERS
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        sys.exit(f"unknown corner {bad}: one of {CORNERS}")
    t0 = utc()
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(corner_records, corners))
    t1 = utc()
    run = f"make records of {t0:%Y-%m-%d}, {t0:%H:%M}-{t1:%H:%M} UTC"
    failed = [f for r in results for f in r["failed"]]
    os.makedirs(os.path.join(ROOT, "docs", "records"), exist_ok=True)
    head = [f"# {run}; written by tools/records.py (generated: edit the tool, not this file)",
            "# extracted cdta, pbias and qref from the schematic; the model fitted at each corner by the model bench"]

    for key, rel, what, tag in (
            ("model", "thd_amplitude.txt", "the model's THD of the load current, 1 MHz input, 8 periods after 3.9 us",
             " model "),
            ("tr", "thd_transistors.txt", "the transistor filter's THD, the same input and window (reltol 1e-4)",
             "transistors")):
        lines = head + [f"# {what}", "# corner amp_ua thd_pct hd2_dbc hd3_dbc"]
        for r in results:
            lines += [f"{r['corner']} {a} {thd:.4f} {h2:.2f} {h3:.2f}" for a, thd, h2, h3 in r[key]]
        lines += [f"# failed: {f}" for f in failed if tag in f]
        _write(f"docs/records/{rel}", lines)

    lines = head + [f"# the model's two-tone run: {TONE * 1e6:g} uA peak at {F1 / 1e6:g} and {F2 / 1e6:g} MHz, "
                    f"{TT_PERIODS} periods of {BASE / 1e3:g} kHz after {TT0 * 1e6:g} us",
                    "# corner model_f3db_err_pct tone_ua im3_dbc im5_dbc"]
    for r in results:
        if "two_tone" in r:
            tt = r["two_tone"]
            lines.append(f"{r['corner']} {r['f3db_err_pct']:.3f} {tt['tone_ua']:.3f} {tt['im3_dbc']:.2f} {tt['im5_dbc']:.2f}")
    lines += [f"# failed: {f}" for f in failed if "two-tone" in f or "no fit" in f]
    _write("docs/records/two_tone.txt", lines)
    _plot([r for r in results if "two_tone" in r], run)
    for f in failed:
        print(f"failed: {f}")
    print(f"{run}: {len(failed)} failed")
    sys.exit(1 if failed else 0)


def _write(rel, lines):
    with open(os.path.join(ROOT, rel), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"wrote {rel}")


def _plot(results, run):
    if not results:
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 4.0), dpi=100, sharex=True, sharey=True)
    for ax, r in zip(axes.flat, results):
        tt = r["two_tone"]
        ref = max(tt["amp"])
        db = 20 * np.log10(np.maximum(tt["amp"], ref * 1e-9) / ref)
        ax.plot(tt["freq"] / 1e6, db, lw=0.6)
        ax.set_title(f"{r['corner']}: IM3 {tt['im3_dbc']:.1f} dBc", fontsize=8)
        ax.set_xlim(0, 4)
        ax.set_ylim(-140, 5)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    for ax in axes[1]:
        ax.set_xlabel("frequency (MHz)", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel("dBc", fontsize=8)
    fig.suptitle(f"model: two tones of 15 uA at 0.9 and 1.1 MHz ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "two_tone.png"))


if __name__ == "__main__":
    main()
