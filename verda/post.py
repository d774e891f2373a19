"""Post-processing of the Verda benches: `python3 -m verda.post BENCH`.

Run by signoff after each run of a deck, in the project's root, with SIGNOFF_DIR set to the run's folder.
Reads what the deck wrote there (run.log and wrdata files) and prints the bench's figures as
'name = number'. Any missing or garbled input, or a circuit not in the state the bench requires, ends
with a message and a non-zero exit, and no figure is printed.
"""
import os
import sys

import numpy as np

from . import measure as m

# Each cell carries 48 times the replica's current (48 fingers against one; verda_bias, verda_gc).
MIRROR_RATIO = 48.0
AWAKE_TOL = 0.10
SETTING_TOL = 0.25

# The bias's own VDD current with the drive off: its PMOS mirrors into the Q and VCAS references and the
# Q copy (100 uA each) and into VCAS (200 uA), 5 x IREF (verda_bias).
BIAS_UNITS = 5.0
# The bias's share (VDD current less the cells) came out 9% low (ss_cold) to 11% high (ff_hot) over the
# four corners, and mismatch at tt moved it by 6% rms, 12% at most in 10 samples. The drive held on adds
# about 67 x IREF. 50% either side of 5 x IREF (0.25 to 0.75 mA at 100 uA) keeps every good sample in and
# stays inside the bias's 1 mA budget.
BIAS_SHARE_TOL = 0.50


def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return d


def awake_apart_from_drive(vals, vdd):
    """Reasons the sequencer's flags or the cells are not awake: READY high, KICK, KICKR and PDA low, each cell
    within 10% of the cells' mean and that mean within 25% of 48 x IREF. The gate-bias drive is not judged."""
    why = []
    if not vals["ready"] >= 0.9 * vdd:
        why.append(f"READY is {vals['ready']:.3f} V, not high")
    for k in ("kick", "kickr", "pd_a"):
        if not vals[k] <= 0.1 * vdd:
            why.append(f"{k} is {vals[k]:.3f} V, not low")
    cells = [vals[c] for c in ("i_cell1", "i_cell2", "i_cell3")]
    mean = sum(cells) / 3
    want = MIRROR_RATIO * vals["i_iref"]
    if not abs(mean - want) <= SETTING_TOL * want:
        why.append(f"the cells' mean current {mean*1e3:.3f} mA is not within 25% of 48 x IREF = {want*1e3:.3f} mA")
    for k, c in enumerate(cells, 1):
        if not abs(c - mean) <= AWAKE_TOL * abs(mean):
            why.append(f"i_cell{k} is {c*1e3:.3f} mA, not within 10% of the cells' mean {mean*1e3:.3f} mA")
    return why


def check_awake(vals, vdd):
    """The operating point of a small-signal bench must be the awake amplifier (design review R5, W2).

    vals holds the op's ready, kick, kickr, pd_a, drive_en (volts), i_iref, i_cell1..3 and i_vdd
    (amperes, i_vdd the macro's current from the board). Awake means the flags (READY high; KICK, KICKR,
    PDA and the gate-bias drive's enable low) and loose current tests: each cell within 10% of the
    cells' mean, that mean within 25% of 48 x IREF, and what the VDD current leaves after the cells
    within BIAS_SHARE_TOL of the bias's own 5 x IREF. The cell bounds only tell that every cell is on. Three cells
    on one VGB and VCAS spread by about 0.7% under mismatch, and the one-finger replica moves all three
    by up to 11%, so a tight bound here would void good samples. 2% is for settling. The drive's latch
    is bistable with every flag low, so its enable and the VDD current are what show it held on.
    Returns the list of reasons it is not awake (empty when awake).
    """
    names = ("ready", "kick", "kickr", "pd_a", "drive_en", "i_iref", "i_cell1", "i_cell2", "i_cell3", "i_vdd")
    why = [f"{k} is missing" for k in names if k not in vals]
    why += [f"{k} is {vals[k]}, not a number" for k in names if k in vals and not np.isfinite(vals[k])]
    if not np.isfinite(vdd) or vdd <= 0:
        why.append(f"the supply {vdd} is not a positive number")
    if why:
        return why
    why = awake_apart_from_drive(vals, vdd)
    if vals["drive_en"] > 0.1 * vdd:
        why.append(f"drive_en is {vals['drive_en']:.3f} V, not low")
    cells = [vals[c] for c in ("i_cell1", "i_cell2", "i_cell3")]
    share = vals["i_vdd"] - sum(cells)
    bias = BIAS_UNITS * vals["i_iref"]
    if not abs(share - bias) <= BIAS_SHARE_TOL * abs(bias):
        why.append(f"i_vdd is {vals['i_vdd']*1e3:.3f} mA: the cells' {sum(cells)*1e3:.3f} mA leave "
                   f"{share*1e3:.3f} mA, not within {BIAS_SHARE_TOL:.0%} of the bias's {bias*1e3:.3f} mA")
    return why


