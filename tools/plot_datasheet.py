#!/usr/bin/env python3
"""Draw the datasheet's plots from the runs of the sign-off benches (generated PNGs, committed with this
generator; the figure's caption names the run).

Usage: plot_datasheet.py SP_RUN_DIR WAKE_RUN_DIR OUT_DIR
  SP_RUN_DIR   a run folder of the sp bench (holds sp.txt), e.g. build/signoff/verda/spec/sp/tt
  WAKE_RUN_DIR a run folder of the wake bench (holds wake.txt)
Writes OUT_DIR/s_parameters.png and OUT_DIR/wake.png.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from verda import measure as m  # noqa: E402
from verda import post  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    sp_dir, wake_dir, out = argv[1:]
    f, s = m.read_wrdata(os.path.join(sp_dir, "sp.txt"))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.semilogx(f / 1e9, m.db(s["S_2_1"]), label="S21")
    ax.semilogx(f / 1e9, m.db(s["S_1_1"]), label="S11")
    ax.semilogx(f / 1e9, m.db(s["S_2_2"]), label="S22")
    ax.set_xlim(0.1, 20)
    ax.set_ylim(-60, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left")
    ax.set_title(f"Verda S-parameters, schematic, sp bench ({os.path.basename(sp_dir)})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "s_parameters.png"))

    # the wake bench's own reader: it checks the file holds the ten vectors the deck writes
    t, (ready, pd, _rst, _vgb, _vcas, _viref, _vrefs, i1, i2, i3) = post._tran(wake_dir, "wake.txt", 10)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    a1.plot(t * 1e9, pd, label="PD")
    a1.plot(t * 1e9, ready, label="READY")
    a1.set_ylabel("V")
    a1.legend(loc="upper right", fontsize=8)
    for k, i in enumerate((i1, i2, i3), 1):
        a2.plot(t * 1e9, i * 1e3, label=f"cell {k}")
    a2.set_ylabel("cell current (mA)")
    a2.set_xlabel("time (ns)")
    a2.legend(loc="lower right", fontsize=8)
    a1.set_title(f"Verda wake, schematic, wake bench ({os.path.basename(wake_dir)})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
