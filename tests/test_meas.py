"""Tests of the measurement code on signals with known answers."""
import math
import os

import numpy as np
import pytest

import meas
from meas import MeasError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FC_RC = 1 / (2 * math.pi * 1e3 * 1e-9)          # 159.155 kHz


def rc_response(f, fc=FC_RC, order=1):
    h = 1 / (1 + 1j * np.asarray(f) / fc) ** order
    return 20 * np.log10(np.abs(h))


# ------------------------------------------------------------ reading

def test_read_rc_case():
    d = meas.read_wrdata(os.path.join(CASES, "ac_rc.txt"), ["mag_db", "phase_deg"])
    assert d["scale"][0] == 1e3
    assert d["mag_db"].size == 9
    assert meas.f3db(d["scale"], d["mag_db"]) == pytest.approx(FC_RC, rel=0.01)


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_short_row.txt", "no_such_file.txt"])
def test_read_bad_case_fails(name):
    with pytest.raises(MeasError):
        meas.read_wrdata(os.path.join(CASES, name), ["mag_db"])


def test_read_missing_vector_fails():
    with pytest.raises(MeasError):
        meas.read_wrdata(os.path.join(CASES, "ac_rc.txt"), ["gain"])


# ------------------------------------------------------------ AC

def test_f3db_of_rc():
    f = np.logspace(2, 8, 601)
    assert meas.f3db(f, rc_response(f)) == pytest.approx(FC_RC, rel=2e-3)


def test_f3db_catches_factor_two_and_order():
    f = np.logspace(2, 8, 601)
    # a second-order RC falls 3 dB at 0.6436 fc, not at fc
    assert meas.f3db(f, rc_response(f, order=2)) == pytest.approx(0.6436 * FC_RC, rel=3e-3)
    assert meas.f3db(f, rc_response(f, fc=2 * FC_RC)) == pytest.approx(2 * FC_RC, rel=2e-3)


def test_f3db_relative_to_dc_gain():
    f = np.logspace(2, 8, 601)
    assert meas.f3db(f, rc_response(f) - 6.0) == pytest.approx(FC_RC, rel=2e-3)


def test_f3db_never_falls_fails():
    f = np.logspace(2, 4, 21)
    with pytest.raises(MeasError):
        meas.f3db(f, rc_response(f))


def test_response_must_rise_in_frequency():
    f = np.logspace(2, 8, 61)[::-1]
    with pytest.raises(MeasError):
        meas.f3db(f, rc_response(f))


def test_gain_and_attenuation():
    f = np.logspace(2, 8, 601)
    m = rc_response(f) + 1.5
    assert meas.gain_db(f, m) == pytest.approx(1.5, abs=1e-4)
    # tenfold above fc a first-order lowpass is down 20.04 dB
    assert meas.atten_db(f, m, 10 * FC_RC) == pytest.approx(20.04, abs=0.02)
    assert meas.atten_db(f, m, 10 * FC_RC) > 0          # sign: lower is positive attenuation
    with pytest.raises(MeasError):
        meas.atten_db(f, m, 1e9)                          # outside the sweep


def test_peak_picks_the_larger_in_either_order():
    f = np.logspace(3, 8, 501)
    base = np.zeros_like(f)
    small = base + 0.3 * np.exp(-((np.log10(f) - 5) / 0.1) ** 2)
    large = base + 1.2 * np.exp(-((np.log10(f) - 6.5) / 0.1) ** 2)
    assert meas.peak_db(f, small + large) == pytest.approx(1.2, abs=0.01)
    large_first = base + 1.2 * np.exp(-((np.log10(f) - 5) / 0.1) ** 2)
    small_last = base + 0.3 * np.exp(-((np.log10(f) - 6.5) / 0.1) ** 2)
    assert meas.peak_db(f, large_first + small_last) == pytest.approx(1.2, abs=0.01)
    assert meas.peak_db(f, rc_response(f)) == 0.0


# ------------------------------------------------------------ transient