STATE = ["ready", "kick", "kickr", "pd_a", "vgb", "vcas", "i_iref", "i_cell1", "i_cell2", "i_cell3", "vdd_bench",
         "drive_en", "i_vdd"]


def sp_figures(f, s):
    """The S-parameter figures of one sp sweep ({name: vector} with S_1_1, S_1_2, S_2_1 and S_2_2)."""
    for k in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"):
        if k not in s:
            raise m.MeasureError(f"the sweep has no {k}")
    s11, s12, s21, s22 = s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"]
    rl, frl = m.return_loss_min(f, s11, 0.1e9, 2.5e9)
    mu, fmu = m.mu_min(f, s11, s12, s21, s22, 0.1e9, 20e9)
    return {
        "s21_1g_db": m.s21_db_at(f, s21, 1e9),
        "bw3db_ghz": m.bw3db(f, s21, 1e9) / 1e9,
        "rej_8g_db": m.rejection_db(f, s21, 1e9, 8e9),
        "rl_min_db": rl,
        "rl_min_at_ghz": frl / 1e9,
        "mu_min": mu,
        "mu_min_at_ghz": fmu / 1e9,
        "s21_3g_db": m.s21_db_at(f, s21, 3e9),
    }


# The coupled runs: the input coupling at the ends of its range, the output through 1 nF.
COUPLED = ("cin_low", "cin_high")
# The bias tees' DC blocks are altered to 1 aF for those runs. Over 1 fF the alter has not taken.
DC_BLOCK_OFF_F = 1e-15


def coupling_why(unit_pf, target_pf, units, blocks_f):
    """Why a coupled run is not through the least whole number of MIM units that reaches target_pf, with the
    DC blocks out of the path (empty when it is)."""
    if not all(np.isfinite(x) for x in (unit_pf, target_pf, units, blocks_f)):
        return [f"a coupling value is not a number ({unit_pf}, {target_pf}, {units}, {blocks_f})"]
    why = []
    if unit_pf <= 0 or target_pf <= 0:
        why.append(f"the unit ({unit_pf} pF) and the target ({target_pf} pF) must be positive")
    elif units != round(units) or units * unit_pf < target_pf or (units - 1) * unit_pf >= target_pf:
        why.append(f"{units:g} units of {unit_pf:.4f} pF are not the least whole number that reaches {target_pf:g} pF")
    if not 0 <= blocks_f <= DC_BLOCK_OFF_F:
        why.append(f"the DC blocks hold {blocks_f:g} F, not out of the path")
    return why


def post_sp(d):
    log = os.path.join(d, "run.log")
    vals = m.read_log_values(log, STATE)
    why = check_awake(vals, vals["vdd_bench"])
    if why:
        raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
    out = sp_figures(*m.read_wrdata(os.path.join(d, "sp.txt")))

    keys = ["cin_unit_pf"] + [f"{c}_{k}" for c in COUPLED for k in ("target_pf", "units", "blocks_f")]
    run = m.read_log_values(log, keys)
    for c in COUPLED:
        why = coupling_why(run["cin_unit_pf"], run[f"{c}_target_pf"], run[f"{c}_units"], run[f"{c}_blocks_f"])
        if why:
            raise m.MeasureError(f"the {c} run: " + "; ".join(why))
        figs = sp_figures(*m.read_wrdata(os.path.join(d, f"sp_{c}.txt")))
        out.update({f"{c}_{k}": v for k, v in figs.items()})
        out[f"{c}_pf"] = run[f"{c}_units"] * run["cin_unit_pf"]
    return out


