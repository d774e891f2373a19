"""Short tests of the NRZ eye figures (verda.nrz) on waveforms with known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

from verda import measure as m
from verda import nrz

VDD = 1.8
T0 = 100e-9
BIT = 400e-12
LEVEL = 0.01


def test_prbs7_period_and_runs():
    bits = nrz.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert nrz.longest_run(bits[:127]) == 7
    assert nrz.prbs7(110)[50:57] == [1] * 7
    with pytest.raises(m.MeasureError):
        nrz.prbs7(10, seed=0)


def test_deck_source_is_the_generated_pattern():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "nrz.sp").read_text()
    start = deck.index("VSRC SRCV 0 PWL(")
    end = deck.index(")", start) + 1
    assert deck[start:end] == nrz.source_text()
    assert re.search(r'echo "n_bits = 110"', deck)


def test_eye_figures_known_answer():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    samples = [1.2, -1.0, 1.0, 1.0, -1.0, -1.0, 1.0, -0.9]
    out = nrz.eye_figures(samples, bits, n_first=2)
    amp = 1.05 + 0.975
    assert out["amp_mv"] == pytest.approx(1e3 * amp)
    assert out["eye_open_pct"] == pytest.approx(100 * 1.9 / amp)
    assert out["first_bit_err_pct"] == pytest.approx(100 * 0.15 / amp)
    assert out["bit_err_pct"] == pytest.approx(100 * 0.15 / amp)


def test_first_bit_error_worst_in_either_order():
    bits = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    early = [1.0, -1.0] * 5
    late = list(early)
    early[0], late[2] = 1.3, 1.3
    a = nrz.eye_figures(early, bits, n_first=3)
    b = nrz.eye_figures(late, bits, n_first=3)
    assert a["first_bit_err_pct"] == pytest.approx(b["first_bit_err_pct"])
    assert a["first_bit_err_pct"] > 10
    # beyond the first bits it counts only in bit_err_pct
    tail = list([1.0, -1.0] * 5)
    tail[8] = 1.3
    c = nrz.eye_figures(tail, bits, n_first=3)
    assert c["first_bit_err_pct"] < 5 < c["bit_err_pct"]


def test_eye_figures_refuse_garbled_input():
    with pytest.raises(m.MeasureError):
        nrz.eye_figures([1.0, -1.0, float("nan"), -1.0, 1.0], [1, 0, 1, 0, 1], n_first=2)
    with pytest.raises(m.MeasureError):
        nrz.eye_figures([1.0, 1.0, 1.0, 1.0], [1, 1, 1, 1], n_first=2)
    with pytest.raises(m.MeasureError):
        nrz.eye_figures([-1.0, 1.0, -1.0, 1.0], [1, 0, 1, 0], n_first=2)


def _run(delay=230e-12, gain=-3.0, wander=0.0, n=110, ready_at=T0 + 2.1e-9):
    """A bench-like run: the source's PWL and an output that is the source delayed and scaled, with a
    baseline offset that decays from the data's start."""
    bits = nrz.prbs7(n)
    pts = nrz.pwl_points(bits, T0, BIT, 60e-12, LEVEL)
    t = np.arange(0, T0 + n * BIT + 3e-9, 5e-12)
    vsrc = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    vout = gain * np.interp(t - delay, t, vsrc) + wander * np.exp(-(t - T0) / 3e-9) * (t > T0)
    ready = np.where(t > ready_at, VDD, 0.0)
    pd = np.where(t < T0 - 80e-9, VDD, 0.0)
    return t, ready, pd, vsrc, vout


def test_figures_find_delay_and_sign():
    t, ready, pd, vsrc, vout = _run()
    out = nrz.figures(t, ready, pd, vsrc, vout, VDD, T0, BIT, 110, LEVEL)
    assert out["polarity"] == -1
    assert out["delay_ps"] == pytest.approx(230, abs=5)
    assert out["eye_open_pct"] == pytest.approx(100, abs=0.5)
    assert out["first_bit_err_pct"] == pytest.approx(0, abs=0.5)
    assert out["gain_db"] == pytest.approx(20 * np.log10(6.0), abs=0.05)
    assert out["bits_judged"] == 105
    assert out["ready_after_release_ns"] == pytest.approx(82.1, abs=0.01)
    # the same run not inverted
    t, ready, pd, vsrc, vout = _run(gain=3.0)
    assert nrz.figures(t, ready, pd, vsrc, vout, VDD, T0, BIT, 110, LEVEL)["polarity"] == 1