def sampled(f0, comps, periods=10, jitter=True):
    """A non-uniform time grid (as a transient's) over `periods` periods of f0."""
    n = periods * 400
    t = np.linspace(0, periods / f0, n)
    if jitter:
        rng = np.random.default_rng(7)
        t[1:-1] += rng.uniform(-0.2, 0.2, n - 2) * (t[1] - t[0])
    x = sum(a * np.sin(2 * np.pi * f * t + p) for f, a, p in comps)
    return t, x


def test_thd_known_harmonics():
    f0 = 1e6
    t, x = sampled(f0, [(f0, 30e-6, 0), (2 * f0, 0.15e-6, 0.3), (3 * f0, 0.3e-6, 1.0)])
    # sqrt(0.5^2 + 1^2) % = 1.118 %
    assert meas.thd_pct(t, x, f0, 0.0, 8) == pytest.approx(1.118, rel=0.01)


def test_thd_catches_factor_two_and_dc():
    f0 = 1e6
    t, x = sampled(f0, [(f0, 30e-6, 0), (3 * f0, 0.6e-6, 0)])
    assert meas.thd_pct(t, x + 5e-6, f0, 0.0, 8) == pytest.approx(2.0, rel=0.01)
    t, x = sampled(f0, [(f0, 60e-6, 0), (3 * f0, 0.6e-6, 0)])
    assert meas.thd_pct(t, x, f0, 0.0, 8) == pytest.approx(1.0, rel=0.01)


def test_thd_window_outside_run_fails():
    f0 = 1e6
    t, x = sampled(f0, [(f0, 1.0, 0)], periods=4)
    with pytest.raises(MeasError):
        meas.thd_pct(t, x, f0, 1e-6, 8)


def test_thd_garbled_waveform_fails():
    f0 = 1e6
    t, x = sampled(f0, [(f0, 1.0, 0)])
    x[100] = np.nan
    with pytest.raises(MeasError):
        meas.thd_pct(t, x, f0, 0.0, 8)
    with pytest.raises(MeasError):
        meas.thd_pct(t[::-1], x, f0, 0.0, 8)


def test_tone_amplitude():
    t, x = sampled(1e6, [(1e6, 10e-6, 0.2), (20e6, 0.5e-6, 0)], periods=10)
    assert meas.tone(t, x, 1e6, 0.0, 8) == pytest.approx(10e-6, rel=1e-3)
    assert meas.tone(t, x, 20e6, 0.0, 8, f_base=1e6) == pytest.approx(0.5e-6, rel=1e-2)


def test_spur_picks_the_larger_in_either_order():
    f0 = 1e6
    a = [(f0, 10e-6, 0), (7e6, 0.1e-6, 0), (20e6, 0.4e-6, 0)]
    b = [(f0, 10e-6, 0), (7e6, 0.4e-6, 0), (20e6, 0.1e-6, 0)]
    for comps in (a, b):
        t, x = sampled(f0, comps)
        assert meas.spur_dbc(t, x, f0, f0, 0.0, 8, 50e6) == pytest.approx(-27.96, abs=0.1)


def _two_tone(a_lo, a_hi, t):
    """Tones of 1.0 at 0.9 and 1.1 MHz, with products a_lo at 0.7 and a_hi at 1.3 MHz."""
    return (np.sin(2 * np.pi * 0.9e6 * t) + np.sin(2 * np.pi * 1.1e6 * t)
            + a_lo * np.sin(2 * np.pi * 0.7e6 * t) + a_hi * np.sin(2 * np.pi * 1.3e6 * t))


def test_im3_known_products_either_order():
    t = np.linspace(0, 20e-6, 40001)
    # the larger product counts, whichever side it is on: 0.01 is -40 dBc, 0.005 is -46
    for lo, hi in ((0.01, 0.005), (0.005, 0.01)):
        assert meas.im3_dbc(t, _two_tone(lo, hi, t), 0.9e6, 1.1e6, 0.1e6, 0.0, 2) == pytest.approx(-40.0, abs=0.05)
    # twice the product is 6 dB more; the smaller tone is the reference
    assert meas.im3_dbc(t, _two_tone(0.02, 0.0, t), 0.9e6, 1.1e6, 0.1e6, 0.0, 2) == pytest.approx(-33.98, abs=0.05)
    x = _two_tone(0.01, 0.0, t) - 0.5 * np.sin(2 * np.pi * 1.1e6 * t)
    assert meas.im3_dbc(t, x, 0.9e6, 1.1e6, 0.1e6, 0.0, 2) == pytest.approx(-33.98, abs=0.05)


