"""startup bench, after each run: the longer time, over both ramps, from the ramp's end until
the vdd current stays within 2 % of its settled value (the fast run's last 2 us)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

run = os.environ["SIGNOFF_DIR"]
fast = meas.read_wrdata(os.path.join(run, "startup_fast.txt"), ["idd"])
slow = meas.read_wrdata(os.path.join(run, "startup_slow.txt"), ["idd"])
tf, idf = fast["scale"], fast["idd"]
settled = float(np.mean(idf[tf >= tf[-1] - 2e-6]))
s_fast = meas.settle_time(tf, idf, settled, 0.02, 100e-9)
s_slow = meas.settle_time(slow["scale"], slow["idd"], settled, 0.02, 100e-6)
print(f"idd_settled_ua = {settled * 1e6:.3f}")
print(f"settle_fast_us = {s_fast * 1e6:.4f}")
print(f"settle_slow_us = {s_slow * 1e6:.4f}")
print(f"settle_us = {max(s_fast, s_slow) * 1e6:.4f}")
