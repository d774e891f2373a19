"""Stability of each gain cell's cascode-gate node, from the vcas bench: `python3 -m verda.vcas`."""
import os
import sys

import numpy as np

from . import measure as m
from .post import STATE, check_awake

CELLS = (1, 2, 3)
BAND = (0.1e9, 30e9)


def least_real_part(f, z, f_lo=BAND[0], f_hi=BAND[1]):
    """Least Re(Z) over [f_lo, f_hi] and the frequency where it occurs; the sweep must cover the band.

    A cascode gate is a negative resistance, and its route inductance resonates with it. While the
    driving-point impedance keeps a positive real part over the band, the node is passive there and
    cannot hold an oscillation.
    """
    f = m._check_freq(f, z)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise m.MeasureError("the sweep does not cover 0.1 to 30 GHz")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    real = np.real(np.asarray(z, dtype=complex)[sel])
    k = int(np.argmin(real))
    return float(real[k]), float(f[sel][k])


def read_impedance(path):
    f, cols = m.read_wrdata(path)
    if len(cols) != 1:
        raise m.MeasureError(f"{path}: {len(cols)} vectors, expected one impedance")
    z = list(cols.values())[0]
    if not np.iscomplexobj(z):
        raise m.MeasureError(f"{path}: the impedance is not complex")
    return f, z


def figures(sweeps):
    """Figures from {cell: (f, z)}: each cell's least Re(Z), and the worst cell with its frequency."""
    if sorted(sweeps) != list(CELLS):
        raise m.MeasureError(f"impedances of cells {sorted(sweeps)}, expected {list(CELLS)}")
    out, worst = {}, None
    for cell in CELLS:
        real, freq = least_real_part(*sweeps[cell])
        out[f"vcas{cell}_re_min_ohm"] = real
        if worst is None or real < worst[0]:
            worst = (real, freq, cell)
    out["vcas_re_min_ohm"] = worst[0]
    out["vcas_re_min_ghz"] = worst[1] / 1e9
    out["vcas_re_min_cell"] = float(worst[2])
    return out


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise m.MeasureError("SIGNOFF_DIR is not set")
        state = m.read_log_values(os.path.join(folder, "run.log"), STATE)
        why = check_awake(state, state["vdd_bench"])
        if why:
            raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
        sweeps = {cell: read_impedance(os.path.join(folder, f"vcas{cell}.txt")) for cell in CELLS}
        out = figures(sweeps)
    except m.MeasureError as e:
        print(f"verda.vcas: {e}", file=sys.stderr)
        return 1
    return m.print_figures("verda.vcas", out)


if __name__ == "__main__":
    sys.exit(main())
