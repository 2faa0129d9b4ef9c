"""Draw docs/fc_vs_code.png: the -3 dB frequency against the 5-bit bias code (1..31) at the four
corners, from the lines "# code N: f3db X MHz" that a signoff run's trim bench prints into its
command.log, with the 3.5-6.5 MHz window of the f3db row and the 5 MHz target. A code with
"no -3 dB point" is left out of its curve; a log without a line for every code is refused.

usage: python3 tools/plot_trim.py FOLDER "RUN NAME"
FOLDER: a run's spec folder holding trim/<corner>/command.log, or one of the other layouts
that tools/run_folder.py lists.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_folder import CORNERS, corner_files, fail  # noqa: E402

CODES = range(1, 32)
LINE = re.compile(r"^# code\s*(\d+): (?:f3db ([-+0-9.eE]+) MHz|no -3 dB point)")


def read_codes(path):
    """code -> f3db in MHz from one trim log; a code without a -3 dB point is absent."""
    fc, seen = {}, set()
    for ln in open(path).read().splitlines():
        m = LINE.match(ln.strip())
        if m:
            code = int(m.group(1))
            seen.add(code)
            if m.group(2) is not None:
                fc[code] = float(m.group(2))
    lost = [c for c in CODES if c not in seen]
    if lost:
        fail(f"{path}: no '# code N' line for code(s) {', '.join(map(str, lost))}")
    if not fc:
        fail(f"{path}: no code gives a -3 dB point")
    return fc


def main(folder, run):
    paths = corner_files(folder, "trim", "command.log")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.axhspan(3.5, 6.5, color="0.9", lw=0, label="f3db row: 3.5-6.5 MHz")
    ax.axhline(5.0, color="0.4", lw=0.8, ls="--", label="5 MHz target")
    ax.axvline(16, color="0.6", lw=0.8, ls=":")
    # each corner's code nearest 5 MHz, as the trim bench chooses it, is circled
    for c in CORNERS:
        fc = read_codes(paths[c])
        codes = sorted(fc)
        best = min(codes, key=lambda k: abs(fc[k] - 5.0))
        line, = ax.plot(codes, [fc[k] for k in codes], marker=".", ms=4, lw=1,
                        label=f"{c}: {min(fc.values()):.2f}-{max(fc.values()):.2f} MHz, "
                              f"code {best} gives {fc[best]:.2f}")
        ax.plot([best], [fc[best]], "o", mfc="none", color=line.get_color(), ms=7)
    ax.set_xlim(0, 32)
    ax.set_xticks([1, 4, 8, 12, 16, 20, 24, 28, 31])
    ax.set_xlabel("bias code (code4..code0); 16 is nominal")
    ax.set_ylabel("-3 dB frequency (MHz)")
    ax.set_title(f"pawl-ladder cutoff against bias code, extracted cdta\n({run})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig("docs/fc_vs_code.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not sys.argv[2].strip():
        fail('usage: python3 tools/plot_trim.py FOLDER "RUN NAME"')
    main(sys.argv[1], sys.argv[2])
