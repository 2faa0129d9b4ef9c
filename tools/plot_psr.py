"""Draw docs/psr.png, the datasheet's supply-rejection curve: the load current per volt of ripple
on vdd at the four corners, from a run's psr bench (code 16, vcm and iref quiet).

usage: python3 tools/plot_psr.py build/signoff/pawl_ladder/spec/psr "RUN NAME"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def at(f, y, f0):
    """y at f0, linear between the two nearest points"""
    for k in range(1, len(f)):
        if f[k] >= f0:
            t = (f0 - f[k - 1]) / (f[k] - f[k - 1])
            return y[k - 1] + t * (y[k] - y[k - 1])
    return y[-1]


def main(folder, run):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for c in CORNERS:
        d = meas.read_wrdata(os.path.join(folder, c, "psr.txt"), ["psr_uav"])
        f, y = d["scale"], d["psr_uav"]
        ax.loglog(f, y, label=f"{c}: {at(f, y, 1e4):.2f} uA/V at 10 kHz, {at(f, y, 1e6):.2f} at 1 MHz")
    ax.axhline(5, color="0.6", lw=0.8, ls=":")
    ax.axvline(1e4, color="0.6", lw=0.8, ls=":")
    ax.axvline(1e6, color="0.6", lw=0.8, ls=":")
    ax.set_xlim(1e3, 1e8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("load current per volt of vdd (uA/V)")
    ax.set_title(f"pawl-ladder supply rejection, code 16 ({run})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig("docs/psr.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