def test_im3_bad_input_fails():
    t = np.linspace(0, 20e-6, 40001)
    with pytest.raises(MeasError):
        meas.im3_dbc(t, _two_tone(0.0, 0.0, t), 0.9e6, 1.1e6, 0.1e6, 0.0, 2)   # no products
    with pytest.raises(MeasError):
        meas.im3_dbc(t, _two_tone(0.01, 0.0, t), 1.1e6, 0.9e6, 0.1e6, 0.0, 2)  # tones swapped
    with pytest.raises(MeasError):
        meas.im3_dbc(t, _two_tone(0.01, 0.0, t), 0.9e6, 1.1e6, 0.1e6, 0.0, 3)  # window past the run
    with pytest.raises(MeasError):
        meas.im3_dbc(t, np.sin(2 * np.pi * 1.1e6 * t), 0.9e6, 1.1e6, 0.1e6, 0.0, 2)  # a tone missing


# ------------------------------------------------------------ the model's fit

def test_cubic_fit_known_coefficients_and_range():
    x = np.linspace(-0.15, 0.15, 301)
    y = 3e-6 + 250e-6 * x + 5e-6 * x ** 2 - 2e-4 * x ** 3
    c = meas.cubic_fit(x, y, 0.1)
    assert c["k1"] == pytest.approx(250e-6, rel=1e-6)
    assert c["k2"] == pytest.approx(5e-6, rel=1e-4)
    assert c["k3"] == pytest.approx(-2e-4, rel=1e-4)
    assert c["fit_rms_pct"] < 1e-6
    # the range counts: a bend outside +-0.1 does not reach the answer
    y2 = y + np.where(np.abs(x) > 0.1, 1e-3 * np.sign(x) * (np.abs(x) - 0.1), 0.0)
    assert meas.cubic_fit(x, y2, 0.1)["k1"] == pytest.approx(250e-6, rel=1e-6)
    assert meas.cubic_fit(x, y2, 0.15)["k1"] != pytest.approx(250e-6, rel=1e-3)


def test_cubic_fit_bad_input_fails():
    x = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasError):
        meas.cubic_fit(x, np.full_like(x, 1e-6), 0.1)       # does not move
    with pytest.raises(MeasError):
        meas.cubic_fit(x, x, 0.001)                          # too few points in range
    with pytest.raises(MeasError):
        meas.cubic_fit(x, x[:50], 0.1)                       # garbled: lengths differ


def _y_branch(f, c, cs, rs, g0=0.25e-6):
    w = 2 * math.pi * f
    return g0 + 1j * w * c + 1j * w * cs / (1 + 1j * w * rs * cs)


def test_rc_branch_recovers_a_known_branch():
    c, cs, rs = 1.42e-12, 0.72e-12, 75e3
    got = meas.rc_branch(_y_branch(10e3, c, cs, rs), 10e3, _y_branch(5e6, c, cs, rs), 5e6)
    assert got[0] == pytest.approx(c, rel=2e-3)
    assert got[1] == pytest.approx(cs, rel=5e-3)
    assert got[2] == pytest.approx(rs, rel=5e-3)
    # a plain capacitor has no branch
    plain = meas.rc_branch(_y_branch(10e3, 1e-12, 0, 1), 10e3, _y_branch(5e6, 1e-12, 0, 1), 5e6)
    assert plain[0] == pytest.approx(1e-12, rel=1e-6) and plain[1] == 0.0 and plain[2] is None


