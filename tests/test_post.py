"""Short tests of the bench post-processing (verda.post): the awake guard, the wake figures and the noise
figure, on signals with known answers."""
import math

import numpy as np
import pytest

from verda import measure as m
from verda import post

VDD = 1.8


def _state(**kw):
    """An awake op; unless given, i_vdd is the cells' current plus the bias's 5 x IREF."""
    s = dict(ready=1.8, kick=0.0, kickr=0.0, pd_a=0.0, drive_en=0.0, i_iref=100e-6,
             i_cell1=4.8e-3, i_cell2=4.8e-3, i_cell3=4.8e-3)
    s.update(kw)
    s.setdefault("i_vdd", s["i_cell1"] + s["i_cell2"] + s["i_cell3"] + 5 * s["i_iref"])
    return s


def test_awake_passes_and_each_fault_is_named():
    assert post.check_awake(_state(), VDD) == []
    assert post.check_awake(_state(ready=0.0), VDD)
    assert post.check_awake(_state(kick=1.8), VDD)
    assert post.check_awake(_state(pd_a=1.8), VDD)
    assert post.check_awake(_state(kickr=1.8), VDD)
    assert post.check_awake(_state(drive_en=1.8), VDD)
    # the drive's 6.7 mA on top of the awake current, with every flag low
    assert post.check_awake(_state(i_vdd=3 * 4.8e-3 + 0.5e-3 + 6.7e-3), VDD)
    # a cell 15% off the others in either direction, first or last
    assert post.check_awake(_state(i_cell1=4.8e-3 * 1.16), VDD)
    assert post.check_awake(_state(i_cell3=4.8e-3 * 0.85), VDD)
    # a mismatch sample's 2.3% spread is still awake
    assert post.check_awake(_state(i_cell2=4.8e-3 * 1.023), VDD) == []
    assert post.check_awake(_state(i_cell1=4.8e-3 * 0.977), VDD) == []
    # all three cells together off the replica's setting: 12% passes, 30% (or a cell at zero) does not
    three = dict(i_cell1=4.8e-3 * 0.88, i_cell2=4.8e-3 * 0.88, i_cell3=4.8e-3 * 0.88)
    assert post.check_awake(_state(**three), VDD) == []
    low = dict(i_cell1=4.8e-3 * 0.7, i_cell2=4.8e-3 * 0.7, i_cell3=4.8e-3 * 0.7)
    assert post.check_awake(_state(**low), VDD)
    assert post.check_awake(_state(i_cell2=0.0), VDD)


FINAL = [4.8e-3] * 3


def _wake_signals(settle_taus, ready_delays):
    """A cold start and wakes 400 ns apart; cell current settles exponentially to 4.8 mA after each release."""
    n = len(settle_taus)
    rel = [20e-9] + [100e-9 + 400e-9 * k for k in range(1, n)]
    sleeps = [400e-9 * (k + 1) for k in range(n - 1)] + [rel[-1] + 700e-9]
    t = np.arange(0, sleeps[-1], 0.05e-9)
    rst = np.where(t > 10e-9, VDD, 0.0)
    # PD high until the cold start's release, and from each sleep to the next release
    pd = np.where(t < rel[0], VDD, 0.0)
    for s, r in zip(sleeps[:-1], rel[1:]):
        pd[(t > s) & (t < r)] = VDD
    cell = np.zeros_like(t)
    ready = np.zeros_like(t)
    for r, s, tau, dly in zip(rel, sleeps, settle_taus, ready_delays):
        sel = (t >= r) & (t < s)
        cell[sel] = 4.8e-3 * (1 - np.exp(-(t[sel] - r) / tau))
        ready[(t >= r + dly) & (t < s + 1e-9)] = VDD
    return t, ready, pd, rst, cell


