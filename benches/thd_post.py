"""thd bench, after each run: THD of the load current by FFT over 8 whole periods, and its
second and third harmonics apart (percent of the fundamental)."""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

d = meas.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "thd.txt"), ["iload"])
print(f"thd_pct = {meas.thd_pct(d['scale'], d['iload'], 1e6, 4e-6, 8):.4f}")
fund = meas.tone(d["scale"], d["iload"], 1e6, 4e-6, 8)
for k in (2, 3):
    hk = meas.tone(d["scale"], d["iload"], k * 1e6, 4e-6, 8, f_base=1e6)
    print(f"hd{k}_pct = {100 * hk / fund:.4f}")
