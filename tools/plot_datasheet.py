#!/usr/bin/env python3
"""Draw the datasheet's curves from sign-off runs.

Usage: plot_datasheet.py SP_RUN_DIR LF_RUN_DIR WAKE_RUN_DIR OUT_DIR
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from verda import measure as m  # noqa: E402
from verda import post  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def plot_sp(run_dir, out):
    f, s = m.read_wrdata(os.path.join(run_dir, "sp.txt"))
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.semilogx(f / 1e9, m.db(s["S_2_1"]), label="S21")
    ax.semilogx(f / 1e9, m.db(s["S_1_1"]), label="S11")
    ax.semilogx(f / 1e9, m.db(s["S_2_2"]), label="S22")
    ax.set_xlim(0.1, 20)
    ax.set_ylim(-60, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "s_parameters.png"))
    plt.close(fig)


def plot_lf(run_dir, out):
    f, s = m.read_wrdata(os.path.join(run_dir, "sp.txt"))
    if "S_2_1" not in s:
        raise m.MeasureError(f"{run_dir}/sp.txt has no S_2_1")
    rel = m.db(s["S_2_1"]) - m.s21_db_at(f, s["S_2_1"], 1e9)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.semilogx(f / 1e6, rel, label="S21 relative to 1 GHz")

    # flatness band
    ax.fill_between([10, 3000], -1.5, 1.5, color="tab:green", alpha=0.12, label="±1.5 dB, 10 MHz to 3 GHz")
    ax.hlines([-1.5, 1.5], 10, 3000, colors="tab:green", linewidth=0.8)
    ax.vlines([10, 3000], -1.5, 1.5, colors="tab:green", linewidth=0.8)

    ax.set_xlim(1, 10e3)
    ax.set_ylim(-20, 6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("S21 re 1 GHz (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower center", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lf.png"))
    plt.close(fig)


def plot_wake(run_dir, out):
    # the wake bench's own reader checks the eleven vectors the deck writes
    t, (ready, pd, rst_n, _vgb, _vcas, _viref, _vrefs, l1, l3, l5, l7) = post._tran(run_dir, "wake.txt", 11)
    cells = post.cells_from_coils(l1, l3, l5, l7)
    ns = t * 1e9

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.6]})

    # pins stacked as logic traces
    vdd = float(np.max(rst_n))
    pins = (("READY", ready), ("PD", pd), ("RST_N", rst_n))
    for k, (name, v) in enumerate(pins):
        top.plot(ns, k + 0.75 * np.asarray(v) / vdd, linewidth=0.9, color=f"C{k}")
    top.set_yticks([k + 0.375 for k in range(len(pins))])
    top.set_yticklabels([name for name, _ in pins], fontsize=8)
    top.set_ylim(-0.15, len(pins) - 0.1)
    top.grid(True, axis="x", alpha=0.3)

    for k, i in enumerate(cells, 1):
        bottom.plot(ns, np.asarray(i) * 1e3, label=f"cell {k}", linewidth=0.9)
    bottom.annotate("50 mV DC step", xy=(901.2, 5.3), xytext=(760, 6.0), fontsize=7,
                    arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    bottom.set_ylim(-0.3, 6.8)
    bottom.set_ylabel("cell current (mA)")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(0, ns[-1])
    bottom.legend(loc="upper left", fontsize=7, ncol=3)
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"))
    plt.close(fig)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    sp_dir, lf_dir, wake_dir, out = argv[1:]
    plot_sp(sp_dir, out)
    plot_lf(lf_dir, out)
    plot_wake(wake_dir, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
