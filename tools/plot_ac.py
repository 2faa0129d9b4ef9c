"""Draw docs/ac_response.png, the datasheet's main curve: the load current over the source
current at the four corners, from a signoff run's ac bench (extracted cdta).

usage: python3 tools/plot_ac.py build/signoff/pawl_ladder/spec/ac "RUN NAME"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def main(folder, run):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for c in CORNERS:
        d = meas.read_wrdata(os.path.join(folder, c, "ac.txt"), ["mag_db"])
        ax.semilogx(d["scale"], d["mag_db"], label=f"{c}: f3db {meas.f3db(d['scale'], d['mag_db']) / 1e6:.2f} MHz")
    ax.axhline(-3.01, color="0.6", lw=0.8, ls=":")
    ax.axvline(20e6, color="0.6", lw=0.8, ls=":")
    ax.set_xlim(1e5, 1e8)
    ax.set_ylim(-80, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Iout / Iin (dB)")
    ax.set_title(f"pawl-ladder, extracted cdta, nominal code ({run})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig("docs/ac_response.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
