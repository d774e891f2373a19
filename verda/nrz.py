"""NRZ data through the woken macro, from the nrz bench: `python3 -m verda.nrz` (post) or `... source`."""
import os
import sys

import numpy as np

from . import measure as m

# pattern of the nrz bench
BIT = 400e-12
RISE = 60e-12
LEVEL = 0.01
N_BITS = 110
SEED = 0b1101100
T_DATA = 550e-9

FIRST_BITS = 8
MIN_BITS = 64
LONGEST_RUN = 7
DELAY_MAX = 2e-9
DELAY_STEP = 5e-12
BASELINE_ORDER = 3


def prbs7(n, seed=SEED):
    """n bits of PRBS7 (x^7 + x^6 + 1); seed is the register, its first bit the most significant."""
    state = [(seed >> (6 - k)) & 1 for k in range(7)]
    if not any(state) or not 0 < seed < 128:
        raise m.MeasureError("a PRBS7 seed must be 1 to 127")
    out = []
    for _ in range(n):
        out.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return out


def longest_run(bits):
    best, run = 0, 0
    for k, b in enumerate(bits):
        run = run + 1 if k and b == bits[k - 1] else 1
        best = max(best, run)
    return best


def pwl_points(bits, t0=T_DATA, bit=BIT, rise=RISE, level=LEVEL):
    """Corners of the source's PWL: 0 V until the data, then +level for a one and -level for a zero, with
    linear edges of width rise centred on the bit boundaries."""
    points = [(0.0, 0.0)]
    prev = 0.0
    for k, b in enumerate(bits):
        v = level if b else -level
        if v != prev:
            tb = t0 + k * bit
            points += [(tb - rise / 2, prev), (tb + rise / 2, v)]
        prev = v
    return points