def test_rc_branch_bad_input_fails():
    y = _y_branch(5e6, 1e-12, 0.5e-12, 50e3)
    with pytest.raises(MeasError):
        meas.rc_branch(y, 5e6, y, 10e3)                      # frequencies swapped
    with pytest.raises(MeasError):
        meas.rc_branch(complex("nan"), 10e3, y, 5e6)         # garbled
    with pytest.raises(MeasError):
        meas.rc_branch(-1j * 1e-9, 10e3, -1j * 1e-6, 5e6)    # an inductive node


# ------------------------------------------------------------ noise and range

def test_integrated_white_noise():
    f = np.logspace(3, 8, 501)
    d = np.full_like(f, 10e-12)                            # 10 pA/rtHz
    expect = 10e-12 * math.sqrt(5e6 - 1e4)                # 22.34 nA
    assert meas.integrated_noise(f, d, 1e4, 5e6) == pytest.approx(expect, rel=1e-3)
    # twice the density is twice the rms, not four times
    assert meas.integrated_noise(f, 2 * d, 1e4, 5e6) == pytest.approx(2 * expect, rel=1e-3)


def test_integrated_noise_band_and_input():
    f = np.logspace(3, 8, 501)
    d = np.full_like(f, 10e-12)
    with pytest.raises(MeasError):
        meas.integrated_noise(f, d, 100.0, 5e6)             # band below the sweep
    bad = d.copy()
    bad[3] = -1e-12
    with pytest.raises(MeasError):
        meas.integrated_noise(f, bad, 1e4, 5e6)


def test_dr():
    # 45 uA peak is 31.82 uA rms; over 35 nA rms that is 59.17 dB
    assert meas.dr_db(45e-6, 35e-9) == pytest.approx(59.17, abs=0.01)
    with pytest.raises(MeasError):
        meas.dr_db(45e-6, 0.0)


def test_bisect_threshold_finds_and_counts():
    calls = []

    def thd(a):                                            # 1 % at 40 uA, rising as a^2
        calls.append(a)
        return (a / 40e-6) ** 2

    a, n = meas.bisect_threshold(thd, 10e-6, 160e-6, 1.0, runs=6)
    assert a == pytest.approx(40e-6, rel=1e-6)
    assert n == 6 and len(calls) == 6


def test_bisect_threshold_not_bracketed_fails():
    def thd(a):
        return (a / 40e-6) ** 2
    with pytest.raises(MeasError):
        meas.bisect_threshold(thd, 10e-6, 30e-6, 1.0)       # never reaches 1 %
    with pytest.raises(MeasError):
        meas.bisect_threshold(thd, 50e-6, 160e-6, 1.0)      # already over at the low end


# ------------------------------------------------------------ steps and settling

def second_order_step(t, t0, zeta, x0, x1, wn=2 * np.pi * 20e6):
    """Step from x0 to x1 at t0 of a second-order system (known overshoot)."""
    tau = np.clip(t - t0, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    return x0 + (x1 - x0) * np.where(t >= t0, y, 0.0)


def test_overshoot_known_second_order_both_directions():
    t = np.linspace(0, 2e-6, 4001)
    zeta = 0.5                                             # overshoot exp(-pi z / sqrt(1-z^2)) = 16.3 %
    expect = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    up = second_order_step(t, 0.5e-6, zeta, 2e-6, 3e-6)
    down = second_order_step(t, 0.5e-6, zeta, 3e-6, 2e-6)
    assert meas.overshoot_pct(t, up, 0.5e-6, 2e-6) == pytest.approx(expect, rel=0.02)
    assert meas.overshoot_pct(t, down, 0.5e-6, 2e-6) == pytest.approx(expect, rel=0.02)
    damped = second_order_step(t, 0.5e-6, 1 / math.sqrt(2) + 0.29, 2e-6, 3e-6)
    assert meas.overshoot_pct(t, damped, 0.5e-6, 2e-6) < 0.5


def test_overshoot_no_step_fails():
    t = np.linspace(0, 2e-6, 401)
    with pytest.raises(MeasError):
        meas.overshoot_pct(t, np.ones_like(t), 0.5e-6, 2e-6)


def test_settle_time_exponential():
    t = np.linspace(0, 20e-6, 20001)
    x = 1e-3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6))
    # within 2 % after 1 us * ln(50) = 3.912 us from the start at 1 us
    assert meas.settle_time(t, x, 1e-3, 0.02, 1e-6) == pytest.approx(3.912e-6, rel=0.01)
    # from overshooting above as well
    y = 1e-3 * (1 + np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6))
    assert meas.settle_time(t, y, 1e-3, 0.02, 1e-6) == pytest.approx(3.912e-6, rel=0.01)


