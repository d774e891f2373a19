#!/usr/bin/env python3
"""Draw the datasheet's curves from sign-off runs.

Usage: plot_datasheet.py RUNS_DIR OUT_DIR
       plot_datasheet.py loop LOOP_RUN OUT_DIR
       plot_datasheet.py wake WAKE_RUN OUT_DIR

RUNS_DIR holds one `signoff sim --out` folder for each bench and corner, named BENCH_CORNER: sp_tt,
sp_ss_cold, sp_ss_hot, sp_ff_hot, model_tt ... model_ff_hot, lf_tt, wake_tt and nrz_tt.
LOOP_RUN and WAKE_RUN are `signoff sim --out` folders of one bench; its typical corner is drawn as
loop_gain.png or wake.png.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from verda import measure as m  # noqa: E402
from verda import nrz  # noqa: E402
from verda import post  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


# Each run must pass its own post again before it is drawn: signoff's exit code also counts missed rows.
CHECKS = {"sp": post.post_sp, "lf": post.post_lf, "wake": post.post_wake_all, "nrz": nrz.post}


def run_folder(runs, bench, corner):
    """The folder where signoff left one bench's run at one corner, inside RUNS_DIR/BENCH_CORNER."""
    top = os.path.join(runs, f"{bench}_{corner}")
    folder = os.path.join(top, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise m.MeasureError(f"no run of {bench} at {corner} in {top}")
    if bench in CHECKS:
        CHECKS[bench](folder)
    return folder


def read_model_gd(folder):
    """The model bench's verda_model_gd.csv: frequency, S21 in dB and group delay in ps."""
    path = os.path.join(folder, "verda_model_gd.csv")
    try:
        with open(path) as f:
            head = f.readline().strip().split(",")
            data = np.loadtxt(f, delimiter=",", ndmin=2)
    except (OSError, ValueError) as e:
        raise m.MeasureError(f"{path}: {e}") from e
    if head != ["freq_hz", "s21_db", "group_delay_ps"] or data.shape[1] != 3 or len(data) < 3:
        raise m.MeasureError(f"{path}: not the model's group-delay table")
    if not np.all(np.isfinite(data)):
        raise m.MeasureError(f"{path}: holds nan or inf")
    return data[:, 0], data[:, 1], data[:, 2]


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
    for at, text in ((51.2, "input DC +50 mV"), (325.1, "input DC -50 mV")):
        bottom.annotate(text, xy=(at, 5.3), xytext=(at + 12, 6.1), fontsize=7,
                        arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    bottom.set_ylim(-0.3, 6.8)
    bottom.set_ylabel("cell current (mA)")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(0, ns[-1])
    bottom.legend(loc="lower center", fontsize=7, ncol=3)
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"))
    plt.close(fig)


def plot_sp_corners(folders, out):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for k, (corner, folder) in enumerate(folders.items()):
        f, s = m.read_wrdata(os.path.join(folder, "sp.txt"))
        ax.semilogx(f / 1e9, m.db(s["S_2_1"]), color=f"C{k}", label=f"S21 {corner}")
        ax.semilogx(f / 1e9, m.db(s["S_1_1"]), color=f"C{k}", linestyle="--", linewidth=0.9,
                    label=f"S11 {corner}")
    ax.set_xlim(0.1, 20)
    ax.set_ylim(-60, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left", fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "s_corners.png"))
    plt.close(fig)


def plot_group_delay(folders, out):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for k, (corner, folder) in enumerate(folders.items()):
        f, _s21, gd = read_model_gd(folder)
        sel = (f >= 0.1e9) & (f <= 6e9)
        ax.plot(f[sel] / 1e9, gd[sel], color=f"C{k}", label=corner)

    # the spread's band
    ax.axvspan(0.1, 3, color="tab:green", alpha=0.08, label="0.1 to 3 GHz")

    ax.set_xlim(0, 6)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("group delay of S21 (ps)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "group_delay.png"))
    plt.close(fig)


def plot_model_vs_macro(pairs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                      gridspec_kw={"height_ratios": [1.6, 1]})
    for k, (corner, (sp_folder, model_folder)) in enumerate(pairs.items()):
        f, s = m.read_wrdata(os.path.join(sp_folder, "sp.txt"))
        fm, s21_model, _gd = read_model_gd(model_folder)
        macro = m.db(s["S_2_1"])
        top.semilogx(f / 1e9, macro, color=f"C{k}", label=f"{corner} transistors")
        top.semilogx(fm / 1e9, s21_model, color=f"C{k}", linestyle=":", linewidth=1.6, label=f"{corner} model")

        # the model on the transistor run's frequencies
        sel = (f >= max(fm[0], 0.1e9)) & (f <= min(fm[-1], 10e9))
        on_macro = np.interp(np.log(f[sel]), np.log(fm), s21_model)
        bottom.semilogx(f[sel] / 1e9, on_macro - macro[sel], color=f"C{k}")

    top.set_xlim(0.1, 10)
    top.set_ylim(-30, 18)
    top.set_ylabel("S21 (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left", fontsize=6.5, ncol=2)
    bottom.axhspan(-0.5, 0.5, color="tab:green", alpha=0.12)
    bottom.set_ylim(-2, 2)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("model less\ntransistors (dB)", fontsize=8)
    bottom.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_vs_macro.png"))
    plt.close(fig)


def plot_nrz(folder, out):
    t, ready, pd, vsrc, vout, vdd, (t0, bit, n, level) = nrz.read_run(folder)
    figs = nrz.figures(t, ready, pd, vsrc, vout, vdd, t0, bit, n, level)
    t_ready = m.crossings(t, ready, vdd / 2, True)[0]
    bits, centres = nrz.bits_from_source(t, vsrc, t0, bit, n, level)
    after = centres > t_ready
    bits, marks = bits[after], centres[after] + figs["delay_ps"] * 1e-12
    sign = figs["polarity"]
    base = sign * nrz.baseline(marks, sign * np.interp(marks, t, vout), bits)
    mv = vout * 1e3

    fig, (wave, eye) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, gridspec_kw={"width_ratios": [1.7, 1]})

    # every bit after READY, with the bit-centre samples and the fitted baseline
    sel = (t >= t_ready - 2e-9) & (t <= marks[-1] + bit)
    wave.plot((t[sel] - t_ready) * 1e9, mv[sel], linewidth=0.6)
    wave.plot((marks - t_ready) * 1e9, np.interp(marks, t, mv), ".", color="C3", markersize=2.5,
              label="bit centres")
    wave.plot((marks - t_ready) * 1e9, base * 1e3, "--", color="k", linewidth=0.8, label="baseline fit")
    wave.axvline(0, color="k", linewidth=0.7)
    wave.annotate("READY", xy=(0, 0.93), xycoords=("data", "axes fraction"), xytext=(3, 0),
                  textcoords="offset points", fontsize=7)
    wave.set_xlabel("time after READY (ns)")
    wave.set_ylabel("output (mV)")
    wave.set_title(f"eye opening {figs['eye_open_pct']:.0f}% of {figs['amp_mv']:.0f} mV, "
                   f"drift {figs['baseline_drift_mv']:.0f} mV", fontsize=8)
    wave.grid(True, alpha=0.3)
    wave.legend(loc="lower right", fontsize=7)

    # eye over two bit periods with the baseline fit taken out
    span = np.arange(-bit, bit, 2e-12)
    for c in marks[1:-1]:
        level_here = np.interp(c + span, marks, base)
        eye.plot(span * 1e12, (np.interp(c + span, t, vout) - level_here) * 1e3, color="C0", linewidth=0.4,
                 alpha=0.35)
    eye.axvline(0, color="C3", linewidth=0.7)
    eye.set_xlim(-bit * 1e12, bit * 1e12)
    eye.set_xlabel("time from bit centre (ps)")
    eye.set_ylabel("output less baseline (mV)")
    eye.set_title(f"without drift: {figs['eye_open_detrended_pct']:.0f}%", fontsize=8)
    eye.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "nrz.png"))
    plt.close(fig)
    return figs


LOOP_CURVES = (("closed", "110pf", "SWO closed, 110 pF"), ("closed", "bench", "SWO closed, 75 units"),
               ("closed", "150pf", "SWO closed, 150 pF"), ("open", "150pf", "SWO open"))


def plot_loop(run_dir, out):
    """The gate-bias drive's loop gain, both switch states, from the loop bench's csv files."""
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=DPI, sharex=True)
    for state, case, label in LOOP_CURVES:
        path = os.path.join(run_dir, f"loop_gain_{state}_{case}.csv")
        try:
            data = np.loadtxt(path, delimiter=",", skiprows=1)
        except (OSError, ValueError) as e:
            raise m.MeasureError(f"no loop gain {path}: {e}") from e
        if data.ndim != 2 or data.shape[1] != 3 or len(data) < 3:
            raise m.MeasureError(f"{path}: not three columns of data")
        mag.semilogx(data[:, 0] / 1e6, data[:, 1], label=label)
        ph.semilogx(data[:, 0] / 1e6, data[:, 2], label=label)
    mag.axhline(0, color="k", linewidth=0.8)
    ph.axhline(-135, color="tab:red", linewidth=0.8, linestyle="--", label="45 deg margin")
    mag.set_ylim(-40, 45)
    ph.set_ylim(-240, 10)
    ph.set_xlim(0.01, 3000)
    mag.set_ylabel("loop gain (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (MHz)")
    for ax in (mag, ph):
        ax.grid(True, which="both", alpha=0.3)
    mag.legend(loc="lower left", fontsize=7)
    ph.legend(loc="lower left", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "loop_gain.png"))
    plt.close(fig)