def post_lf(d):
    vals = m.read_log_values(os.path.join(d, "run.log"), STATE)
    why = check_awake(vals, vals["vdd_bench"])
    if why:
        raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
    f, s = m.read_wrdata(os.path.join(d, "sp.txt"))
    if "S_2_1" not in s:
        raise m.MeasureError("sp.txt has no S_2_1")
    s21 = s["S_2_1"]
    dev, f_dev = m.flatness_db(f, s21, 1e9, 10e6, 3e9)
    ref = m.s21_db_at(f, s21, 1e9)
    return {
        "lf_flat_db": abs(dev),
        "lf_flat_signed_db": dev,
        "lf_flat_at_mhz": f_dev / 1e6,
        "s21_10m_rel_db": m.s21_db_at(f, s21, 10e6) - ref,
        "s21_1m_rel_db": m.s21_db_at(f, s21, 1e6) - ref,
    }


LADDER_PF = {"2": 1.132, "4": 1.252, "6": 1.132}
NODE_PARTS = (["cell_g_pf", "cell_d_pf"] + [f"t{line}{k}_pf" for line in "gd" for k in "246"]
              + [f"r{line}{k}_pf" for line in "gd" for k in "246"])


def node_figures(vals):
    """Worst departure of a shunt node from its ladder value, and worst gate-to-drain difference, in %."""
    err, diff = 0.0, 0.0
    for k, want in LADDER_PF.items():
        g, d = vals[f"cg{k}_pf"], vals[f"cd{k}_pf"]
        if not (g > 0 and d > 0):
            raise m.MeasureError(f"node {k}: a capacitance is not positive ({g}, {d} pF)")
        err = max(err, abs(g - want) / want, abs(d - want) / want)
        diff = max(diff, abs(g - d) / want)
    return {"node_err_pct": 100 * err, "line_diff_pct": 100 * diff}


def post_nodes(d):
    p = m.read_log_values(os.path.join(d, "run.log"), NODE_PARTS)
    vals = {}
    for k in LADDER_PF:
        vals[f"cg{k}_pf"] = p["cell_g_pf"] + p[f"tg{k}_pf"] + p[f"rg{k}_pf"]
        vals[f"cd{k}_pf"] = p["cell_d_pf"] + p[f"td{k}_pf"] + p[f"rd{k}_pf"]
    out = dict(vals)
    out.update(node_figures(vals))
    return out


def _tran(d, fname, ncols):
    t, cols = m.read_wrdata(os.path.join(d, fname))
    vecs = list(cols.values())
    if len(vecs) != ncols:
        raise m.MeasureError(f"{fname}: {len(vecs)} vectors, expected {ncols}")
    return t, [np.real(v) for v in vecs]


LONG_WINDOW = 0.5e-6


