"""ac bench, after each run: gain, -3 dB frequency, 20 MHz attenuation, passband peak, the largest
deviation from an ideal 4th-order Butterworth at the measured -3 dB frequency (DC to 2 x f3db),
and the stopband floor (the largest response from 30 to 100 MHz relative to DC)."""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

d = meas.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "ac.txt"), ["mag_db"])
f, m = d["scale"], d["mag_db"]
print(f"gain_dc_db = {meas.gain_db(f, m):.4f}")
print(f"f3db_mhz = {meas.f3db(f, m) / 1e6:.4f}")
print(f"atten_20m_db = {meas.atten_db(f, m, 20e6):.3f}")
print(f"peak_db = {meas.peak_db(f, m):.4f}")
print(f"shape_dev_db = {meas.shape_dev_db(f, m, order=4, span=2.0):.4f}")
print(f"floor_db = {meas.floor_db(f, m, 30e6, 100e6):.3f}")
