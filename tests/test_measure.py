"""Short tests of the bench measurements (verda.measure): known answers, both orders where a worst is
picked, and missing or garbled input."""
import math

import numpy as np
import pytest

from verda import measure as m

F = np.logspace(8, math.log10(20e9), 400)


def test_pad_s21_and_mu():
    s21 = np.full(len(F), 0.5012 + 0j)  # 6 dB pad, matched
    s11 = np.zeros(len(F), complex)
    assert m.s21_db_at(F, s21, 1e9) == pytest.approx(-6.0, abs=0.01)
    mu, _ = m.mu_min(F, s11, s21, s21, s11, 0.1e9, 20e9)
    assert mu == pytest.approx(1 / 0.5012**2, rel=1e-3)  # 3.98: a factor of 2 off would show


def test_matched_through_mu_is_one():
    one = np.ones(len(F), complex)
    zero = np.zeros(len(F), complex)
    mu, _ = m.mu_min(F, zero, one, one, zero, 0.1e9, 20e9)
    assert mu == pytest.approx(1.0, rel=1e-6)


def test_mu_picks_the_lowest_in_either_order():
    zero = np.zeros(len(F), complex)
    g = np.where(F < 5e9, 2.0, 4.0) + 0j  # |S12 S21| larger above 5 GHz -> lower mu there
    s12 = np.full(len(F), 0.1 + 0j)
    mu, fmu = m.mu_min(F, zero, s12, g, zero, 0.1e9, 20e9)
    assert mu == pytest.approx(1 / 0.4) and fmu >= 5e9
    mu2, fmu2 = m.mu_min(F, zero, s12, g[::-1].copy(), zero, 0.1e9, 20e9)
    assert mu2 == pytest.approx(1 / 0.4) and fmu2 < 5e9


def test_bandwidth_first_order():
    fc = 3e9
    s21 = 4.0 / (1 + 1j * F / fc)
    # 3 dB below the 1 GHz value: |H(f)|^2 = |H(1G)|^2 / 2  ->  1 + (f/fc)^2 = 2 (1 + (1/3)^2)
    expect = fc * math.sqrt(2 * (1 + (1e9 / fc) ** 2) - 1)
    assert m.bw3db(F, s21) == pytest.approx(expect, rel=0.01)


def test_bandwidth_never_falls_fails():
    with pytest.raises(m.MeasureError):
        m.bw3db(F, np.ones(len(F), complex))


def test_rejection_sign():
    s21 = 3.0 / (1 + 1j * F / 3e9) ** 4
    rej = m.rejection_db(F, s21)
    assert rej > 20  # the stop band is lower: a positive rejection
    assert m.rejection_db(F, s21, 8e9, 1e9) == pytest.approx(-rej)


def test_return_loss_worst_both_orders():
    s11 = np.where(F < 1e9, 0.1, 0.3) + 0j
    rl, frl = m.return_loss_min(F, s11, 0.1e9, 2.5e9)
    assert rl == pytest.approx(-20 * math.log10(0.3)) and frl >= 1e9
    s11b = np.where(F < 1e9, 0.3, 0.1) + 0j
    rl, frl = m.return_loss_min(F, s11b, 0.1e9, 2.5e9)
    assert rl == pytest.approx(-20 * math.log10(0.3)) and frl < 1e9


def test_band_not_covered_fails():
    f = np.logspace(9, 10, 50)
    with pytest.raises(m.MeasureError):
        m.return_loss_min(f, np.zeros(50, complex), 0.1e9, 2.5e9)
    with pytest.raises(m.MeasureError):
        m.s21_db_at(f, np.ones(50), 0.5e9)


def test_settling_known_answer():
    tau = 5e-9
    t = np.linspace(0, 100e-9, 20001)
    y = 1 - np.exp(-t / tau)
    ts = m.last_outside(t, y, 1.0, 0.02, 0.0, 100e-9)
    assert ts == pytest.approx(tau * math.log(50), rel=0.01)


def test_settling_overshoot_from_above():
    t = np.linspace(0, 100e-9, 20001)
    y = 1 + 0.5 * np.exp(-t / 5e-9)
    assert m.last_outside(t, y, 1.0, 0.02, 0, 100e-9) == pytest.approx(5e-9 * math.log(25), rel=0.01)


def test_settling_never_settles_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(m.MeasureError):
        m.last_outside(t, np.zeros(101), 1.0, 0.02, 0, 10e-9)