def wake_figures(t, ready, pd, rst_n, vgb, cells, final, vdd, n_expected, step_rises=(), min_long=LONG_WINDOW,
                 cold_start=True, quiet=True):
    """Figures of one wake transient, judged against the awake circuit's DC cell currents `final`.

    ready, pd, rst_n: the macro's pins; cells: the three cell currents; final: their values at the awake
    operating point of the same netlist and sample. A READY rise is paired with the last PD or RST_N event
    before it, and its settling window runs from that event to the next PD rise (or the end). A current
    still outside 2% at its window's end counts as settling at that end. With cold_start, the run begins
    with RST_N's release and the first READY rise (the cold start's) counts for the margin, not for
    t_ready; without it, the run begins awake and every rise is a wake from PD. At least one window must
    run min_long past its READY rise, so that a tail after READY is seen. step_rises are the rises whose
    wake carries the previous stage's DC step: their margin is also given alone, and VGB's excursion, a
    figure of quiet wakes, leaves them out. With quiet=False the run needs no quiet wake and gives no
    excursion.
    """
    half = vdd / 2
    final = [float(x) for x in final]
    if len(final) != len(cells) or not all(np.isfinite(x) and x > 0 for x in final):
        raise m.MeasureError(f"each cell needs a positive final current, got {final}")
    r_up = m.crossings(t, ready, half, True)
    r_dn = m.crossings(t, ready, half, False)
    pd_up = m.crossings(t, pd, half, True)
    pd_dn = m.crossings(t, pd, half, False)
    rst_up = m.crossings(t, rst_n, half, True)
    if len(r_up) != n_expected:
        raise m.MeasureError(f"READY rose {len(r_up)} times, expected {n_expected}")
    if cold_start and not rst_up:
        raise m.MeasureError("RST_N never released")
    first_wake = 1 if cold_start else 0
    for k in step_rises:
        if not first_wake <= k < len(r_up):
            raise m.MeasureError(f"no READY rise {k} for the input step")
    # READY may only fall because PD rose (within 5 ns)
    for tf in r_dn:
        if not any(0 <= tf - tp <= 5e-9 for tp in pd_up):
            raise m.MeasureError(f"READY fell at {tf*1e9:.2f} ns with PD low")
    t_ready, margins, vgb_exc, longest = [], [], [], 0.0
    for k, tr in enumerate(r_up):
        before = [x for x in pd_dn + pd_up + rst_up if x < tr]
        if not before or (cold_start and k == 0 and tr < rst_up[0]):
            raise m.MeasureError(f"READY rose at {tr*1e9:.1f} ns before any release")
        t0 = max(before)
        nxt = [x for x in pd_up if x > tr]
        t1 = (min(nxt) - 0.5e-9) if nxt else float(t[-1])
        if t1 - tr < 20e-9:
            raise m.MeasureError(f"READY rise at {tr*1e9:.1f} ns has under 20 ns of steady window")
        longest = max(longest, t1 - tr)
        last = t0
        for c, fin in zip(cells, final):
            last = max(last, m.last_outside(t, c, fin, 0.02, t0, t1, open_end=True))
        margins.append(tr - last)
        if k >= first_wake:
            t_ready.append(tr - max(x for x in pd_dn if x < tr))
            if k not in step_rises:
                sel = (t >= t0) & (t <= tr)
                v0 = float(np.interp(t0, t, vgb))
                vgb_exc.append(float(np.max(np.abs(vgb[sel] - v0))))
    if quiet and not vgb_exc:
        raise m.MeasureError("no quiet wake from PD")
    if longest < min_long:
        raise m.MeasureError(f"no window runs {min_long*1e9:.0f} ns past READY (longest {longest*1e9:.1f} ns)")
    out = {
        "t_ready_ns": max(t_ready) * 1e9,
        "ready_margin_ns": min(margins) * 1e9,
        "longest_window_ns": longest * 1e9,
    }
    if quiet:
        out["vgb_excursion_mv"] = max(vgb_exc) * 1e3
    if cold_start:
        out["ready_margin_cold_ns"] = margins[0] * 1e9
    for k, x in enumerate(margins):
        out[f"margin_rise{k}_ns"] = x * 1e9
    if step_rises:
        out["ready_margin_step_ns"] = min(margins[k] for k in step_rises) * 1e9
    return out


def error_at(t, cells, final, when):
    """Worst relative departure (in %) of any cell from its final current at time `when`."""
    return 100 * max(abs(float(np.interp(when, t, c)) / fin - 1) for c, fin in zip(cells, final))


def cells_from_coils(i_l1, i_l3, i_l5, i_l7):
    """Cell currents into the drain nodes D2, D4, D6 from the drain line's coil currents.

    Each coil's current is positive from the termination's end towards OUT, so a node takes what its
    left coil brings less what its right coil carries on. Exact at DC; in a transient it also counts the
    node's small capacitive current.
    """
    return [np.asarray(i_l1) - np.asarray(i_l3), np.asarray(i_l3) - np.asarray(i_l5),
            np.asarray(i_l5) - np.asarray(i_l7)]


