"""Measurement code of pawl-ladder: gain, -3 dB frequency, attenuation, THD by FFT,
the 1%-THD amplitude and integrated noise, from ngspice output.

Every function raises MeasError when its input is missing, garbled or does not
hold the answer asked for; none returns a guess.
"""
from .core import (MeasError, read_wrdata, interp_db, gain_db, f3db, atten_db, peak_db,
                   uniform, spectrum, tone, thd_pct, spur_dbc, overshoot_pct, settle_time,
                   slope_at, linear_range, monotonic, integrated_noise,
                   dr_db, bisect_threshold)

__all__ = ["MeasError", "read_wrdata", "interp_db", "gain_db", "f3db", "atten_db", "peak_db",
           "uniform", "spectrum", "tone", "thd_pct", "spur_dbc", "overshoot_pct", "settle_time",
           "slope_at", "linear_range", "monotonic", "integrated_noise", "dr_db",
           "bisect_threshold"]