def test_settle_time_never_settles_fails():
    t = np.linspace(0, 5e-6, 501)
    x = 1e-3 * t / 5e-6
    with pytest.raises(MeasError):
        meas.settle_time(t, x, 2e-3, 0.02, 0.0)



def _tone_with_envelope(env):
    t = np.linspace(0, 20e-6, 40001)
    return t, env(t) * np.sin(2 * math.pi * 1e6 * t)


def test_tone_settle_time_rising_and_overshooting():
    # envelope 1 - exp(-(t - 2 us) / 1 us): the period from 1 to 2 us after the start averages
    # 0.77 (out of 1 dB), the next 0.92 (in): settled 2 us after the start
    t, x = _tone_with_envelope(lambda t: 1 - np.exp(-np.clip(t - 2e-6, 0, None) / 1e-6))
    assert meas.tone_settle_time(t, x, 1e6, 2e-6, 18e-6, 1.0, 1.0) == pytest.approx(2e-6, rel=1e-6)
    # from above: 1 + 2 exp(-(t - 2 us) / 1 us) stays over +1 dB one period longer
    t, y = _tone_with_envelope(lambda t: 1 + 2 * np.exp(-np.clip(t - 2e-6, 0, None) / 1e-6))
    assert meas.tone_settle_time(t, y, 1e6, 2e-6, 18e-6, 1.0, 1.0) == pytest.approx(3e-6, rel=1e-6)
    # a reference twice as large: the steady tone sits 6 dB low and never enters the band
    with pytest.raises(MeasError):
        meas.tone_settle_time(t, x, 1e6, 2e-6, 18e-6, 2.0, 1.0)


def test_tone_settle_time_bad_input_fails():
    t, x = _tone_with_envelope(lambda t: np.ones_like(t))
    assert meas.tone_settle_time(t, x, 1e6, 2e-6, 18e-6, 1.0, 1.0) == 0.0
    with pytest.raises(MeasError):
        meas.tone_settle_time(t, x, 1e6, 2e-6, 18e-6, 0.0, 1.0)
    with pytest.raises(MeasError):
        meas.tone_settle_time(t, x, 1e6, 2e-6, 2.5e-6, 1.0, 1.0)
    with pytest.raises(MeasError):
        meas.tone_settle_time(t, x, 1e6, 2e-6, 30e-6, 1.0, 1.0)

# ------------------------------------------------------------ transfer curves

def test_slope_and_linear_range_of_known_cubic():
    v = np.linspace(0, 1.8, 1801)
    g0, a = 250e-6, 2.0
    i = g0 * (v - 0.8) * (1 - a * (v - 0.8) ** 2)          # slope g0 (1 - 3 a x^2)
    assert meas.slope_at(v, i, 0.8) == pytest.approx(g0, rel=1e-3)
    # within 5 % while 3 a x^2 <= 0.05: x = 0.0913 V
    assert meas.linear_range(v, i, 0.8) == pytest.approx(0.0913, abs=0.002)
    # twice the cubic term: the range shrinks by sqrt(2)
    i2 = g0 * (v - 0.8) * (1 - 2 * a * (v - 0.8) ** 2)
    assert meas.linear_range(v, i2, 0.8) == pytest.approx(0.0645, abs=0.002)


def test_linear_range_takes_the_narrower_side_either_way():
    v = np.linspace(0, 1.8, 1801)
    x = v - 0.8
    left_narrow = 250e-6 * x * (1 - np.where(x < 0, 8.0, 2.0) * x ** 2)
    right_narrow = 250e-6 * x * (1 - np.where(x > 0, 8.0, 2.0) * x ** 2)
    assert meas.linear_range(v, left_narrow, 0.8) == pytest.approx(0.0456, abs=0.002)
    assert meas.linear_range(v, right_narrow, 0.8) == pytest.approx(0.0456, abs=0.002)