def test_wake_figures_known_answer():
    taus = [20e-9, 10e-9, 15e-9]
    dlys = [200e-9, 85e-9, 90e-9]
    t, ready, pd, rst, cell = _wake_signals(taus, dlys)
    vgb = np.full_like(t, 0.83)
    f = post.wake_figures(t, ready, pd, rst, vgb, [cell, cell, cell], FINAL, VDD, 3)
    assert f["t_ready_ns"] == pytest.approx(90.0, abs=0.2)  # the worst of 85 and 90
    settle = [tau * math.log(50) for tau in taus]
    margins = [d - s for d, s in zip(dlys, settle)]
    assert f["ready_margin_ns"] == pytest.approx(min(margins) * 1e9, abs=0.3)
    assert f["ready_margin_cold_ns"] == pytest.approx(margins[0] * 1e9, abs=0.3)
    assert f["vgb_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["longest_window_ns"] == pytest.approx(1600 - 990, abs=0.2)


def test_wake_margin_worst_in_either_order():
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 25e-9], [200e-9, 85e-9, 85e-9])
    a = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    t, ready, pd, rst, cell = _wake_signals([20e-9, 25e-9, 10e-9], [200e-9, 85e-9, 85e-9])
    b = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    assert a["ready_margin_ns"] == pytest.approx(b["ready_margin_ns"], abs=0.2)
    assert a["ready_margin_ns"] == pytest.approx((85e-9 - 25e-9 * math.log(50)) * 1e9, abs=0.3)


def test_worst_cell_in_either_order():
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 10e-9], [200e-9, 85e-9, 85e-9])
    slow = cell.copy()
    sel = (t >= 500e-9) & (t < 800e-9)
    slow[sel] = 4.8e-3 * (1 - np.exp(-(t[sel] - 500e-9) / 30e-9))
    want = (85e-9 - 30e-9 * math.log(50)) * 1e9
    for cells in ([slow, cell, cell], [cell, cell, slow]):
        f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), cells, FINAL, VDD, 3)
        assert f["ready_margin_ns"] == pytest.approx(want, abs=0.3)


def test_ready_too_early_is_negative():
    t, ready, pd, rst, cell = _wake_signals([20e-9, 30e-9, 10e-9], [200e-9, 50e-9, 85e-9])
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    assert f["ready_margin_ns"] < 0


def test_wake_missing_rise_fails():
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 15e-9], [200e-9, 85e-9, 90e-9])
    with pytest.raises(m.MeasureError):
        post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 4)


def test_final_missing_or_garbled_fails():
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 15e-9], [200e-9, 85e-9, 90e-9])
    zero = np.zeros_like(t)
    for bad in ([4.8e-3] * 2, [4.8e-3, float("nan"), 4.8e-3], [4.8e-3, -4.8e-3, 4.8e-3], [0.0] * 3):
        with pytest.raises(m.MeasureError):
            post.wake_figures(t, ready, pd, rst, zero, [cell] * 3, bad, VDD, 3)


def test_a_tail_after_ready_needs_a_long_window():
    # the same wakes, cut 300 ns after the last READY: no window runs 0.5 us
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 15e-9], [200e-9, 85e-9, 90e-9])
    keep = t < 1290e-9
    with pytest.raises(m.MeasureError):
        post.wake_figures(t[keep], ready[keep], pd[keep], rst[keep], np.zeros(keep.sum()), [cell[keep]] * 3,
                          FINAL, VDD, 3)


def test_a_slow_tail_fails_against_dc_where_the_pre_sleep_reference_passed():
    # The second wake comes up 1.5% high and decays with 1 us to its DC value, 2.5% under that level, so
    # it is 4.1% over its final value at READY. The mean of the 10 ns before the next sleep (the old
    # reference) is 1.1% high too, and against it the wake settles 60 ns before READY.
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 15e-9], [200e-9, 85e-9, 90e-9])
    level = 4.8e-3 / 0.975
    sel = (t >= 500e-9) & (t < 800e-9)
    x = t[sel] - 500e-9
    cell = cell.copy()
    cell[sel] = (4.8e-3 + (1.015 * level - 4.8e-3) * np.exp(-x / 1e-6)) * (1 - np.exp(-x / 10e-9))
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    assert f["margin_rise1_ns"] == pytest.approx(585 - 799.5, abs=0.3)
    assert f["ready_margin_ns"] < 0
    old = m.mean_between(t, cell, 789.5e-9, 799.5e-9)
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, [old] * 3, VDD, 3)
    assert f["margin_rise1_ns"] > 30