def test_crossings_direction():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 4)  # rises through 0.5 at t=1/3, falls at t=5/3
    assert m.crossings(t, v, 0.5, True) == pytest.approx([1 / 3], abs=0.01)
    assert m.crossings(t, v, 0.5, False) == pytest.approx([5 / 3], abs=0.01)


def test_tone_amplitude():
    t = np.linspace(0, 30e-9, 30001)
    y = 0.7 + 0.3 * np.sin(2 * np.pi * 1e9 * t + 0.4) + 0.05 * np.sin(2 * np.pi * 3e9 * t)
    assert m.tone_amplitude(t, y, 1e9, 5e-9, 25e-9) == pytest.approx(0.3, rel=0.01)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, y, 1e9, 5e-9, 25.5e-9)


def test_mean():
    t = np.linspace(0, 10, 1001)
    assert m.mean_between(t, 2 * t, 2, 4) == pytest.approx(6.0)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "bad.txt"
    p.write_text("frequency S_1_1\n1e9 0.1 x\n2e9 0.1 0.2\n3e9 0.1 0.2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p)
    p.write_text("frequency S_1_1\n1e9 0.1 0.0\n2e9 0.2 0.0\n3e9 0.3 0.1\n")
    f, c = m.read_wrdata(p)
    assert c["S_1_1"][2] == pytest.approx(0.3 + 0.1j)


def test_log_values(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("ready = 1.8\nkick = 0\n")
    assert m.read_log_values(p, ["ready", "kick"]) == {"ready": 1.8, "kick": 0.0}
    with pytest.raises(m.MeasureError):
        m.read_log_values(p, ["ready", "pd_a"])
    p.write_text("ready = 1.2.3\nkick = 0\n")
    with pytest.raises(m.MeasureError):
        m.read_log_values(p, ["ready", "kick"])


def test_wrdata_complex_named_twice(tmp_path):
    # the form ngspice writes with wr_singlescale and wr_vecnames for complex vectors
    p = tmp_path / "sp.txt"
    p.write_text(" frequency S_1_1 S_1_1 S_2_1 S_2_1\n 1e8 0.1 -0.2 -2.4 -0.5\n 2e8 0.3 0.0 -2.6 0.2\n")
    f, c = m.read_wrdata(p)
    assert c["S_2_1"][0] == pytest.approx(-2.4 - 0.5j)
    assert c["S_1_1"][1] == pytest.approx(0.3)


def test_flatness_known_answer_and_sign():
    f = np.logspace(6, 10, 401)
    # flat at 0 dB with a +2 dB bump at 100 MHz and a -1 dB dip at 2 GHz: the bump is the worst
    g = 2.0 * np.exp(-((np.log10(f) - 8.0) / 0.1) ** 2) - 1.0 * np.exp(-((np.log10(f) - np.log10(2e9)) / 0.1) ** 2)
    s21 = 10 ** (g / 20)
    dev, at = m.flatness_db(f, s21, 1e9, 10e6, 3e9)
    assert dev == pytest.approx(2.0, abs=0.02)
    assert at == pytest.approx(1e8, rel=0.05)
    # the same with the signs swapped: the dip is the worst, and it stays negative
    dev, at = m.flatness_db(f, 10 ** (-g / 20), 1e9, 10e6, 3e9)
    assert dev == pytest.approx(-2.0, abs=0.02)
    # a larger dip than bump: the dip wins whichever comes first
    g2 = 1.0 * np.exp(-((np.log10(f) - 8.0) / 0.1) ** 2) - 3.0 * np.exp(-((np.log10(f) - np.log10(2e9)) / 0.1) ** 2)
    dev, at = m.flatness_db(f, 10 ** (g2 / 20), 1e9, 10e6, 3e9)
    assert dev == pytest.approx(-3.0, abs=0.05)
    assert at == pytest.approx(2e9, rel=0.05)


def test_flatness_band_must_be_covered():
    f = np.logspace(7.5, 10, 101)
    with pytest.raises(m.MeasureError):
        m.flatness_db(f, np.ones_like(f), 1e9, 10e6, 3e9)


def test_print_figures_prints_all_or_nothing(capsys):
    assert m.print_figures("t", {"a_db": 1.5, "b_ns": -2.0}) == 0
    assert capsys.readouterr().out == "a_db = 1.5\nb_ns = -2\n"
    assert m.print_figures("t", {"a_db": 1.5, "b_ns": float("nan")}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "b_ns" in captured.err
