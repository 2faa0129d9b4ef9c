"""quad bench, after each run: gm at rest, linear range, monotonic, gm(-40 C)/gm(85 C)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

run = os.environ["SIGNOFF_DIR"]
d = meas.read_wrdata(os.path.join(run, "quad_dc.txt"), ["ix", "vq"])
v, ix, vzq = d["scale"], d["ix"], float(d["vq"][0])
gm = meas.slope_at(v, ix, vzq)
print(f"vzq_mv = {vzq * 1000:.2f}")
print(f"gm_us = {gm * 1e6:.3f}")
print(f"ix_rest_ua = {float(np.interp(vzq, v, ix)) * 1e6:.3f}")
print(f"lin_range_mv = {meas.linear_range(v, ix, vzq) * 1000:.2f}")
print(f"monotonic = {1 if meas.monotonic(v, ix) else 0}")
gms = {}
for name in ("cold", "hot"):
    t = meas.read_wrdata(os.path.join(run, f"quad_{name}.txt"), ["ix", "vq"])
    gms[name] = meas.slope_at(t["scale"], t["ix"], float(t["vq"][0]))
    print(f"gm_{name}_us = {gms[name] * 1e6:.3f}")
print(f"gm_temp_ratio = {gms['cold'] / gms['hot']:.4f}")