def test_baseline_wander_shows_in_the_first_bits():
    t, ready, pd, vsrc, vout = _run(wander=0.02, ready_at=T0 - 1e-9)
    out = nrz.figures(t, ready, pd, vsrc, vout, VDD, T0, BIT, 110, LEVEL)
    # 20 mV against a 60 mV amplitude: bit 0 (a zero) sees it after 0.43 ns, the first one (bit 2)
    # after 1.23 ns; the early zeros also pull their level's mean down by 2 points
    assert out["first_bit_err_pct"] == pytest.approx(100 * 0.02 * np.exp(-0.43 / 3) / 0.06 - 2, abs=1)
    assert out["eye_open_pct"] == pytest.approx(100 - 100 * 0.02 * np.exp(-1.23 / 3) / 0.06, abs=2)


def test_baseline_ramp_is_taken_out():
    t, ready, pd, vsrc, vout = _run()
    ramp = 0.05 * (t - T0) / 44e-9
    out = nrz.figures(t, ready, pd, vsrc, vout + ramp, VDD, T0, BIT, 110, LEVEL)
    # 50 mV over the data against a 60 mV amplitude closes the eye; the fit takes it out again
    assert out["eye_open_pct"] < 30
    assert out["eye_open_detrended_pct"] == pytest.approx(100, abs=0.5)
    assert out["baseline_drift_mv"] == pytest.approx(50 * 105 / 110, abs=1)
    # a falling ramp the same
    down = nrz.figures(t, ready, pd, vsrc, vout - ramp, VDD, T0, BIT, 110, LEVEL)
    assert down["baseline_drift_mv"] == pytest.approx(out["baseline_drift_mv"], abs=0.1)


def test_figures_refuse_bad_runs():
    t, ready, pd, vsrc, vout = _run()
    with pytest.raises(m.MeasureError):
        nrz.figures(t, np.zeros_like(t), pd, vsrc, vout, VDD, T0, BIT, 110, LEVEL)
    with pytest.raises(m.MeasureError):
        nrz.figures(t, ready, pd, 0.3 * vsrc, vout, VDD, T0, BIT, 110, LEVEL)
    with pytest.raises(m.MeasureError):
        nrz.figures(t, ready, pd, vsrc, np.zeros_like(t), VDD, T0, BIT, 110, LEVEL)
    short = _run(n=40)
    with pytest.raises(m.MeasureError):
        nrz.figures(*short, VDD, T0, BIT, 40, LEVEL)
    # READY after the whole pattern
    t, ready, pd, vsrc, vout = _run(ready_at=T0 + 30e-9)
    with pytest.raises(m.MeasureError):
        nrz.figures(t, ready, pd, vsrc, vout, VDD, T0, BIT, 110, LEVEL)


def test_read_run_refuses_garbled_files(tmp_path):
    (tmp_path / "run.log").write_text("t_data_ns = 550\nbit_ps = 400\nn_bits = 110\n")
    (tmp_path / "nrz.txt").write_text("time v(ready)\n0 0\n1 1\n2 1\n")
    with pytest.raises(m.MeasureError):
        nrz.read_run(tmp_path)
    (tmp_path / "run.log").write_text("t_data_ns = 550\nbit_ps = 400\nn_bits = 110\nsrc_level_v = 0.01\n")
    with pytest.raises(m.MeasureError):
        nrz.read_run(tmp_path)
    (tmp_path / "nrz.txt").write_text("time a b c d e\n0 0 0 0 0 nan\n1 1 1 1 1 1\n2 1 1 1 1 1\n")
    with pytest.raises(m.MeasureError):
        nrz.read_run(tmp_path)
