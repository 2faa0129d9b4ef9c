"""Measurements on ngspice results (numpy and scipy).

Conventions: frequencies in Hz, times in s, currents in A, gains in dB.
A magnitude response is given as dB over a frequency grid that rises.
"""
import math

import numpy as np
from scipy import integrate, interpolate, signal


class MeasError(Exception):
    """The input cannot give the figure asked for."""


# ---------------------------------------------------------------- input

def read_wrdata(path, names):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    Returns a dict: the scale (first column) under "scale", and each name of
    `names` as a column. Fails on a missing file, a missing name, a row of
    another length, or a value that is not a finite number.
    """
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as err:
        raise MeasError(f"cannot read {path}: {err}") from err
    if len(lines) < 3:
        raise MeasError(f"{path}: fewer than two data rows")
    head = lines[0].split()
    if any(_is_number(h) for h in head):
        raise MeasError(f"{path}: first line is not a header of vector names")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(head):
            raise MeasError(f"{path}:{k}: {len(parts)} columns, header has {len(head)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as err:
            raise MeasError(f"{path}:{k}: not a number: {ln!r}") from err
        rows.append(vals)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    out = {"scale": data[:, 0]}
    for name in names:
        if head.count(name) != 1:
            raise MeasError(f"{path}: vector {name!r} is not one column of {head}")
        out[name] = data[:, head.index(name)]
    return out


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def _pair(x, y, least, what):
    """x and y as equal 1-D float arrays of at least `least` finite points, x rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise MeasError(f"{what}: need two equal 1-D arrays of {least} or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError(f"{what}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasError(f"{what}: the first array must rise")
    return x, y


def _check_response(freq, mag_db):
    freq, mag_db = _pair(freq, mag_db, 2, "response")
    if np.any(freq <= 0):
        raise MeasError("response: frequencies must be positive")
    return freq, mag_db


# ---------------------------------------------------------------- AC

def interp_db(freq, mag_db, f):
    """Magnitude in dB at f, linear in dB over log frequency; f must lie in the grid."""
    freq, mag_db = _check_response(freq, mag_db)
    if not freq[0] <= f <= freq[-1]:
        raise MeasError(f"{f:g} Hz lies outside the swept {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.interp(math.log10(f), np.log10(freq), mag_db))


def gain_db(freq, mag_db, f=None):
    """Gain at f, or at the lowest swept frequency (the DC value) when f is None."""
    freq, mag_db = _check_response(freq, mag_db)
    return float(mag_db[0]) if f is None else interp_db(freq, mag_db, f)


def f3db(freq, mag_db, ref_db=None):
    """First frequency at which the response falls 3 dB below ref_db (default: its DC value).

    The crossing is interpolated between the two grid points around it; a
    response that never falls 3 dB below the reference fails.
    """
    freq, mag_db = _check_response(freq, mag_db)
    ref = float(mag_db[0]) if ref_db is None else float(ref_db)
    level = ref - 3.0103
    below = np.nonzero(mag_db < level)[0]
    if below.size == 0:
        raise MeasError("the response never falls 3 dB below its reference")
    k = int(below[0])
    if k == 0:
        raise MeasError("the response starts below the -3 dB level")
    lf = np.log10(freq[k - 1:k + 1])
    m = mag_db[k - 1:k + 1]
    frac = (m[0] - level) / (m[0] - m[1])
    return float(10 ** (lf[0] + frac * (lf[1] - lf[0])))


def atten_db(freq, mag_db, f, ref_db=None):
    """Attenuation at f relative to ref_db (default: the DC value), positive when lower."""
    freq, mag_db = _check_response(freq, mag_db)
    ref = float(mag_db[0]) if ref_db is None else float(ref_db)
    return ref - interp_db(freq, mag_db, f)


def peak_db(freq, mag_db, ref_db=None):
    """Largest rise of the response above ref_db (default: its DC value); 0 when it never rises."""
    freq, mag_db = _check_response(freq, mag_db)
    ref = float(mag_db[0]) if ref_db is None else float(ref_db)
    return max(0.0, float(np.max(mag_db)) - ref)


def butterworth_db(freq, f3, order=4):
    """Ideal Butterworth lowpass of the given order and -3 dB frequency, in dB (scipy.signal)."""
    if not (f3 > 0 and order >= 1):
        raise MeasError("need f3 > 0 and order >= 1")
    b, a = signal.butter(order, 2 * math.pi * f3, analog=True)
    _, h = signal.freqs(b, a, worN=2 * math.pi * np.asarray(freq, dtype=float))
    return 20 * np.log10(np.abs(h))


def shape_dev_db(freq, mag_db, order=4, span=2.0):
    """Largest deviation, in dB, of the response (relative to its DC value) from an ideal
    Butterworth of the given order placed at the response's own -3 dB frequency, over DC to
    span x f3db. The sweep must reach span x f3db."""
    freq, mag_db = _check_response(freq, mag_db)
    f3 = f3db(freq, mag_db)
    f_end = span * f3
    if f_end > freq[-1]:
        raise MeasError(f"the sweep ends at {freq[-1]:g} Hz, below {span:g} x f3db = {f_end:g} Hz")
    grid = np.concatenate((freq[freq < f_end], [f_end]))
    rel = np.interp(np.log10(grid), np.log10(freq), mag_db) - mag_db[0]
    return float(np.max(np.abs(rel - butterworth_db(grid, f3, order))))


def floor_db(freq, mag_db, f1, f2):
    """Largest response from f1 to f2 relative to the DC value, in dB (negative below DC).
    The sweep must cover f1..f2."""
    freq, mag_db = _check_response(freq, mag_db)
    if not 0 < f1 < f2:
        raise MeasError("need 0 < f1 < f2")
    if f1 < freq[0] or f2 > freq[-1] * (1 + 1e-9):
        raise MeasError(f"band {f1:g}..{f2:g} Hz is not inside {freq[0]:g}..{freq[-1]:g} Hz")
    f2 = min(f2, freq[-1])
    grid = np.concatenate(([f1], freq[(freq > f1) & (freq < f2)], [f2]))
    band = np.interp(np.log10(grid), np.log10(freq), mag_db)
    return float(np.max(band) - mag_db[0])


# ---------------------------------------------------------------- transient

def uniform(t, x, t0, periods, f0, points_per_period=256):
    """Resample x(t) onto a uniform grid of whole periods of f0 starting at t0."""
    t, x = _pair(t, x, 4, "waveform")
    if periods < 1 or int(periods) != periods:
        raise MeasError("a whole number of periods is needed")
    t1 = t0 + periods / f0
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasError(f"window {t0:g}..{t1:g} s is not inside the run {t[0]:g}..{t[-1]:g} s")
    n = int(periods * points_per_period)
    grid = t0 + np.arange(n) / (f0 * points_per_period)
    return grid, interpolate.interp1d(t, x, kind="cubic", assume_sorted=True)(grid)


def spectrum(x, fs):
    """One-sided amplitude spectrum (peak amplitudes) of a record of whole periods, no window."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 8:
        raise MeasError("record too short for a spectrum")
    c = np.fft.rfft(x) / n
    amp = np.abs(c) * 2.0
    amp[0] = abs(c[0])
    freq = np.arange(amp.size) * fs / n
    return freq, amp


def _bin(freq, f):
    k = int(round(f / (freq[1] - freq[0])))
    if k <= 0 or k >= freq.size:
        raise MeasError(f"{f:g} Hz is not inside the spectrum")
    if abs(freq[k] - f) > 1e-6 * f:
        raise MeasError(f"{f:g} Hz does not fall on a bin: the record is not of whole periods")
    return k


def tone(t, x, f, t0, periods, f_base=None):
    """Peak amplitude of the component at f, over `periods` whole periods of f_base (default f)."""
    f_base = f if f_base is None else f_base
    _, y = uniform(t, x, t0, periods, f_base)
    freq, amp = spectrum(y, f_base * 256)
    return float(amp[_bin(freq, f)])


def thd_pct(t, x, f0, t0, periods, harmonics=9):
    """Total harmonic distortion of x at fundamental f0, in percent of the fundamental.

    Harmonics 2..harmonics are summed in power; the record is `periods` whole
    periods from t0, resampled uniformly, with no window.
    """
    if harmonics < 2:
        raise MeasError("at least the second harmonic is needed")
    _, y = uniform(t, x, t0, periods, f0)
    freq, amp = spectrum(y, f0 * 256)
    a1 = amp[_bin(freq, f0)]
    if a1 <= 0:
        raise MeasError("no fundamental")
    h = [amp[_bin(freq, k * f0)] for k in range(2, harmonics + 1)]
    return float(100.0 * math.sqrt(sum(a * a for a in h)) / a1)


def spur_dbc(t, x, f_carrier, f_base, t0, periods, f_max):
    """Largest component other than DC and the carrier, up to f_max, in dB below the carrier.

    The record is `periods` whole periods of f_base (every tone of the input
    falls on a bin). Returns a negative number when every spur is smaller than
    the carrier.
    """
    _, y = uniform(t, x, t0, periods, f_base)
    freq, amp = spectrum(y, f_base * 256)
    kc = _bin(freq, f_carrier)
    top = int(np.searchsorted(freq, f_max, side="right"))
    if top <= kc + 1:
        raise MeasError("f_max leaves no band for spurs")
    a = amp[1:top].copy()
    a[kc - 1] = 0.0
    worst = float(np.max(a))
    if worst <= 0 or amp[kc] <= 0:
        raise MeasError("no carrier or an empty spectrum")
    return float(20 * math.log10(worst / amp[kc]))


def im3_dbc(t, x, f1, f2, f_base, t0, periods):
    """Two-tone third-order intermodulation: the larger of the products at 2 f1 - f2 and
    2 f2 - f1, in dB below the smaller of the two tones.

    The record is `periods` whole periods of f_base, on which both tones and both products
    fall. Returns a negative number when the products are below the tones. Tones more than
    20 dB apart, or products below -160 dBc, are not a two-tone record and fail.
    """
    if not 0 < f1 < f2:
        raise MeasError("two tones f1 < f2 are needed")
    _, y = uniform(t, x, t0, periods, f_base)
    freq, amp = spectrum(y, f_base * 256)
    tones = [amp[_bin(freq, f)] for f in (f1, f2)]
    products = [amp[_bin(freq, f)] for f in (2 * f1 - f2, 2 * f2 - f1)]
    if not min(tones) > 0.1 * max(tones):
        raise MeasError("a tone is missing: the two tones are more than 20 dB apart")
    worst = max(products)
    # below -160 dBc is arithmetic, not a circuit: no distortion to measure
    if not worst > 1e-8 * min(tones):
        raise MeasError("no intermodulation above -160 dBc: the record holds no distortion to measure")
    return float(20 * math.log10(worst / min(tones)))


# ---------------------------------------------------------------- the model's fit

def cubic_fit(x, y, lim, what="curve"):
    """k1, k2, k3 of a least-squares cubic y = k0 + k1 x + k2 x^2 + k3 x^3 over |x| <= lim.

    The constant k0 (an offset) is left out of the answer; fit_rms_pct is the residual's rms
    in percent of y's span over the range. Fewer than 20 points in the range, or a y that does
    not move, fail."""
    x, y = _pair(x, y, 4, what)
    sel = np.abs(x) <= lim * (1 + 1e-9)
    if sel.sum() < 20:
        raise MeasError(f"{what}: only {sel.sum()} points inside +-{lim:g}")
    c = np.polyfit(x[sel], y[sel], 3)
    resid = y[sel] - np.polyval(c, x[sel])
    span = np.ptp(y[sel])
    if not span > 0:
        raise MeasError(f"{what}: y does not move over the range")
    return {"k1": float(c[2]), "k2": float(c[1]), "k3": float(c[0]),
            "fit_rms_pct": float(100 * np.sqrt(np.mean(resid ** 2)) / span)}


def rc_branch(y_lo, f_lo, y_hi, f_hi, least=0.02):
    """A node's capacitance c and a series branch cs + rs from its admittance at two frequencies.

    Y = G0 + jw c + jw cs / (1 + jw rs cs), with w rs cs small at f_lo: there the capacitance
    is c + cs; at f_hi the branch adds the conductance G - G0 and the capacitance
    cs / (1 + x^2), x = w rs cs. A capacitance that falls by less than `least` (a fraction)
    between the two, or a conductance that does not rise, is a plain capacitor: cs = 0.
    Returns (c, cs, rs); rs is None when cs = 0."""
    if not (0 < f_lo < f_hi):
        raise MeasError("two frequencies f_lo < f_hi are needed")
    y_lo, y_hi = complex(y_lo), complex(y_hi)
    if not all(math.isfinite(v) for v in (y_lo.real, y_lo.imag, y_hi.real, y_hi.imag)):
        raise MeasError("an admittance is not a number")
    w = 2 * math.pi * f_hi
    c0, c5, g = y_lo.imag / (2 * math.pi * f_lo), y_hi.imag / w, (y_hi.real - y_lo.real) / w
    if not c5 > 0:
        raise MeasError(f"the node's capacitance at {f_hi:g} Hz is not positive")
    if c0 - c5 < least * c5 or g <= 0:
        return c5, 0.0, None
    yb = g * g / (c0 - c5)
    c = c5 - yb
    if not c > 0:
        raise MeasError("the branch takes more than the node's whole capacitance")
    cs = c0 - c
    return c, cs, (g / yb) / w / cs


def overshoot_pct(t, x, t_step, t_end):
    """Overshoot of a step response, in percent of the step.

    The level before the step is the mean over the tenth of the window
    before t_step, the final level the mean over the last tenth before t_end.
    The overshoot is the largest excursion past the final level, in the
    step's direction, between t_step and t_end; 0 when there is none.
    """
    t, x = _pair(t, x, 8, "step response")
    if not t[0] < t_step < t_end <= t[-1] * (1 + 1e-9):
        raise MeasError("step and end must lie inside the run, in order")
    span = (t_end - t_step) / 10
    before = x[(t >= t_step - span) & (t < t_step)]
    after = x[(t > t_end - span) & (t <= t_end)]
    during = x[(t >= t_step) & (t <= t_end)]
    if before.size < 2 or after.size < 2:
        raise MeasError("too few points before the step or at its end")
    x0, x1 = float(np.mean(before)), float(np.mean(after))
    step = x1 - x0
    if step == 0:
        raise MeasError("no step in the response")
    past = (during - x1) / step
    return max(0.0, 100.0 * float(np.max(past)))


def settle_time(t, x, final, tol, t_from):
    """Time after t_from until x stays within tol (a fraction) of final; fails if it never does."""
    t, x = _pair(t, x, 2, "settling waveform")
    if final == 0 or tol <= 0:
        raise MeasError("need a non-zero final value and a positive tolerance")
    if not t[0] <= t_from < t[-1]:
        raise MeasError("t_from lies outside the run")
    out = np.nonzero((np.abs(x - final) > tol * abs(final)) & (t >= t_from))[0]
    if out.size == 0:
        return 0.0
    k = int(out[-1])
    if k == t.size - 1:
        raise MeasError("the signal is still outside the band at the end of the run")
    return float(t[k + 1] - t_from)



def tone_settle_time(t, x, f, t_from, t_to, ref_amp, tol_db):
    """Time after t_from until the amplitude of the component at f, taken over each whole
    period of f from t_from up to t_to, stays within tol_db of ref_amp.

    Returns the end of the last period outside the band, less t_from (0 when every period is
    inside); fails when the last period before t_to is still outside (it never settles)."""
    if ref_amp <= 0 or tol_db <= 0:
        raise MeasError("need a positive reference amplitude and tolerance")
    periods = int(math.floor((t_to - t_from) * f + 1e-9))
    if periods < 2:
        raise MeasError("fewer than two periods between t_from and t_to")
    out = []
    for k in range(periods):
        a = tone(t, x, f, t_from + k / f, 1)
        if a <= 0 or abs(20 * math.log10(a / ref_amp)) > tol_db:
            out.append(k)
    if not out:
        return 0.0
    if out[-1] == periods - 1:
        raise MeasError("the tone is still outside the band in the last period")
    return float((out[-1] + 1) / f)

# ---------------------------------------------------------------- transfer curves

def _check_curve(v, i):
    return _pair(v, i, 5, "transfer curve")


def slope_at(v, i, v0):
    """dI/dV at v0 from the sampled curve (central differences, interpolated)."""
    v, i = _check_curve(v, i)
    if not v[0] < v0 < v[-1]:
        raise MeasError(f"{v0:g} lies outside the sweep")
    return float(np.interp(v0, v, np.gradient(i, v)))


def linear_range(v, i, v0, tol=0.05):
    """Half-width of the widest range v0 - w .. v0 + w over which dI/dV stays within tol of its value at v0."""
    v, i = _check_curve(v, i)
    g = np.gradient(i, v)
    g0 = slope_at(v, i, v0)
    if g0 == 0:
        raise MeasError("no slope at the rest point")
    bad = np.abs(g / g0 - 1) > tol
    lo = v[(v < v0) & bad]
    hi = v[(v > v0) & bad]
    w_lo = v0 - lo.max() if lo.size else v0 - v[0]
    w_hi = hi.min() - v0 if hi.size else v[-1] - v0
    return float(min(w_lo, w_hi))


def monotonic(v, i, rel=1e-4):
    """True when I never falls below its running maximum, as v rises, by more than rel of its span.

    rel sits below what a fold that could latch an integrator looks like and above
    the DC solver's own step-to-step scatter in a cut-off region (its relative
    tolerance is 1e-3 of the branch currents).
    """
    v, i = _check_curve(v, i)
    span = float(np.max(i) - np.min(i))
    if span <= 0:
        raise MeasError("the curve is flat")
    return bool(np.all(np.maximum.accumulate(i) - i <= rel * span))


# ---------------------------------------------------------------- noise

def integrated_noise(freq, density, f1, f2):
    """rms of a noise density (unit/rtHz) integrated over f1..f2 (the grid must cover it)."""
    freq, density = _pair(freq, density, 2, "noise density")
    if np.any(density < 0):
        raise MeasError("a noise density is negative")
    if f1 < freq[0] * (1 - 1e-9) or f2 > freq[-1] * (1 + 1e-9) or f2 <= f1:
        raise MeasError(f"band {f1:g}..{f2:g} Hz is not inside {freq[0]:g}..{freq[-1]:g} Hz")
    inside = (freq > f1) & (freq < f2)
    grid = np.concatenate(([f1], freq[inside], [f2]))
    psd = np.interp(grid, freq, density ** 2)
    return float(math.sqrt(integrate.trapezoid(psd, grid)))


_NOISE_GENERATORS = {"id", "1overf", "igs", "igd", "igb", "rg", "rd", "rs",
                     "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "thermal"}


def read_noise_totals(path):
    """Per-device integrated output noise from an ngspice `print all` of the noise2 plot.

    Reads the lines `onoise_total.<device> = <rms>` (one a device; the per-generator lines
    `onoise_total.<device>.<generator>` and the input-referred ones are skipped) and
    `onoise_total_<resistor> = <rms>` (its `_thermal` and `_1overf` parts skipped). A MOS
    device of the kit is named m.<instance path>.<model>. Returns (total, {device: rms}). Fails on a missing
    file, no total, no device, or a line of that form whose value is not a number.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise MeasError(f"cannot read {path}: {err}") from err
    total, devices = None, {}
    for ln in lines:
        if not ln.startswith("onoise_total"):
            continue
        name, sep, value = ln.partition("=")
        name = name.strip()
        try:
            val = float(value)
        except ValueError as err:
            raise MeasError(f"{path}: not a number: {ln!r}") from err
        if not sep or not math.isfinite(val) or val < 0:
            raise MeasError(f"{path}: garbled line {ln!r}")
        if name == "onoise_total":
            total = val
        elif name.startswith("onoise_total."):
            parts = name[len("onoise_total."):].split(".")
            # a device's line, not one of its generators' (BSIM4: id, 1overf, rg, rd, ...)
            if parts[-1] not in _NOISE_GENERATORS:
                devices[".".join(parts)] = val
        elif name.startswith("onoise_total_"):
            rest = name[len("onoise_total_"):]
            if not rest.endswith(("_thermal", "_1overf")):
                devices[rest] = val
    if total is None:
        raise MeasError(f"{path}: no onoise_total line")
    if not devices:
        raise MeasError(f"{path}: no device contributions")
    return total, devices


def read_subckts(text):
    """Instances of each subcircuit in a SPICE netlist: {subckt: {instance: (nodes, master)}}.

    Continuation lines are joined, comments dropped and names lower-cased. An instance
    line (X or M) gives its nodes up to the master's name, the first word without '='
    that is followed only by parameters. Fails on a .subckt without .ends, or an
    instance line with no master."""
    lines = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not lines:
                raise MeasError("a continuation line opens the netlist")
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    subckts, current = {}, None
    for ln in lines:
        words = ln.split(";")[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise MeasError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            subckts[current] = {}
        elif words[0] == ".ends":
            if current is None:
                raise MeasError(".ends without .subckt")
            current = None
        elif current is not None and words[0][0] in "xm":
            # parameters follow the master; a bare word after the first parameter is part of a
            # parameter's expression, so cut at the first word that holds '='
            head = []
            for w in words[1:]:
                if "=" in w:
                    break
                head.append(w)
            if len(head) < 2:
                raise MeasError(f"instance with no master: {ln!r}")
            subckts[current][words[0]] = (head[:-1], head[-1])
    if current is not None:
        raise MeasError(f".subckt {current} has no .ends")
    return subckts


def noise_by_role(devices, role_of):
    """Sum per-device rms noise by role (root of the summed squares), largest first.

    `role_of(device)` names each device's role. Returns a list of (role, rms, devices)."""
    if not devices:
        raise MeasError("no devices to sum")
    power, count = {}, {}
    for dev, rms in devices.items():
        if not (math.isfinite(rms) and rms >= 0):
            raise MeasError(f"{dev}: noise {rms!r} is not a finite non-negative number")
        role = role_of(dev)
        power[role] = power.get(role, 0.0) + rms * rms
        count[role] = count.get(role, 0) + 1
    rows = [(role, math.sqrt(p), count[role]) for role, p in power.items()]
    return sorted(rows, key=lambda r: -r[1])


def dr_db(peak_at_1pct, noise_rms):
    """Dynamic range: rms of a sine of the given peak over the rms noise, in dB."""
    if not (peak_at_1pct > 0 and noise_rms > 0):
        raise MeasError("amplitude and noise must both be positive")
    return float(20 * math.log10(peak_at_1pct / math.sqrt(2) / noise_rms))


# ---------------------------------------------------------------- search

def bisect_threshold(f, lo, hi, target, runs=6):
    """Amplitude at which the rising figure f(amplitude) reaches target, in at most `runs` calls.

    f(lo) must lie below the target and f(hi) at or above it, else this fails
    (it never extrapolates). After the two ends, each call halves the bracket
    (geometrically); the answer is interpolated in log-log between the last
    bracket's ends. Returns (amplitude, calls made).
    """
    if runs < 2:
        raise MeasError("at least two runs are needed to bracket")
    if not 0 < lo < hi:
        raise MeasError("need 0 < lo < hi")
    flo, fhi = f(lo), f(hi)
    calls = 2
    if not flo < target:
        raise MeasError(f"not bracketed: {flo:g} at the low end {lo:g} is not below {target:g}")
    if not fhi >= target:
        raise MeasError(f"not bracketed: {fhi:g} at the high end {hi:g} is below {target:g}")
    while calls < runs:
        mid = math.sqrt(lo * hi)
        fm = f(mid)
        calls += 1
        if fm < target:
            lo, flo = mid, fm
        else:
            hi, fhi = mid, fm
    if flo <= 0:
        return lo + (hi - lo) * (target - flo) / (fhi - flo), calls
    w = (math.log(target) - math.log(flo)) / (math.log(fhi) - math.log(flo))
    return float(math.exp(math.log(lo) + w * (math.log(hi) - math.log(lo)))), calls
