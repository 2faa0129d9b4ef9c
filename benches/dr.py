"""dr bench: dynamic range at 1 MHz.

Output noise: .noise on the load current, sensed by a 0 V source and a CCVS so
that the load resistor's own noise is not counted (the 20 kOhm source stays
noisy); swept to 10 MHz and integrated from 10 kHz to 5 MHz. The 1%-THD
amplitude: at most six transient runs, bisecting the input's peak between 10
and 160 uA; the bench fails when that range does not bracket 1 %. DR is the rms
output at that amplitude over the rms noise. (ngspice's devices are silent in a
transient; the noise comes from .noise alone.)
"""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402

NOMINAL = 16

cb.run("dr_noise", cb.sources(NOMINAL) + ["isig vcm iin dc 0 ac 1"],
       ["noise v(nsense) isig dec 50 10k 10meg 1",
        "setplot noise1",
        "let onoise = onoise_spectrum",
        "wrdata dr_noise.txt onoise"])
nz = meas.read_wrdata(os.path.join(cb.RUN, "dr_noise.txt"), ["onoise"])
noise = meas.integrated_noise(nz["scale"], nz["onoise"], 10e3, 5e6)

runs = []


def thd_at(peak):
    k = len(runs)
    cb.run(f"dr_tran{k}", cb.sources(NOMINAL) + [f"isig vcm iin dc 0 sin(0 {peak:.6e} 1meg)",
                                                 ".options reltol=1e-4", ".save i(vsense)"],
           ["tran 1n 12u 3.9u 1n", "let iload = i(vsense)", f"wrdata dr_tran{k}.txt iload"])
    d = meas.read_wrdata(os.path.join(cb.RUN, f"dr_tran{k}.txt"), ["iload"])
    thd = meas.thd_pct(d["scale"], d["iload"], 1e6, 4e-6, 8)
    out = meas.tone(d["scale"], d["iload"], 1e6, 4e-6, 8)
    runs.append((peak, thd, out / peak))
    print(f"# run {k}: input {peak * 1e6:.2f} uA peak, output {out * 1e6:.2f} uA peak, THD {thd:.4f} %")
    return thd


a_in, n = meas.bisect_threshold(thd_at, 10e-6, 160e-6, 1.0, runs=6)
# the output's amplitude at that point: the input's, times the 1 MHz gain of the nearest run
gain = min(runs, key=lambda r: abs(math.log(r[0] / a_in)))[2]
a_out = a_in * gain
print(f"noise_na = {noise * 1e9:.3f}")
print(f"a1pct_ua = {a_out * 1e6:.3f}")
print(f"dr_db = {meas.dr_db(a_out, noise):.3f}")
print(f"dr_runs = {n}")
