"""func bench, after each run: gain at 1 MHz and the largest other component up to 50 MHz."""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

d = meas.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "func.txt"), ["iload"])
t, i = d["scale"], d["iload"]
# 8 whole periods of 1 MHz from 5 us, after the 1 us ramp and 4 us of settling
a1 = meas.tone(t, i, 1e6, 5e-6, 8)
print(f"gain_1m_db = {20 * math.log10(a1 / 10e-6):.4f}")
print(f"spur_dbc = {meas.spur_dbc(t, i, 1e6, 1e6, 5e-6, 8, 50e6):.3f}")