def test_monotonic():
    v = np.linspace(0, 1.8, 181)
    rising = np.tanh(4 * (v - 0.9))
    assert meas.monotonic(v, rising)
    folded = rising - 0.5 * np.exp(-((v - 1.5) / 0.1) ** 2)  # a dip near the top rail
    assert not meas.monotonic(v, folded)
    assert not meas.monotonic(v, -rising)                    # a sign swap is caught
    with pytest.raises(MeasError):
        meas.monotonic(v, np.zeros_like(v))


def test_monotonic_slow_fold_and_scatter():
    v = np.linspace(0, 1.8, 901)
    rising = np.tanh(4 * (v - 0.9))
    # a slow fold: each step falls by less than 1e-4 of the span, the whole by 1 %
    slow = rising - np.where(v > 1.4, 0.02 * (v - 1.4) / 0.4, 0.0)
    assert not meas.monotonic(v, slow)
    # scatter of 1e-6 of the span in a flat, cut-off region is no fold
    flat = rising + np.where(v < 0.3, 2e-6 * np.sin(50 * v), 0.0)
    assert meas.monotonic(v, flat)


# ------------------------------------------------------------ shape and floor

def butter4_db(f, fc):
    return -10 * np.log10(1 + (np.asarray(f) / fc) ** 8)


F_SWEEP = np.logspace(3, 8, 251)          # 1 kHz to 100 MHz, 50 points a decade, as the ac bench


def test_butterworth_db_known_points():
    got = meas.butterworth_db([1e6, 2e6, 4e6], 1e6, order=4)
    assert got == pytest.approx([-3.0103, -10 * math.log10(257), -10 * math.log10(1 + 4 ** 8)], abs=1e-3)


def test_shape_dev_of_ideal_is_near_zero_and_gain_free():
    m = butter4_db(F_SWEEP, 5e6) - 0.3                     # a DC gain of -0.3 dB does not count
    assert meas.shape_dev_db(F_SWEEP, m) < 0.03


def test_shape_dev_catches_order_two():
    # a 2nd-order Butterworth at the same f3db: -12.30 dB at 2 f3db against -24.10
    m = -10 * np.log10(1 + (F_SWEEP / 5e6) ** 4)
    assert meas.shape_dev_db(F_SWEEP, m) == pytest.approx(10 * math.log10(257 / 17), abs=0.05)


def test_shape_dev_takes_the_larger_error_in_either_order():
    base = butter4_db(F_SWEEP, 5e6)
    bump = np.exp(-((np.log10(F_SWEEP) - np.log10(1e6)) / 0.05) ** 2)
    dip = np.exp(-((np.log10(F_SWEEP) - np.log10(8e6)) / 0.05) ** 2)
    assert meas.shape_dev_db(F_SWEEP, base + 0.4 * bump - 0.9 * dip) == pytest.approx(0.9, abs=0.05)
    assert meas.shape_dev_db(F_SWEEP, base + 0.9 * bump - 0.4 * dip) == pytest.approx(0.9, abs=0.05)


def test_shape_dev_sweep_too_short_fails():
    f = F_SWEEP[F_SWEEP <= 8e6]
    with pytest.raises(MeasError):
        meas.shape_dev_db(f, butter4_db(f, 5e6))


def test_floor_takes_the_highest_point_in_either_order():
    m = np.where(F_SWEEP > 25e6, -60.0, butter4_db(F_SWEEP, 5e6)) + 1.0   # DC at +1 dB
    k1, k2 = np.argmin(abs(F_SWEEP - 40e6)), np.argmin(abs(F_SWEEP - 80e6))
    a, b = m.copy(), m.copy()
    a[k1], a[k2] = -44.0, -52.0
    b[k1], b[k2] = -52.0, -44.0
    assert meas.floor_db(F_SWEEP, a, 30e6, 100e6) == pytest.approx(-45.0)
    assert meas.floor_db(F_SWEEP, b, 30e6, 100e6) == pytest.approx(-45.0)


