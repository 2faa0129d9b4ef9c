"""Measurement code of pawl-ladder: gain, -3 dB frequency, attenuation, the shape against a
Butterworth, the stopband floor, THD and two-tone IM3 by FFT, the 1%-THD amplitude,
integrated noise, the per-device noise table and the model's fit (cubics, a node's RC
branch), from ngspice output.

Every function raises MeasError when its input is missing, garbled or does not
hold the answer asked for; none returns a guess.
"""
from .core import (MeasError, read_wrdata, interp_db, gain_db, f3db, atten_db, peak_db,
                   butterworth_db, shape_dev_db, floor_db,
                   uniform, spectrum, tone, thd_pct, spur_dbc, im3_dbc, cubic_fit, rc_branch,
                   overshoot_pct, settle_time, tone_settle_time,
                   slope_at, linear_range, monotonic, integrated_noise,
                   read_noise_totals, read_subckts, noise_by_role,
                   dr_db, bisect_threshold)

__all__ = ["MeasError", "read_wrdata", "interp_db", "gain_db", "f3db", "atten_db", "peak_db",
           "butterworth_db", "shape_dev_db", "floor_db",
           "uniform", "spectrum", "tone", "thd_pct", "spur_dbc", "im3_dbc", "cubic_fit", "rc_branch",
           "overshoot_pct", "settle_time", "tone_settle_time",
           "slope_at", "linear_range", "monotonic", "integrated_noise",
           "read_noise_totals", "read_subckts", "noise_by_role", "dr_db",
           "bisect_threshold"]
