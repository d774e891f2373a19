"""Short tests of the cascode-gate stability figure (verda.vcas) on impedances with known answers."""
import math

import numpy as np
import pytest

from verda import measure as m
from verda import vcas

F = np.logspace(8, math.log10(30e9), 500)


def tank(g, f0=13e9, c=0.15e-12, r_series=0.0):
    """A parallel LC tank with conductance g, behind a series resistance."""
    w = 2 * np.pi * F
    l = 1 / ((2 * np.pi * f0) ** 2 * c)
    return r_series + 1 / (g + 1j * w * c + 1 / (1j * w * l))


def write_impedance(path, z):
    rows = ["frequency z_vcas z_vcas"] + [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(F, z)]
    path.write_text("\n".join(rows) + "\n")


def test_negative_conductance_known_answer():
    # at resonance Re(Z) = 1/g: -1000 ohm for -1 mS, at 13 GHz
    real, freq = vcas.least_real_part(F, tank(-1e-3))
    assert real == pytest.approx(-1000, rel=0.02)
    assert freq == pytest.approx(13e9, rel=0.01)


def test_passive_tank_is_positive():
    # a 2 mS tank behind 5 ohm: the least real part is the series 5 ohm, far from resonance
    real, _ = vcas.least_real_part(F, tank(2e-3, r_series=5.0))
    assert real == pytest.approx(5.0, abs=0.05)


def test_worst_cell_in_either_order():
    good, bad = (F, tank(2e-3, r_series=8.0)), (F, tank(2e-3, r_series=3.0))
    a = vcas.figures({1: bad, 2: good, 3: good})
    b = vcas.figures({1: good, 2: good, 3: bad})
    assert a["vcas_re_min_ohm"] == pytest.approx(3.0, abs=0.05) and a["vcas_re_min_cell"] == 1
    assert b["vcas_re_min_ohm"] == pytest.approx(3.0, abs=0.05) and b["vcas_re_min_cell"] == 3
    assert a["vcas2_re_min_ohm"] == pytest.approx(8.0, abs=0.05)


def test_short_sweep_fails():
    sel = F < 20e9
    with pytest.raises(m.MeasureError):
        vcas.least_real_part(F[sel], tank(2e-3)[sel])


def test_missing_cell_fails():
    with pytest.raises(m.MeasureError):
        vcas.figures({1: (F, tank(2e-3)), 2: (F, tank(2e-3))})


def test_missing_garbled_or_real_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        vcas.read_impedance(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency z_vcas z_vcas\n1e8 1.0 nan?\n2e8 1.0 2.0\n3e8 1.0 2.0\n")
    with pytest.raises(m.MeasureError):
        vcas.read_impedance(garbled)
    real = tmp_path / "real.txt"
    real.write_text("frequency z\n" + "".join(f"{f:.6e} 1.0\n" for f in F[:5]))
    with pytest.raises(m.MeasureError):
        vcas.read_impedance(real)


STATE = {"ready": 1.8, "kick": 0.0, "kickr": 0.0, "pd_a": 0.0, "vgb": 0.84, "vcas": 1.28, "i_iref": 100e-6,
         "i_cell1": 4.8e-3, "i_cell2": 4.8e-3, "i_cell3": 4.8e-3, "vdd_bench": 1.8, "drive_en": 0.0,
         "i_vdd": 14.9e-3}


def run_folder(tmp_path, monkeypatch, **state):
    log = {**STATE, **state}
    (tmp_path / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in log.items()))
    for cell, r in zip(vcas.CELLS, (8.0, 3.0, 6.0)):
        write_impedance(tmp_path / f"vcas{cell}.txt", tank(2e-3, r_series=r))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_main_prints_the_worst(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    assert vcas.main() == 0
    out = capsys.readouterr().out
    assert "vcas_re_min_cell = 2" in out
    value = float(out.split("vcas_re_min_ohm = ")[1].split()[0])
    assert value == pytest.approx(3.0, abs=0.05)


def test_main_fails_asleep_or_without_data(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch, pd_a=1.8)
    assert vcas.main() == 1
    run_folder(tmp_path, monkeypatch)
    (tmp_path / "vcas3.txt").unlink()
    assert vcas.main() == 1
    assert "vcas_re_min_ohm" not in capsys.readouterr().out