def test_noise_figure_known_answer():
    # input-referred noise twice the source's own power: 3.01 dB when the circuit sits at 290 K
    kt4r = 4 * post.K_BOLTZMANN * 290.0 * 50
    assert post.noise_figure_db(math.sqrt(2 * kt4r), 50, 290 - 273.15) == pytest.approx(3.0103, abs=1e-3)
    # the same ratio at 85 C: the added noise is referred to a 290 K source, F = 1 + 358.15 / 290
    kt4r = 4 * post.K_BOLTZMANN * 358.15 * 50
    assert post.noise_figure_db(math.sqrt(2 * kt4r), 50, 85) == pytest.approx(3.4926, abs=1e-3)
    # and at -40 C it reads lower than the ratio itself
    kt4r = 4 * post.K_BOLTZMANN * 233.15 * 50
    assert post.noise_figure_db(math.sqrt(2 * kt4r), 50, -40) == pytest.approx(2.5623, abs=1e-3)
    with pytest.raises(m.MeasureError):
        post.noise_figure_db(-1.0, 50, 27)
    with pytest.raises(m.MeasureError):
        post.noise_figure_db(1e-9, 0, 27)


def test_noise_gain_error_known_answer():
    f = np.array([0.5e9, 1e9, 2e9])
    inoise = np.array([2e-9, 1e-9, 1e-9])
    g = np.array([1.5, 1.6, 1.7])
    assert post.noise_gain_error(f, inoise, inoise * g, f, g) == pytest.approx(0.0, abs=1e-12)
    # one point at half the gain, as a powered-down operating point would give: 50% off
    on = inoise * g
    on[1] /= 2
    assert post.noise_gain_error(f, inoise, on, f, g) == pytest.approx(0.5, rel=1e-9)
    # the largest gap is picked whichever way it lies
    on = inoise * g * np.array([1.01, 0.97, 1.0])
    assert post.noise_gain_error(f, inoise, on, f, g) == pytest.approx(0.03, rel=1e-6)
    on = inoise * g * np.array([0.97, 1.01, 1.0])
    assert post.noise_gain_error(f, inoise, on, f, g) == pytest.approx(0.03, rel=1e-6)


def test_noise_gain_error_bad_input_fails():
    f = np.array([0.5e9, 1e9])
    with pytest.raises(m.MeasureError):
        post.noise_gain_error(f, [1e-9], [1e-9], f, [1.0, 1.0])
    with pytest.raises(m.MeasureError):
        post.noise_gain_error(f, [1e-9, 1e-9], [1e-9, 1e-9], f * 1.1, [1.0, 1.0])
    with pytest.raises(m.MeasureError):
        post.noise_gain_error(f, [1e-9, -1e-9], [1e-9, 1e-9], f, [1.0, 1.0])
    with pytest.raises(m.MeasureError):
        post.noise_gain_error([], [], [], [], [])


def test_cells_from_coils_known_answer():
    # 6 mA from the termination, 8.4 mA from the feed at OUT; cells take 4, 5 and 5.4 mA
    i_l1, i_l3, i_l5, i_l7 = 6e-3, 2e-3, -3e-3, -8.4e-3
    c = post.cells_from_coils(i_l1, i_l3, i_l5, i_l7)
    assert [float(x) for x in c] == pytest.approx([4e-3, 5e-3, 5.4e-3])
    # a coil current of the wrong sign shows as a wrong cell, not a right one
    c = post.cells_from_coils(-i_l1, i_l3, i_l5, i_l7)
    assert float(c[0]) == pytest.approx(-8e-3)


def test_final_is_the_dc_current():
    # the second wake settles 5% below its DC current: it never gets within 2% of final
    t, ready, pd, rst, cell = _wake_signals([20e-9, 10e-9, 15e-9], [200e-9, 85e-9, 90e-9])
    sel = (t >= 500e-9) & (t < 800e-9)
    cell = cell.copy()
    cell[sel] *= 0.95
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    # window of the second wake ends at the next PD rise (800 ns) less 0.5 ns; READY at 585 ns
    assert f["ready_margin_ns"] == pytest.approx(585 - 799.5, abs=0.3)
    # and 5% above it counts the same
    cell[sel] *= 1.05 / 0.95
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3)
    assert f["ready_margin_ns"] == pytest.approx(585 - 799.5, abs=0.3)


def test_open_end_settling():
    t = np.linspace(0, 10e-9, 101)
    assert m.last_outside(t, np.zeros(101), 1.0, 0.02, 0, 10e-9, open_end=True) == pytest.approx(10e-9)


