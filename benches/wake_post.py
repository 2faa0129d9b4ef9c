"""wake bench, after the run: the time after the code's step from 0 to 16 at which the 1 MHz
tone's gain, taken over each whole period, stays within 1 dB of its static value (the mean
of the last 10 periods, 40-50 us). Fails when the tone never settles, or when the settled
filter does not pass the tone (static gain below -3 dB)."""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

T_STEP, T_REF, T_END, A_IN = 10e-6, 40e-6, 50e-6, 10e-6
d = meas.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"), ["iload"])
t, i = d["scale"], d["iload"]
ref = meas.tone(t, i, 1e6, T_REF, 10)
gain = 20 * math.log10(ref / A_IN) if ref > 0 else float("-inf")
print(f"gain_static_db = {gain:.4f}")
if gain < -3:
    sys.exit(f"wake: the filter does not pass the tone after the step (gain {gain:.2f} dB)")
off = meas.tone(t, i, 1e6, 4e-6, 5)
print(f"gain_off_db = {20 * math.log10(max(off, 1e-15) / A_IN):.2f}")
try:
    w = meas.tone_settle_time(t, i, 1e6, T_STEP, T_REF, ref, 1.0)
except meas.MeasError as err:
    sys.exit(f"wake: the tone's gain never stays within 1 dB of its static value ({err})")
print(f"wake_us = {w * 1e6:.3f}")