START_TOL = {"vgb": 0.1e-3, "cell": 0.002}


def wake_reference(log):
    """The awake operating point's state and the three cells' final currents, printed before the transient."""
    state = m.read_log_values(log, STATE)
    why = check_awake(state, state["vdd_bench"])
    if why:
        raise m.MeasureError("the reference operating point is not awake: " + "; ".join(why))
    return state, [state[f"i_cell{k}"] for k in (1, 2, 3)]


def wake_run(d, keys, fname="wake.txt"):
    log = os.path.join(d, "run.log")
    state, final = wake_reference(log)
    vals = m.read_log_values(log, keys)
    t, (ready, pd, rst_n, vgb, vcas, viref, vrefs, l1, l3, l5, l7) = _tran(d, fname, 11)
    cells = cells_from_coils(l1, l3, l5, l7)
    return state, final, vals, t, ready, pd, rst_n, vgb, viref, float(vrefs[-1]), cells


def settling_figures(t, ready, vgb, cells, final, vgb_dc, vdd):
    """Departures at READY and 20 ns after it, and VGB against its DC value there."""
    r_up = m.crossings(t, ready, vdd / 2, True)
    return {
        "cell_err_at_ready_pct": max(error_at(t, cells, final, tr) for tr in r_up),
        "cell_err_after_ready_pct": max(error_at(t, cells, final, tr + 20e-9) for tr in r_up),
        "vgb_after_ready_mv": max(abs(float(np.interp(tr + 20e-9, t, vgb)) - vgb_dc) for tr in r_up) * 1e3,
    }


def iref_figures(t, ready, pd, viref, vdd):
    """IREF's pin awake (just before the first sleep with READY high) and asleep (at that sleep's end)."""
    high = [x for x in [float(t[0])] + m.crossings(t, ready, vdd / 2, True) if np.interp(x + 1e-9, t, ready) > vdd / 2]
    pd_up = [x for x in m.crossings(t, pd, vdd / 2, True) if high and x > high[0]]
    pd_dn = [x for x in m.crossings(t, pd, vdd / 2, False) if pd_up and x > pd_up[0]]
    if not pd_dn:
        raise m.MeasureError("no sleep after READY to read IREF's pin in")
    v_awake = float(np.interp(pd_up[0] - 1e-9, t, viref))
    v_sleep = float(np.interp(pd_dn[0] - 1e-9, t, viref))
    return {"v_iref_awake_v": v_awake, "v_iref_sleep_v": v_sleep, "iref_headroom_v": vdd - max(v_awake, v_sleep)}


def start_state_error(t, ready, vgb, cells, state, final, vdd):
    """Why a transient that starts from the awake operating point did not start there ([] when it did)."""
    why = []
    if ready[0] < 0.9 * vdd:
        why.append(f"READY is {ready[0]:.3f} V at the start")
    if abs(vgb[0] - state["vgb"]) > START_TOL["vgb"]:
        why.append(f"VGB starts at {vgb[0]:.6f} V against {state['vgb']:.6f} V at the op")
    for k, (c, fin) in enumerate(zip(cells, final), 1):
        if abs(c[0] / fin - 1) > START_TOL["cell"]:
            why.append(f"cell {k} starts {100 * (c[0] / fin - 1):+.2f}% off its op current")
    return why


def post_wake(d):
    """Three wakes from the awake operating point, two of them with the input's DC step up and down."""
    state, final, vals, t, ready, pd, rst_n, vgb, viref, vdd, cells = wake_run(
        d, ["n_ready_expected", "step_rise_up", "step_rise_down"])
    why = start_state_error(t, ready, vgb, cells, state, final, vdd)
    if why:
        raise m.MeasureError("the transient did not start awake: " + "; ".join(why))
    steps = (int(vals["step_rise_up"]), int(vals["step_rise_down"]))
    out = wake_figures(t, ready, pd, rst_n, vgb, cells, final, vdd, int(vals["n_ready_expected"]), steps,
                       min_long=20e-9, cold_start=False)
    out["ready_margin_step_up_ns"] = out[f"margin_rise{steps[0]}_ns"]
    out["ready_margin_step_down_ns"] = out[f"margin_rise{steps[1]}_ns"]
    out.update(settling_figures(t, ready, vgb, cells, final, state["vgb"], vdd))
    out.update(iref_figures(t, ready, pd, viref, vdd))
    return out


