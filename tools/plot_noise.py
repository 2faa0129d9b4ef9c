"""Draw docs/noise_density.png: the output noise current density at the four corners, from a
signoff run's dr bench (ngspice .noise on the load current, 1 V per A through the sensing
CCVS, so the file's V/rtHz is A/rtHz). The legend gives each corner's noise integrated from
10 kHz to 5 MHz, the band of the dynamic-range row.

usage: python3 tools/plot_noise.py FOLDER "RUN NAME"
FOLDER: a run's spec folder holding dr/<corner>/dr_noise.txt, or one of the other layouts
that tools/run_folder.py lists.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from run_folder import CORNERS, corner_files, fail  # noqa: E402

F1, F2 = 10e3, 5e6  # the dynamic-range row's noise band


def main(folder, run):
    paths = corner_files(folder, "dr", "dr_noise.txt")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for c in CORNERS:
        try:
            d = meas.read_wrdata(paths[c], ["onoise"])
            rms = meas.integrated_noise(d["scale"], d["onoise"], F1, F2)
        except meas.MeasError as err:
            fail(str(err))
        ax.loglog(d["scale"], d["onoise"], label=f"{c}: {rms * 1e9:.1f} nA rms, 10 kHz-5 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise current (A/sqrt(Hz))")
    ax.set_title(f"pawl-ladder output noise, extracted cdta, nominal code\n({run})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig("docs/noise_density.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not sys.argv[2].strip():
        fail('usage: python3 tools/plot_noise.py FOLDER "RUN NAME"')
    main(sys.argv[1], sys.argv[2])