def test_floor_band_outside_sweep_fails():
    with pytest.raises(MeasError):
        meas.floor_db(F_SWEEP, butter4_db(F_SWEEP, 5e6), 30e6, 200e6)


# ------------------------------------------------------------ per-device noise table

NOISE2 = """onoise_total = 5.000000e-09
onoise_total.m.xdut.xc1.xq1.xmta.msky130_fd_pr__nfet_01v8 = 3.000000e-09
onoise_total.m.xdut.xc1.xq1.xmta.msky130_fd_pr__nfet_01v8.id = 2.900000e-09
onoise_total.m.xdut.xc1.xq1.xmta.msky130_fd_pr__nfet_01v8.1overf = 7.000000e-10
onoise_total.m.xdut.xc1.xm1.xmp1.msky130_fd_pr__pfet_01v8 = 4.000000e-09
onoise_total_rsrc = 1.000000e-12
onoise_total_rsrc_thermal = 1.000000e-12
inoise_total.m.xdut.xc1.xq1.xmta.msky130_fd_pr__nfet_01v8 = 9.000000e-10
"""


def test_read_noise_totals_skips_generators(tmp_path):
    p = tmp_path / "n2.txt"
    p.write_text(NOISE2)
    total, dev = meas.read_noise_totals(str(p))
    assert total == pytest.approx(5e-9)
    assert dev == {"m.xdut.xc1.xq1.xmta.msky130_fd_pr__nfet_01v8": pytest.approx(3e-9),
                   "m.xdut.xc1.xm1.xmp1.msky130_fd_pr__pfet_01v8": pytest.approx(4e-9),
                   "rsrc": pytest.approx(1e-12)}


@pytest.mark.parametrize("text", [NOISE2.replace("4.000000e-09", "4.0O0e-09"),
                                  NOISE2.replace("onoise_total = 5.000000e-09\n", ""),
                                  "onoise_total = 1e-9\n"])
def test_read_noise_totals_garbled_or_empty_fails(tmp_path, text):
    p = tmp_path / "n2.txt"
    p.write_text(text)
    with pytest.raises(MeasError):
        meas.read_noise_totals(str(p))


def test_noise_by_role_sums_powers_largest_first_either_order():
    for devs in ({"a": 3e-9, "b": 4e-9, "c": 6e-9}, {"c": 6e-9, "b": 4e-9, "a": 3e-9}):
        rows = meas.noise_by_role(devs, lambda d: "tail" if d in "ab" else "mirror")
        assert [r[0] for r in rows] == ["mirror", "tail"]
        assert rows[1][1] == pytest.approx(5e-9)
        assert rows[1][2] == 2


def test_noise_by_role_rejects_bad_values():
    with pytest.raises(MeasError):
        meas.noise_by_role({"a": float("nan")}, lambda d: d)
    with pytest.raises(MeasError):
        meas.noise_by_role({}, lambda d: d)


NETLIST = """* two levels
.subckt quad z vzq da db vbq vdd vss
XMTA a vbq vss vss sky130_fd_pr__nfet_01v8 L=4 W=80
+ nf=20 ad='W*0.29'
XM1 vdd z a a sky130_fd_pr__nfet_01v8_lvt L=1.5 W=7.3 nf=2
Cw1 z vss 20f
.ends
.subckt cdta z vzq x1 vbq vdd vss
xq1 z vzq da1 x1 vbq vdd vss quad
.ends
"""


def test_read_subckts_nodes_and_masters():
    s = meas.read_subckts(NETLIST)
    assert s["quad"]["xmta"] == (["a", "vbq", "vss", "vss"], "sky130_fd_pr__nfet_01v8")
    assert s["cdta"]["xq1"][1] == "quad"
    assert "cw1" not in s["quad"]


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n.subckt cdta", ".subckt cdta"),
                                  NETLIST + ".subckt broken a b\nx1 W=2\n.ends\n"])
def test_read_subckts_broken_fails(text):
    with pytest.raises(MeasError):
        meas.read_subckts(text)