def main(argv):
    single = {"loop": (plot_loop, "loop_gain.png"), "wake": (plot_wake, "wake.png")}
    if len(argv) == 4 and argv[1] in single:
        draw, name = single[argv[1]]
        try:
            folder = os.path.join(argv[2], "spec", argv[1], "tt")
            if argv[1] in CHECKS:
                CHECKS[argv[1]](folder)
            os.makedirs(argv[3], exist_ok=True)
            draw(folder, argv[3])
        except m.MeasureError as e:
            print(f"plot_datasheet: {e}", file=sys.stderr)
            return 1
        print(f"{os.path.join(argv[3], name)}: {folder}")
        return 0
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs, out = argv[1:]
    try:
        sp = {c: run_folder(runs, "sp", c) for c in CORNERS}
        model = {c: run_folder(runs, "model", c) for c in CORNERS}
        lf = run_folder(runs, "lf", "tt")
        wake = run_folder(runs, "wake", "tt")
        nrz_run = run_folder(runs, "nrz", "tt")
        os.makedirs(out, exist_ok=True)
        plot_sp(sp["tt"], out)
        plot_lf(lf, out)
        plot_wake(wake, out)
        plot_sp_corners(sp, out)
        plot_group_delay(model, out)
        plot_model_vs_macro({c: (sp[c], model[c]) for c in CORNERS}, out)
        figs = plot_nrz(nrz_run, out)
    except (m.MeasureError, KeyError) as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    made = {"s_parameters.png": [sp["tt"]], "lf.png": [lf], "wake.png": [wake],
            "s_corners.png": list(sp.values()), "group_delay.png": list(model.values()),
            "model_vs_macro.png": [v for c in CORNERS for v in (sp[c], model[c])], "nrz.png": [nrz_run]}
    for name, folders in made.items():
        print(f"{os.path.join(out, name)}: {' '.join(folders)}")
    print(f"nrz at tt: eye opening {figs['eye_open_pct']:.1f}%, first-bit error {figs['first_bit_err_pct']:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