LONG_WATCH = 150e-9


def step_wake_figures(t, ready, pd, rst_n, vgb, cells, final, vgb_dc, vdd):
    """The one wake of a run that carries the input step: READY rises once, with at least LONG_WATCH of
    steady window after it, and the departures at and after READY."""
    f = wake_figures(t, ready, pd, rst_n, vgb, cells, final, vdd, 1, step_rises=(0,), min_long=LONG_WATCH,
                     cold_start=False, quiet=False)
    f.update(settling_figures(t, ready, vgb, cells, final, vgb_dc, vdd))
    return f


def long_sleep_figures(t, ready, pd, rst_n, vgb, cells, final, vgb_dc, vdd):
    """One wake after a long sleep: the run starts powered down, PD falls once and READY rises once, with
    at least LONG_WATCH of steady window after it."""
    half = vdd / 2
    if not (ready[0] < 0.1 * vdd and pd[0] > 0.9 * vdd):
        raise m.MeasureError(f"the run does not start asleep (READY {ready[0]:.3f} V, PD {pd[0]:.3f} V)")
    if len(m.crossings(t, pd, half, False)) != 1 or m.crossings(t, pd, half, True):
        raise m.MeasureError("PD must fall once and not rise again")
    return step_wake_figures(t, ready, pd, rst_n, vgb, cells, final, vgb_dc, vdd)


def post_wake_long(d, sign):
    """The wake after a long sleep with the input's DC step in one sign (up or down)."""
    state, final, vals, t, ready, pd, rst_n, vgb, viref, vdd, cells = wake_run(
        d, [f"vd_sleep_{sign}", f"vgb_sleep_{sign}"], f"wake_long_{sign}.txt")
    f = long_sleep_figures(t, ready, pd, rst_n, vgb, cells, final, state["vgb"], vdd)
    out = {k: f[k] for k in MERGED}
    out["vd_sleep_gap_mv"] = (vals[f"vd_sleep_{sign}"] - vals[f"vgb_sleep_{sign}"]) * 1e3
    return out


def pulse_figures(t, ready, pd, rst_n, vgb, cells, state, final, vdd):
    """One wake after a short PD pulse: the run starts awake, PD rises and falls once, READY rises once,
    with at least LONG_WATCH of steady window after it."""
    why = start_state_error(t, ready, vgb, cells, state, final, vdd)
    if why:
        raise m.MeasureError("the pulse run did not start awake: " + "; ".join(why))
    half = vdd / 2
    if len(m.crossings(t, pd, half, True)) != 1 or len(m.crossings(t, pd, half, False)) != 1:
        raise m.MeasureError("PD must rise and fall once")
    return step_wake_figures(t, ready, pd, rst_n, vgb, cells, final, state["vgb"], vdd)


def post_wake_pulse(d, sign):
    """The wake after a 2 ns PD pulse with the input's DC step in one sign (up or down)."""
    state, final, vals, t, ready, pd, rst_n, vgb, viref, vdd, cells = wake_run(d, [], f"wake_pulse_{sign}.txt")
    f = pulse_figures(t, ready, pd, rst_n, vgb, cells, state, final, vdd)
    return {k: f[k] for k in MERGED}


WORST = {"ready_margin_ns": min, "ready_margin_step_ns": min, "t_ready_ns": max, "cell_err_at_ready_pct": max,
         "cell_err_after_ready_pct": max, "vgb_after_ready_mv": max}
# What each extra wake gives; its margin also stands for the step margin.
MERGED = tuple(k for k in WORST if k != "ready_margin_step_ns")


