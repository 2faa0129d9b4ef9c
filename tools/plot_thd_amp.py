"""Draw docs/thd_amplitude.png: THD of the load current against the input's peak amplitude at
1 MHz at the four corners, from the model (four Verilog-A CDTA models in the ladder), with the
1 % line of the dynamic-range row.

The records file: lines starting with '#' are comments; every other non-blank line holds the
whitespace-separated columns
    corner amp_ua thd_pct hd2_dbc hd3_dbc
with corner one of tt, ss_cold, ss_hot, ff_cold and amp_ua the input's peak in uA. Only
thd_pct is drawn; hd2_dbc and hd3_dbc are checked as numbers. Every corner needs at least two
amplitudes.

The run's name is the records file's first line, as tools/records.py writes it
("# make records of ...; ..."). A second file of the same format, the transistor filter's
records, adds its points at each corner for comparison.

usage: python3 tools/plot_thd_amp.py RECORDS_FILE [TRANSISTOR_RECORDS_FILE]
"""
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_folder import CORNERS, fail  # noqa: E402


def read_records(path):
    """corner -> sorted list of (amp_ua, thd_pct)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        fail(f"cannot read {path}: {err}")
    rec = {c: [] for c in CORNERS}
    for k, ln in enumerate(lines, start=1):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        parts = ln.split()
        if len(parts) != 5:
            fail(f"{path}:{k}: {len(parts)} columns, want corner amp_ua thd_pct hd2_dbc hd3_dbc")
        if parts[0] not in rec:
            fail(f"{path}:{k}: corner {parts[0]!r} is not one of {', '.join(CORNERS)}")
        try:
            amp, thd, hd2, hd3 = (float(p) for p in parts[1:])
        except ValueError:
            fail(f"{path}:{k}: not a number: {ln!r}")
        if not all(math.isfinite(v) for v in (amp, thd, hd2, hd3)) or amp <= 0 or thd <= 0:
            fail(f"{path}:{k}: amp_ua and thd_pct must be finite and positive: {ln!r}")
        rec[parts[0]].append((amp, thd))
    short = [c for c in CORNERS if len(rec[c]) < 2]
    if short:
        fail(f"{path}: fewer than two amplitudes at {', '.join(short)}")
    return {c: sorted(v) for c, v in rec.items()}


def run_name(path):
    """The run that wrote the records: the first line, '# RUN; ...'."""
    first = open(path).readline()
    if not first.startswith("# ") or ";" not in first:
        fail(f"{path}: the first line does not name its run ('# RUN; ...')")
    return first[2:].split(";")[0].strip()


def main(path, tr_path=None):
    rec = read_records(path)
    run = run_name(path)
    tr = read_records(tr_path) if tr_path else None
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, c in enumerate(CORNERS):
        amp, thd = zip(*rec[c])
        ax.semilogy(amp, thd, marker=".", ms=4, lw=1, color=f"C{k}", label=f"{c}, model")
        if tr:
            amp, thd = zip(*tr[c])
            ax.semilogy(amp, thd, marker="x", ms=5, lw=0, color=f"C{k}", label=f"{c}, transistors")
    ax.axhline(1.0, color="0.4", lw=0.8, ls="--", label="1 % THD")
    ax.set_xlabel("input amplitude (uA peak), 1 MHz")
    ax.set_ylabel("THD of the load current (%)")
    ax.set_title("pawl-ladder THD at 1 MHz: lines from the model (the Verilog-A CDTA model in the\n"
                 f"ladder), crosses from the transistors (extracted cdta) ({run})", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower right", ncol=2)
    fig.tight_layout()
    fig.savefig("docs/thd_amplitude.png")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        fail("usage: python3 tools/plot_thd_amp.py RECORDS_FILE [TRANSISTOR_RECORDS_FILE]")
    main(*sys.argv[1:])