def _pd_signals(i_done, i_reset, release=300e-9, again=1700e-9, t_end=1900e-9):
    t = np.linspace(0, t_end, 19001)
    rst = np.where((t < release) | (t >= again), 0.0, VDD)
    idd = np.where(t < again, i_done, i_reset)
    return t, np.zeros_like(t), rst, idd


def test_pd_worst_window_in_either_order():
    t, ready, rst, idd = _pd_signals(3e-6, 0.2e-6)
    f = post.pd_figures(t, ready, rst, idd, VDD)
    assert f["idd_pd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert f["idd_pd_reset_ua"] == pytest.approx(0.2, rel=1e-3)
    t, ready, rst, idd = _pd_signals(0.2e-6, 3e-6)
    assert post.pd_figures(t, ready, rst, idd, VDD)["idd_pd_ua"] == pytest.approx(3.0, rel=1e-3)


def test_pd_refuses_a_ready_rise_or_a_missing_release():
    t, ready, rst, idd = _pd_signals(1e-6, 1e-6)
    with pytest.raises(m.MeasureError):
        post.pd_figures(t, np.where(t > 900e-9, VDD, 0.0), rst, idd, VDD)
    with pytest.raises(m.MeasureError):
        post.pd_figures(t, ready, np.zeros_like(t), idd, VDD)
    with pytest.raises(m.MeasureError):
        post.pd_figures(t, ready, np.where(t > 300e-9, VDD, 0.0), idd, VDD)


def _nodes(**kw):
    v = {"cg2_pf": 1.132, "cg4_pf": 1.252, "cg6_pf": 1.132, "cd2_pf": 1.132, "cd4_pf": 1.252, "cd6_pf": 1.132}
    v.update(kw)
    return v


def test_nodes_known_answer_and_worst_in_either_line():
    f = post.node_figures(_nodes())
    assert f["node_err_pct"] == pytest.approx(0.0, abs=1e-9)
    f = post.node_figures(_nodes(cg4_pf=1.252 * 1.05))
    assert f["node_err_pct"] == pytest.approx(5.0, rel=1e-6)
    assert f["line_diff_pct"] == pytest.approx(5.0, rel=1e-6)
    # a low drain node and a smaller high gate node: the low one is the worst
    f = post.node_figures(_nodes(cd2_pf=1.132 * 0.96, cg6_pf=1.132 * 1.02))
    assert f["node_err_pct"] == pytest.approx(4.0, rel=1e-6)
    f = post.node_figures(_nodes(cg2_pf=1.132 * 0.96, cd6_pf=1.132 * 1.02))
    assert f["node_err_pct"] == pytest.approx(4.0, rel=1e-6)


def test_nodes_refuse_a_missing_or_negative_node():
    with pytest.raises(m.MeasureError):
        post.node_figures(_nodes(cd4_pf=-1.0))
    with pytest.raises(KeyError):
        post.node_figures({"cg2_pf": 1.0})


def test_step_wake_margin_alone_and_left_out_of_vgb():
    # the second wake (rise 2) is the slow one and carries the step; VGB jumps 20 mV only in it
    taus = [20e-9, 10e-9, 25e-9]
    dlys = [200e-9, 85e-9, 85e-9]
    t, ready, pd, rst, cell = _wake_signals(taus, dlys)
    vgb = 0.83 + np.where((t > 905e-9) & (t < 950e-9), 0.02, 0.0) + np.where((t > 510e-9) & (t < 520e-9), 3e-4, 0.0)
    f = post.wake_figures(t, ready, pd, rst, vgb, [cell] * 3, FINAL, VDD, 3, step_rises=(2,))
    assert f["ready_margin_step_ns"] == pytest.approx((85e-9 - 25e-9 * math.log(50)) * 1e9, abs=0.3)
    assert f["vgb_excursion_mv"] == pytest.approx(0.3, abs=1e-6)
    # counted as a quiet wake, the 20 mV jump is the excursion
    f = post.wake_figures(t, ready, pd, rst, vgb, [cell] * 3, FINAL, VDD, 3)
    assert f["vgb_excursion_mv"] == pytest.approx(20.0, abs=1e-6)
    assert "ready_margin_step_ns" not in f
    # with both warm wakes carrying a step, no quiet wake is left
    with pytest.raises(m.MeasureError):
        post.wake_figures(t, ready, pd, rst, vgb, [cell] * 3, FINAL, VDD, 3, step_rises=(1, 2))
    # the step margin is the worse of two step wakes, in either order
    for taus in ([20e-9, 10e-9, 25e-9, 15e-9, 10e-9], [20e-9, 10e-9, 15e-9, 25e-9, 10e-9]):
        t, ready, pd, rst, cell = _wake_signals(taus, [200e-9] + [85e-9] * 4)
        f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 5, step_rises=(2, 3))
        assert f["ready_margin_step_ns"] == pytest.approx((85e-9 - 25e-9 * math.log(50)) * 1e9, abs=0.3)
    t, ready, pd, rst, cell = _wake_signals(taus, dlys)
    for bad in ((3,), (0,)):
        with pytest.raises(m.MeasureError):
            post.wake_figures(t, ready, pd, rst, vgb, [cell] * 3, FINAL, VDD, 3, step_rises=bad)