def merge_wakes(main, extra):
    """The awake-start run's figures with those of the other wakes ({name: figures}, such as long_up or
    pulse_down): each one's figures under NAME_, and the margins, READY times and errors the worst of all.
    Every such wake carries the input step, so its margin also counts for the step margin."""
    out = dict(main)
    for name, f in extra.items():
        missing = [k for k in MERGED if k not in f]
        if missing:
            raise m.MeasureError(f"the wake {name} has no {', '.join(missing)}")
        out.update({f"{name}_{k}": v for k, v in f.items()})
        for k, worst in WORST.items():
            mine = f["ready_margin_ns"] if k == "ready_margin_step_ns" else f[k]
            out[k] = worst(out[k], mine)
    return out


def post_wake_all(d):
    """The three wakes from the awake point, the two after a long sleep and the two after a 2 ns pulse."""
    extra = {f"long_{sign}": post_wake_long(d, sign) for sign in ("up", "down")}
    extra.update({f"pulse_{sign}": post_wake_pulse(d, sign) for sign in ("up", "down")})
    return merge_wakes(post_wake(d), extra)


def post_wakecold(d):
    """The cold start from the supplies' ramp and three wakes, the last followed by 0.5 us of quiet."""
    state, final, vals, t, ready, pd, rst_n, vgb, viref, vdd, cells = wake_run(d, ["n_ready_expected"])
    out = wake_figures(t, ready, pd, rst_n, vgb, cells, final, vdd, int(vals["n_ready_expected"]))
    out.update(settling_figures(t, ready, vgb, cells, final, state["vgb"], vdd))
    out.update(iref_figures(t, ready, pd, viref, vdd))
    return out


K_BOLTZMANN = 1.380649e-23


T_REF = 290.0


def noise_figure_db(inoise_v_rthz, r_source, temp_c):
    """Noise figure at 290 K from the input-referred noise density of a .noise run.

    ngspice's source resistor makes noise at the circuit's temperature T, so the ratio to it is F_T;
    the standard figure refers the source to 290 K: F = 1 + (F_T - 1) T / 290.
    """
    if r_source <= 0 or not np.isfinite(inoise_v_rthz) or inoise_v_rthz <= 0:
        raise m.MeasureError("noise figure needs a positive input noise and source resistance")
    t_kelvin = temp_c + 273.15
    if t_kelvin <= 0:
        raise m.MeasureError("temperature below absolute zero")
    f_t = inoise_v_rthz ** 2 / (4 * K_BOLTZMANN * t_kelvin * r_source)
    return 10 * np.log10(1 + (f_t - 1) * t_kelvin / T_REF)


NOISE_GAIN_TOL = 0.02


def noise_gain_error(f, inoise, onoise, f_ac, g_ac):
    """Largest relative gap between a .noise run's gain (onoise / inoise) and |v(out)| of an .ac run
    at the same frequencies: the noise analysis solves its own operating point."""
    f, f_ac = np.asarray(f, dtype=float), np.asarray(f_ac, dtype=float)
    inoise, onoise, g_ac = (np.asarray(x, dtype=float) for x in (inoise, onoise, g_ac))
    if f.shape != inoise.shape or f.shape != onoise.shape or f_ac.shape != g_ac.shape or f.size == 0:
        raise m.MeasureError("noise and gain vectors differ in length or are empty")
    if f.shape != f_ac.shape or not np.allclose(f, f_ac, rtol=1e-9):
        raise m.MeasureError("the noise and .ac runs use other frequencies")
    if np.any(inoise <= 0) or np.any(g_ac <= 0) or not np.all(np.isfinite(onoise)):
        raise m.MeasureError("noise densities and gain must be positive and finite")
    return float(np.max(np.abs(onoise / inoise / g_ac - 1)))


def post_pwr(d):
    vals = m.read_log_values(os.path.join(d, "run.log"), STATE + ["p_vdd_w"])
    why = check_awake(vals, vals["vdd_bench"])
    if why:
        raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
    return {"p_active_mw": vals["p_vdd_w"] * 1e3}


