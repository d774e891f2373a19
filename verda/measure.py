"""Figures of the Verda benches, computed from what the ngspice decks write.

Every function raises MeasureError when its input is missing, garbled or does not contain the event it
looks for: a figure that cannot be measured is never printed as zero or as a pass.
"""
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


# --- reading ngspice output -------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns (scale, {name: array}); complex vectors (two columns each) come back complex.
    """
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"no data file {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    head = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed number: {e}") from e
    if data.ndim != 2 or data.shape[1] < 2:
        raise MeasureError(f"{path}: no columns")
    names = head[1:]
    ncol = data.shape[1] - 1
    paired = ncol == len(names) and ncol % 2 == 0 and all(
        names[2 * k] == names[2 * k + 1] for k in range(ncol // 2))
    if paired:
        # ngspice names a complex vector twice: its real and imaginary columns.
        cols = {names[2 * k]: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(ncol // 2)}
    elif ncol == len(names):
        if len(set(names)) != len(names):
            raise MeasureError(f"{path}: a vector name repeats")
        cols = {n: data[:, 1 + k] for k, n in enumerate(names)}
    elif ncol == 2 * len(names):
        cols = {n: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, n in enumerate(names)}
    else:
        raise MeasureError(f"{path}: {len(names)} names but {ncol} data columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return data[:, 0], cols


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def print_figures(tag, figures):
    """Print each figure as "name = value" for signoff; 1 and nothing printed if any is not finite."""
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"{tag}: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_log_values(path, names):
    """Values printed as 'name = number' in an ngspice log; each name must appear exactly once."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"no log {path}: {e}") from e
    found = {}
    for ln in text.splitlines():
        m = _FIG.match(ln)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise MeasureError(f"{path}: {m.group(1)} printed twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {m.group(1)} is not a number: {m.group(2)!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: not printed: {', '.join(missing)}")
    return found


# --- S-parameters -----------------------------------------------------------------------------

def db(x):
    return 20.0 * np.log10(np.abs(x))


def _check_freq(f, *vecs):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise strictly")
    for v in vecs:
        if len(v) != len(f):
            raise MeasureError("a vector's length differs from the frequencies'")
    return f


def value_at(f, y, f0):
    """y at f0, linear in log frequency between points; f0 must lie within the sweep."""
    f = _check_freq(f, y)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(math.log(f0), np.log(f), np.asarray(y, dtype=float)))


def s21_db_at(f, s21, f0):
    return value_at(f, db(s21), f0)


def bw3db(f, s21, fref=1e9):
    """First frequency above fref where |S21| falls 3 dB below its value at fref, in Hz."""
    f = _check_freq(f, s21)
    g = db(s21)
    ref = value_at(f, g, fref)
    lim = ref - 3.0
    k0 = int(np.searchsorted(f, fref))
    for k in range(max(k0, 1), len(f)):
        if g[k] < lim:
            if f[k - 1] < fref:
                raise MeasureError("S21 is already 3 dB down at the reference frequency's neighbour")
            # interpolate in log frequency between k-1 and k
            x0, x1 = math.log(f[k - 1]), math.log(f[k])
            y0, y1 = g[k - 1], g[k]
            return math.exp(x0 + (lim - y0) * (x1 - x0) / (y1 - y0))
    raise MeasureError("S21 never falls 3 dB below its reference value within the sweep")


def rejection_db(f, s21, f_pass=1e9, f_stop=8e9):
    """S21 at f_pass minus S21 at f_stop, in dB (positive when the stop band is lower)."""
    return s21_db_at(f, s21, f_pass) - s21_db_at(f, s21, f_stop)


def return_loss_min(f, s11, f_lo, f_hi):
    """Worst (smallest) return loss -20 log|S11| over [f_lo, f_hi], and the frequency where it occurs."""
    f = _check_freq(f, s11)
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9) or np.count_nonzero(sel) < 2:
        raise MeasureError("the sweep does not cover the return-loss band")
    rl = -db(np.asarray(s11)[sel])
    k = int(np.argmin(rl))
    return float(rl[k]), float(f[sel][k])