def _wake_log(path, state):
    lines = [f"{k} = {v}" for k, v in state.items()] + ["n_ready_expected = 3", "step_rise_up = 1",
                                                         "step_rise_down = 2"]
    path.write_text("\n".join(lines) + "\n")


def test_post_wake_refuses_a_missing_or_not_awake_reference(tmp_path):
    # no transient is needed to fail: the reference is read first
    state = _state(vgb=0.836, vcas=1.28, vdd_bench=1.8)
    state.pop("i_cell2")
    _wake_log(tmp_path / "run.log", state)
    with pytest.raises(m.MeasureError):
        post.post_wake(str(tmp_path))
    _wake_log(tmp_path / "run.log", _state(vgb=0.836, vcas=1.28, vdd_bench=1.8, ready=0.0))
    with pytest.raises(m.MeasureError):
        post.post_wake(str(tmp_path))


def _awake_start(signals):
    """The same signals as a run that starts awake: drop the cold start, READY high from t = 0."""
    t, ready, pd, rst, cell = signals
    keep = t >= 300e-9
    t, ready, pd, rst, cell = (x[keep] for x in (t, ready, pd, rst, cell))
    return t - t[0], ready, pd, np.full_like(t, VDD), cell


def test_awake_start_counts_every_rise_as_a_wake():
    taus = [20e-9, 10e-9, 15e-9, 12e-9]
    dlys = [200e-9, 85e-9, 90e-9, 80e-9]
    t, ready, pd, rst, cell = _awake_start(_wake_signals(taus, dlys))
    f = post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 3, min_long=20e-9,
                          cold_start=False)
    assert f["t_ready_ns"] == pytest.approx(90.0, abs=0.2)
    want = min(d - tau * math.log(50) for tau, d in zip(taus[1:], dlys[1:]))
    assert f["ready_margin_ns"] == pytest.approx(want * 1e9, abs=0.3)
    assert "ready_margin_cold_ns" not in f
    # the same run read as a cold start has one rise too few
    with pytest.raises(m.MeasureError):
        post.wake_figures(t, ready, pd, rst, np.zeros_like(t), [cell] * 3, FINAL, VDD, 4, min_long=20e-9)


def test_start_state_error_names_each_departure():
    t = np.linspace(0, 10e-9, 11)
    state = {"vgb": 0.836}
    cells = [np.full_like(t, 4.8e-3)] * 3
    ok = post.start_state_error(t, np.full_like(t, VDD), np.full_like(t, 0.836), cells, state, FINAL, VDD)
    assert ok == []
    why = post.start_state_error(t, np.zeros_like(t), np.full_like(t, 0.838), [cells[0] * 1.01] + cells[1:],
                                 state, FINAL, VDD)
    assert len(why) == 3
    # 0.05 mV and 0.1% are the tolerances' insides, either sign
    for sign in (1, -1):
        assert post.start_state_error(t, np.full_like(t, VDD), np.full_like(t, 0.836 + sign * 0.05e-3),
                                      [c * (1 + sign * 0.001) for c in cells], state, FINAL, VDD) == []


def _long_sleep(tau, dly, t_end=252e-9):
    """A run that starts powered down: PD falls at 2 ns and the cells settle with tau; READY dly later."""
    t = np.arange(0, t_end, 0.05e-9)
    rel = 2.05e-9
    pd = np.where(t < rel, VDD, 0.0)
    cell = np.where(t >= rel, 4.8e-3 * (1 - np.exp(-(t - rel) / tau)), 0.0)
    ready = np.where(t >= rel + dly, VDD, 0.0)
    return t, ready, pd, np.full_like(t, VDD), cell