def post_noise(d):
    vals = m.read_log_values(os.path.join(d, "run.log"), STATE)
    why = check_awake(vals, vals["vdd_bench"])
    if why:
        raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise m.MeasureError("SIGNOFF_TEMP is not set")
    f, c = m.read_wrdata(os.path.join(d, "noise.txt"))
    fa, ca = m.read_wrdata(os.path.join(d, "gain.txt"))
    for name, cols in (("inoise_spectrum", c), ("onoise_spectrum", c), ("g_ac", ca)):
        if name not in cols:
            raise m.MeasureError(f"no vector {name} in the noise run")
    inoise = np.real(c["inoise_spectrum"])
    err = noise_gain_error(f, inoise, np.real(c["onoise_spectrum"]), fa, np.real(ca["g_ac"]))
    if err > NOISE_GAIN_TOL:
        raise m.MeasureError(f"the noise run's gain is {err:.1%} off the .ac gain: not the awake circuit")
    return {"nf_1g_db": noise_figure_db(m.value_at(f, inoise, 1e9), 50.0, float(temp)),
            "noise_gain_err": err}


def post_burst(d):
    t, (ready, vout, vsrc, ibrd, vbrd) = _tran(d, "burst.txt", 5)
    vals = m.read_log_values(os.path.join(d, "run.log"), ["src_amp_v"])
    vdd = float(vbrd[-1])
    r_up = m.crossings(t, ready, vdd / 2, True)
    if len(r_up) != 1:
        raise m.MeasureError(f"READY rose {len(r_up)} times, expected once")
    t0, t1 = r_up[0], r_up[0] + 20e-9
    amp = m.tone_amplitude(t, vout, 1e9, t0, t1)
    # Available voltage into a matched 50 ohm load is half the source's open-circuit amplitude.
    gain = 20 * np.log10(amp / (vals["src_amp_v"] / 2))
    p = m.mean_between(t, -ibrd * vbrd, t0, t1)
    return {"gain_db": gain, "p_active_mw": p * 1e3, "t_ready_cold_ns": r_up[0] * 1e9}


def pd_figures(t, ready, rst_n, idd, vdd):
    """Powered-down VDD current: the mean over the 100 ns before RST_N falls again (cold start done, PD
    high) and over the last 100 ns (RST_N held low, PD high). idd_pd_ua is the larger of the two."""
    if m.crossings(t, ready, vdd / 2, True):
        raise m.MeasureError("READY rose with PD held high")
    rel = m.crossings(t, rst_n, vdd / 2, True)
    low = m.crossings(t, rst_n, vdd / 2, False)
    if len(rel) != 1 or len(low) != 1 or low[0] < rel[0] + 500e-9:
        raise m.MeasureError("RST_N must be released once and asserted once, 500 ns or more later")
    cold_done = m.mean_between(t, idd, low[0] - 100e-9, low[0])
    t1 = float(t[-1])
    if t1 - 100e-9 < low[0] + 50e-9:
        raise m.MeasureError("the run ends too soon after RST_N falls")
    in_reset = m.mean_between(t, idd, t1 - 100e-9, t1)
    return {"idd_pd_ua": max(in_reset, cold_done) * 1e6, "idd_pd_reset_ua": in_reset * 1e6,
            "idd_pd_cold_done_ua": cold_done * 1e6}


def post_pd(d):
    t, (ready, viref, vgb, ibrd, vbrd, rst_n) = _tran(d, "pd.txt", 6)
    vdd = float(vbrd[-1])
    out = pd_figures(t, ready, rst_n, -ibrd, vdd)
    out.update({"v_iref_pd_v": float(viref[-1]), "vgb_pd_v": float(vgb[-1])})
    return out


BENCHES = {"sp": post_sp, "lf": post_lf, "nodes": post_nodes, "wake": post_wake_all, "wakecold": post_wakecold,
           "noise": post_noise, "burst": post_burst, "pwr": post_pwr, "pd": post_pd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m verda.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[argv[1]](_dir())
    except m.MeasureError as e:
        print(f"verda.post {argv[1]}: {e}", file=sys.stderr)
        return 1
    return m.print_figures(f"verda.post {argv[1]}", figs)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