def source_text(bits=None):
    bits = prbs7(N_BITS) if bits is None else bits
    words = [f"{t * 1e9:.3f}n {v:g}" for t, v in pwl_points(bits)]
    lines = ["VSRC SRCV 0 PWL(" + words[0]]
    for k in range(1, len(words), 6):
        lines.append("+ " + " ".join(words[k:k + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def bits_from_source(t, vsrc, t0, bit, n, level):
    """The bits the source sends, read at its bit centres; each centre must sit on a level."""
    centres = t0 + (np.arange(n) + 0.5) * bit
    if centres[0] < t[0] or centres[-1] > t[-1]:
        raise m.MeasureError("the data lies outside the waveform")
    v = np.interp(centres, t, vsrc)
    off = np.abs(np.abs(v) - level) > 0.05 * level
    if np.any(off):
        k = int(np.nonzero(off)[0][0])
        raise m.MeasureError(f"bit {k} of the source reads {v[k] * 1e3:.3f} mV, not +-{level * 1e3:g} mV")
    return (v > 0).astype(int), centres


def align(t, y, bits, centres, bit, delay_max=DELAY_MAX, step=DELAY_STEP):
    """Delay and sign of the output against the sent data, by cross-correlation over the given bits.

    The reference is the ideal NRZ of the bits at 5 ps steps, and the output is taken without its mean
    over the window. A peak at the edge of the search means the delay was not found.
    """
    grid = np.arange(centres[0] - bit / 2, centres[-1] + bit / 2, step)
    if grid[-1] + delay_max > t[-1]:
        raise m.MeasureError("the waveform ends before the last bit has passed through")
    index = np.clip(np.floor((grid - (centres[0] - bit / 2)) / bit).astype(int), 0, len(bits) - 1)
    ref = 2.0 * np.asarray(bits)[index] - 1
    ref -= ref.mean()
    delays = np.arange(0, delay_max + step / 2, step)
    corr = []
    for d in delays:
        yd = np.interp(grid + d, t, y)
        corr.append(np.mean((yd - yd.mean()) * ref))
    corr = np.asarray(corr)
    k = int(np.argmax(np.abs(corr)))
    if k == 0 or k == len(delays) - 1:
        raise m.MeasureError(f"no correlation peak between 0 and {delay_max * 1e9:g} ns")
    if corr[k] == 0:
        raise m.MeasureError("the output does not follow the data")
    return float(delays[k]), (1 if corr[k] > 0 else -1)


def eye_figures(samples, bits, n_first=FIRST_BITS):
    """Eye figures from the bit-centre samples (already of the data's sign) and the bits sent.

    The amplitude is the mean of the ones less the mean of the zeros. The opening is the lowest one less
    the highest zero, and a bit's error is its departure from the mean of its own level; both are in %
    of the amplitude. first_bit_err_pct is the worst of the first n_first bits, bit_err_pct of all.
    """
    y = np.asarray(samples, dtype=float)
    b = np.asarray(bits)
    if len(y) != len(b) or len(y) <= n_first:
        raise m.MeasureError(f"{len(y)} samples for {len(b)} bits, {n_first} of them first bits")
    if not np.all(np.isfinite(y)):
        raise m.MeasureError("a bit-centre sample is not finite")
    ones, zeros = y[b == 1], y[b == 0]
    if len(ones) < 2 or len(zeros) < 2:
        raise m.MeasureError("the data needs two ones and two zeros at least")
    high, low = ones.mean(), zeros.mean()
    amp = high - low
    if not amp > 0:
        raise m.MeasureError(f"the mean one sits {amp:.3g} V above the mean zero: no amplitude")
    err = np.abs(y - np.where(b == 1, high, low)) / amp
    return {"eye_open_pct": 100 * (ones.min() - zeros.max()) / amp,
            "first_bit_err_pct": 100 * float(err[:n_first].max()),
            "bit_err_pct": 100 * float(err.max()),
            "amp_mv": 1e3 * amp}


def baseline(times, samples, bits, order=BASELINE_ORDER):
    """The slow part of the bit-centre samples: a polynomial in time, fitted together with the data.

    Each sample is taken as a * (+1 or -1) + p(t), least squares. Returns p at each sample's time.
    """
    y = np.asarray(samples, dtype=float)
    x = np.asarray(times, dtype=float)
    if len(x) != len(y) or len(y) < 2 * (order + 2):
        raise m.MeasureError("too few samples for the baseline fit")
    u = (x - x.mean()) / (np.ptp(x) / 2)
    poly = np.vander(u, order + 1)
    sign = 2.0 * np.asarray(bits) - 1
    coef, *_ = np.linalg.lstsq(np.column_stack([sign, poly]), y, rcond=None)
    return poly @ coef[1:]


def figures(t, ready, pd, vsrc, vout, vdd, t0, bit, n, level):
    """Figures of one nrz run: the data's bits whose centres come after READY's rise are judged."""
    half = vdd / 2
    r_up = m.crossings(t, ready, half, True)
    pd_dn = m.crossings(t, pd, half, False)
    if len(r_up) != 1:
        raise m.MeasureError(f"READY rose {len(r_up)} times, expected once")
    if len(pd_dn) != 1 or pd_dn[0] > r_up[0]:
        raise m.MeasureError("PD must be released once, before READY rises")
    if m.crossings(t, ready, half, False):
        raise m.MeasureError("READY fell during the data")
    bits, centres = bits_from_source(t, vsrc, t0, bit, n, level)
    after = centres > r_up[0]
    bits, centres = bits[after], centres[after]
    if len(bits) < MIN_BITS:
        raise m.MeasureError(f"{len(bits)} bits after READY, fewer than {MIN_BITS}")
    if longest_run(list(bits)) < LONGEST_RUN:
        raise m.MeasureError(f"the bits after READY hold no run of {LONGEST_RUN}")
    delay, sign = align(t, vout, bits, centres, bit)
    samples = sign * np.interp(centres + delay, t, vout)
    out = eye_figures(samples, bits)
    base = baseline(centres, samples, bits)
    out["baseline_drift_mv"] = 1e3 * float(np.ptp(base))
    out["eye_open_detrended_pct"] = eye_figures(samples - base, bits)["eye_open_pct"]
    # Open-circuit swing of the source is 2 x level, so the matched input sees level peak to peak.
    out["gain_db"] = 20 * np.log10(out["amp_mv"] * 1e-3 / level)
    out["delay_ps"] = delay * 1e12
    out["polarity"] = float(sign)
    out["bits_judged"] = float(len(bits))
    out["ready_after_release_ns"] = (r_up[0] - pd_dn[0]) * 1e9
    out["first_centre_after_ready_ps"] = (centres[0] - r_up[0]) * 1e12
    return out


NAMES = ["t_data_ns", "bit_ps", "n_bits", "src_level_v"]


def read_run(folder):
    """The nrz bench's waveforms and pattern from a run folder."""
    vals = m.read_log_values(os.path.join(folder, "run.log"), NAMES)
    t, cols = m.read_wrdata(os.path.join(folder, "nrz.txt"))
    if len(cols) != 5:
        raise m.MeasureError(f"nrz.txt: {len(cols)} vectors, expected 5")
    ready, pd, vsrc, vout, vbl = (np.real(v) for v in cols.values())
    pattern = (vals["t_data_ns"] * 1e-9, vals["bit_ps"] * 1e-12, int(vals["n_bits"]), vals["src_level_v"])
    return t, ready, pd, vsrc, vout, float(vbl[-1]), pattern


def post(folder):
    t, ready, pd, vsrc, vout, vdd, pattern = read_run(folder)
    return figures(t, ready, pd, vsrc, vout, vdd, *pattern)


def main(argv):
    if argv[1:] == ["source"]:
        print(source_text())
        return 0
    if len(argv) != 1:
        print("usage: python3 -m verda.nrz [source]", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise m.MeasureError("SIGNOFF_DIR is not set")
        out = post(folder)
    except m.MeasureError as e:
        print(f"verda.nrz: {e}", file=sys.stderr)
        return 1
    return m.print_figures("verda.nrz", out)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