def test_long_sleep_known_answer():
    t, ready, pd, rst, cell = _long_sleep(15e-9, 85e-9)
    f = post.long_sleep_figures(t, ready, pd, rst, np.full_like(t, 0.836), [cell] * 3, FINAL, 0.836, VDD)
    assert f["ready_margin_ns"] == pytest.approx((85e-9 - 15e-9 * math.log(50)) * 1e9, abs=0.2)
    assert f["t_ready_ns"] == pytest.approx(85.0, abs=0.2)
    assert f["cell_err_at_ready_pct"] == pytest.approx(100 * math.exp(-85 / 15), rel=0.05)
    assert "vgb_excursion_mv" not in f
    # twice the settling time leaves READY early
    t, ready, pd, rst, cell = _long_sleep(30e-9, 85e-9)
    f = post.long_sleep_figures(t, ready, pd, rst, np.full_like(t, 0.836), [cell] * 3, FINAL, 0.836, VDD)
    assert f["ready_margin_ns"] == pytest.approx((85e-9 - 30e-9 * math.log(50)) * 1e9, abs=0.2)
    assert f["ready_margin_ns"] < 0


def test_long_sleep_refuses_a_run_that_is_not_one_wake_from_sleep():
    t, ready, pd, rst, cell = _long_sleep(15e-9, 85e-9)
    vgb = np.full_like(t, 0.836)
    # awake at the start
    with pytest.raises(m.MeasureError):
        post.long_sleep_figures(t, np.full_like(t, VDD), pd, rst, vgb, [cell] * 3, FINAL, 0.836, VDD)
    # PD never high
    with pytest.raises(m.MeasureError):
        post.long_sleep_figures(t, ready, np.zeros_like(t), rst, vgb, [cell] * 3, FINAL, 0.836, VDD)
    # PD rises again
    again = pd.copy()
    again[t > 200e-9] = VDD
    with pytest.raises(m.MeasureError):
        post.long_sleep_figures(t, ready, again, rst, vgb, [cell] * 3, FINAL, 0.836, VDD)
    # no READY
    with pytest.raises(m.MeasureError):
        post.long_sleep_figures(t, np.zeros_like(t), pd, rst, vgb, [cell] * 3, FINAL, 0.836, VDD)
    # cut short: under 150 ns after READY
    keep = t < 200e-9
    with pytest.raises(m.MeasureError):
        post.long_sleep_figures(t[keep], ready[keep], pd[keep], rst[keep], vgb[keep], [cell[keep]] * 3, FINAL,
                                0.836, VDD)


def _pulse(tau, dly, t_end=252e-9):
    """A run that starts awake: PD is high from 2 to 4 ns, the cells dip to 90% and recover with tau after
    the release, READY falls with PD and rises dly after the release."""
    t = np.arange(0, t_end, 0.05e-9)
    up, rel = 2.1e-9, 4.1e-9
    pd = np.where((t >= up) & (t < rel), VDD, 0.0)
    cell = np.where(t >= rel, 4.8e-3 * (1 - 0.1 * np.exp(-(t - rel) / tau)), 4.8e-3)
    cell = np.where((t >= up) & (t < rel), 4.8e-3 * 0.9, cell)
    ready = np.where((t >= up) & (t < rel + dly), 0.0, VDD)
    return t, ready, pd, np.full_like(t, VDD), cell


STATE = {"vgb": 0.836}