def flatness_db(f, s21, fref, f_lo, f_hi):
    """Largest deviation of |S21| in dB from its value at fref over [f_lo, f_hi], with its sign and where.

    Returns (deviation, frequency); the deviation keeps its sign, and the worst is the largest in size.
    """
    f = _check_freq(f, s21)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the flatness band")
    ref = value_at(f, db(s21), fref)
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two points in the flatness band")
    dev = db(np.asarray(s21)[sel]) - ref
    k = int(np.argmax(np.abs(dev)))
    return float(dev[k]), float(f[sel][k])


def group_delay(f, s21):
    """Group delay -d(arg S21)/d(omega) in seconds at each point of the sweep (central differences)."""
    f = _check_freq(f, s21)
    s21 = np.asarray(s21, dtype=complex)
    if len(f) < 3:
        raise MeasureError("group delay needs three points or more")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise MeasureError("S21 holds zero, nan or inf: it has no phase")
    phase = np.angle(s21)
    # A step near half a turn between points cannot be unwrapped with any confidence.
    if np.any(np.abs(np.angle(s21[1:] / s21[:-1])) > math.pi / 2):
        raise MeasureError("the sweep is too coarse for the phase of S21")
    return -np.gradient(np.unwrap(phase), 2 * math.pi * f)


def spread(f, y, f_lo, f_hi):
    """Largest minus smallest value of y over [f_lo, f_hi]."""
    f = _check_freq(f, y)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the band")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two points in the band")
    y = np.asarray(y, dtype=float)[sel]
    return float(np.max(y) - np.min(y))


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu: (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(f, s11, s12, s21, s22, f_lo, f_hi):
    """Lowest mu over [f_lo, f_hi] and the frequency where it occurs."""
    f = _check_freq(f, s11, s12, s21, s22)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the stability band")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    mu = mu_factor(*(np.asarray(v)[sel] for v in (s11, s12, s21, s22)))
    k = int(np.argmin(mu))
    return float(mu[k]), float(f[sel][k])


# --- transients -------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value vectors")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return [float(t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])) for k in idx]


def last_outside(t, y, final, tol, t_from, t_to, open_end=False):
    """Last time in [t_from, t_to] at which y lies outside final*(1 +- tol).

    Returns t_from when y is inside the band over the whole window. The window must lie in the data.
    If y is still outside at t_to: with open_end, returns t_to (it settles no earlier than that);
    otherwise fails.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value vectors")
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError("the settling window lies outside the waveform")
    if final == 0:
        raise MeasureError("a final value of zero has no relative band")
    band = abs(final) * tol
    sel = (t >= t_from) & (t <= t_to)
    out = np.nonzero(np.abs(y[sel] - final) > band)[0]
    if len(out) == 0:
        return float(t_from)
    k = out[-1]
    ts = t[sel]
    if k + 1 < len(ts):
        return float(ts[k + 1])
    if open_end:
        return float(t_to)
    raise MeasureError("still outside the band at the end of the window")


def mean_between(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoidal on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("the averaging window lies outside the waveform")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def tone_amplitude(t, y, freq, t0, t1):
    """Amplitude of the sinusoid at freq in y over [t0, t1] (a whole number of periods), by one DFT bin.

    The waveform is resampled on a uniform grid of 64 points a period.
    """
    n_per = (t1 - t0) * freq
    if abs(n_per - round(n_per)) > 1e-6 or round(n_per) < 1:
        raise MeasureError("the tone window must hold a whole number of periods")
    t = np.asarray(t, dtype=float)
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the tone window lies outside the waveform")
    n = int(round(n_per)) * 64
    ts = t0 + (t1 - t0) * np.arange(n) / n
    ys = np.interp(ts, t, np.asarray(y, dtype=float))
    ph = np.exp(-2j * np.pi * freq * (ts - t0))
    return float(2 * np.abs(np.mean(ys * ph)))