def test_pulse_known_answer():
    # 10% off settles to 2% after tau * ln 5
    t, ready, pd, rst, cell = _pulse(20e-9, 88e-9)
    vgb = np.full_like(t, 0.836)
    f = post.pulse_figures(t, ready, pd, rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    assert f["ready_margin_ns"] == pytest.approx((88e-9 - 20e-9 * math.log(5)) * 1e9, abs=0.2)
    assert f["t_ready_ns"] == pytest.approx(88.0, abs=0.2)
    assert f["cell_err_at_ready_pct"] == pytest.approx(10 * math.exp(-88 / 20), rel=0.05)
    # three times the settling time: READY early, the margin's sign turns
    t, ready, pd, rst, cell = _pulse(60e-9, 88e-9)
    f = post.pulse_figures(t, ready, pd, rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    assert f["ready_margin_ns"] == pytest.approx((88e-9 - 60e-9 * math.log(5)) * 1e9, abs=0.2)
    assert f["ready_margin_ns"] < 0


def test_pulse_refuses_a_run_that_is_not_one_pulse_from_awake():
    t, ready, pd, rst, cell = _pulse(20e-9, 88e-9)
    vgb = np.full_like(t, 0.836)
    # asleep at the start
    with pytest.raises(m.MeasureError):
        post.pulse_figures(t, np.where(t < 1e-9, 0.0, ready), pd, rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    # no pulse
    with pytest.raises(m.MeasureError):
        post.pulse_figures(t, ready, np.zeros_like(t), rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    # a second pulse
    again = np.where((t > 200e-9) & (t < 202e-9), VDD, pd)
    with pytest.raises(m.MeasureError):
        post.pulse_figures(t, ready, again, rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    # READY never comes back
    with pytest.raises(m.MeasureError):
        post.pulse_figures(t, np.where(t >= 2.1e-9, 0.0, VDD), pd, rst, vgb, [cell] * 3, STATE, FINAL, VDD)
    # cut short: under 150 ns after READY
    keep = t < 200e-9
    with pytest.raises(m.MeasureError):
        post.pulse_figures(t[keep], ready[keep], pd[keep], rst[keep], vgb[keep], [cell[keep]] * 3, STATE, FINAL,
                           VDD)


def test_other_wakes_merge_to_the_worst_in_either_order():
    main = {"ready_margin_ns": 10.0, "ready_margin_step_ns": 12.0, "t_ready_ns": 80.0, "cell_err_at_ready_pct": 1.0,
            "cell_err_after_ready_pct": 0.8, "vgb_after_ready_mv": 0.5, "vgb_excursion_mv": 2.0}
    good = {"ready_margin_ns": 20.0, "t_ready_ns": 78.0, "cell_err_at_ready_pct": 0.5,
            "cell_err_after_ready_pct": 0.4, "vgb_after_ready_mv": 0.2}
    bad = {"ready_margin_ns": -5.0, "t_ready_ns": 84.0, "cell_err_at_ready_pct": 2.4,
           "cell_err_after_ready_pct": 1.5, "vgb_after_ready_mv": 1.2}
    for extra in ({"long_up": good, "pulse_down": bad}, {"long_up": bad, "pulse_down": good}):
        f = post.merge_wakes(main, extra)
        assert f["ready_margin_ns"] == -5.0 and f["ready_margin_step_ns"] == -5.0
        assert f["t_ready_ns"] == 84.0 and f["cell_err_at_ready_pct"] == 2.4 and f["vgb_after_ready_mv"] == 1.2
        assert f["vgb_excursion_mv"] == 2.0
    f = post.merge_wakes(main, {"long_up": good, "pulse_up": good})
    assert f["ready_margin_ns"] == 10.0 and f["ready_margin_step_ns"] == 12.0 and f["t_ready_ns"] == 80.0
    assert f["long_up_ready_margin_ns"] == 20.0 and f["pulse_up_t_ready_ns"] == 78.0
    # a wake without its margin fails
    with pytest.raises(m.MeasureError):
        post.merge_wakes(main, {"pulse_up": {"t_ready_ns": 80.0}})


# --- the sp bench through the system's couplings ----------------------------------------------

SP_F = np.logspace(8, math.log10(22e9), 94)
UNIT_PF = 2.03991


def _write_sp(path, s11):
    """A wrdata file of a two-port: s11 at port 1, a fourth-order low pass through, port 2 matched."""
    s21 = 3.5 / (1 + 1j * SP_F / 4.5e9) ** 4
    cols = [s11, np.full_like(s11, 1e-4), s21, np.zeros_like(s11)]
    head = "frequency" + "".join(f" {n} {n}" for n in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))
    rows = [" ".join([f"{f:.10e}"] + [f"{x:.10e}" for c in cols for x in (c[k].real, c[k].imag)])
            for k, f in enumerate(SP_F)]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def _series_c(c_pf):
    """S11 of a series capacitor in front of a matched 50 ohm input."""
    z = 1 / (2j * math.pi * SP_F * c_pf * 1e-12)
    return z / (z + 100)


def _sp_run(folder, low_units=54, high_units=74, blocks=2e-18, **skip):
    state = _state(vgb=0.836, vcas=1.28, vdd_bench=1.8)
    run = {"cin_unit_pf": UNIT_PF, "cin_low_target_pf": 110, "cin_high_target_pf": 150,
           "cin_low_units": low_units, "cin_high_units": high_units,
           "cin_low_blocks_f": blocks, "cin_high_blocks_f": blocks}
    lines = [f"{k} = {v}" for k, v in {**state, **run}.items() if k not in skip]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    _write_sp(folder / "sp.txt", np.full(len(SP_F), 0.05 + 0j))
    _write_sp(folder / "sp_cin_low.txt", _series_c(low_units * UNIT_PF))
    _write_sp(folder / "sp_cin_high.txt", _series_c(high_units * UNIT_PF))


def _rl_series_c(c_pf, f=1e8):
    x = 1 / (2 * math.pi * f * c_pf * 1e-12)
    return -20 * math.log10(x / math.hypot(100, x))


def test_coupled_sp_known_answer(tmp_path):
    _sp_run(tmp_path)
    out = post.post_sp(str(tmp_path))
    assert out["rl_min_db"] == pytest.approx(26.02, abs=0.01)
    # 54 units of 2.04 pF (110.2 pF) and 74 units (151.0 pF): 14.4 and 10.5 ohm at 0.1 GHz
    assert out["cin_low_pf"] == pytest.approx(54 * UNIT_PF)
    assert out["cin_low_rl_min_db"] == pytest.approx(_rl_series_c(54 * UNIT_PF), abs=0.01)
    assert out["cin_low_rl_min_db"] == pytest.approx(16.89, abs=0.01)
    assert out["cin_high_rl_min_db"] == pytest.approx(19.59, abs=0.01)
    assert out["cin_low_rl_min_at_ghz"] == pytest.approx(0.1)
    assert out["cin_low_s21_1g_db"] == pytest.approx(out["s21_1g_db"])


def test_coupled_sp_reads_each_end_from_its_own_run(tmp_path):
    # the two coupled files swapped: each end's figure follows its file, neither is a worst of both
    _sp_run(tmp_path)
    low, high = (tmp_path / "sp_cin_low.txt").read_text(), (tmp_path / "sp_cin_high.txt").read_text()
    (tmp_path / "sp_cin_low.txt").write_text(high)
    (tmp_path / "sp_cin_high.txt").write_text(low)
    out = post.post_sp(str(tmp_path))
    assert out["cin_low_rl_min_db"] == pytest.approx(19.59, abs=0.01)
    assert out["cin_high_rl_min_db"] == pytest.approx(16.89, abs=0.01)


def test_coupling_units_must_be_the_least_that_reach_the_target():
    assert post.coupling_why(UNIT_PF, 110, 54, 2e-18) == []
    assert post.coupling_why(UNIT_PF, 150, 74, 0.0) == []
    assert post.coupling_why(UNIT_PF, 110, 53, 2e-18)  # short of the target
    assert post.coupling_why(UNIT_PF, 110, 55, 2e-18)  # one unit more than needed
    assert post.coupling_why(UNIT_PF, 110, 54.5, 2e-18)
    assert post.coupling_why(UNIT_PF, 110, 54, 10e-6)  # a DC block still in the path
    assert post.coupling_why(-UNIT_PF, 110, -54, 2e-18)
    assert post.coupling_why(float("nan"), 110, 54, 2e-18)


def test_coupled_sp_missing_or_garbled_input_fails(tmp_path):
    _sp_run(tmp_path)
    (tmp_path / "sp_cin_high.txt").unlink()
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))

    _sp_run(tmp_path)
    (tmp_path / "sp_cin_low.txt").write_text("frequency S_1_1 S_1_1\n1e8 0.1 0.0\n2e8 0.1 0.0\n")
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))

    _sp_run(tmp_path)
    text = (tmp_path / "sp_cin_low.txt").read_text().splitlines()
    (tmp_path / "sp_cin_low.txt").write_text("\n".join(text[:5] + ["1e9 x"] + text[5:]) + "\n")
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))

    _sp_run(tmp_path, cin_low_units=True)
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))

    _sp_run(tmp_path, low_units=40)
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))

    _sp_run(tmp_path, blocks=20e-6)
    with pytest.raises(m.MeasureError):
        post.post_sp(str(tmp_path))
