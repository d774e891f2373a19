"""Tests of the small-signal model (verda.model), its bench's parsing, and the S-parameter measurement
against scikit-rf on a matched through, a 6 dB pad and simple ladders."""
import dataclasses
import math

import numpy as np
import pytest
import skrf as rf

from verda import measure as m
from verda import model
from verda import model_bench as bench

FREQ = rf.Frequency(0.1, 20, 400, unit="GHz", sweep_type="log")
F = FREQ.f
MEDIA = rf.media.DefinedGammaZ0(FREQ, z0=50)

# tee pad of 6 dB between 50 ohm ports
K6 = 10 ** (6 / 20)
R_SERIES = 50 * (K6 - 1) / (K6 + 1)
R_SHUNT = 2 * 50 * K6 / (K6 ** 2 - 1)


def pad_6db():
    return MEDIA.resistor(R_SERIES) ** MEDIA.shunt_resistor(R_SHUNT) ** MEDIA.resistor(R_SERIES)


def write_wrdata(path, net):
    """The network's S-parameters as ngspice's wrdata writes them after an sp run."""
    names = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    cols = [net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]]
    with open(path, "w") as out:
        out.write(" frequency " + " ".join(f"{n} {n}" for n in names) + "\n")
        for k, fk in enumerate(net.f):
            out.write(f" {fk:.10e} " + " ".join(f"{c[k].real:.10e} {c[k].imag:.10e}" for c in cols) + "\n")


def test_through_reads_zero_db_and_no_delay(tmp_path):
    write_wrdata(tmp_path / "sp.txt", MEDIA.thru())
    f, s = m.read_wrdata(tmp_path / "sp.txt")
    assert m.s21_db_at(f, s["S_2_1"], 1e9) == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(m.group_delay(f, s["S_2_1"]))) < 1e-15


def test_pad_reads_minus_6_db_as_scikit_rf_does(tmp_path):
    pad = pad_6db()
    write_wrdata(tmp_path / "sp.txt", pad)
    f, s = m.read_wrdata(tmp_path / "sp.txt")
    got = m.s21_db_at(f, s["S_2_1"], 1e9)
    assert got == pytest.approx(-6.0, abs=0.01)
    assert got == pytest.approx(float(np.interp(1e9, pad.f, pad.s_db[:, 1, 0])), abs=1e-6)
    assert np.max(np.abs(pad.s[:, 0, 0])) < 1e-9


def test_return_loss_of_each_port_as_scikit_rf_gives_it(tmp_path):
    # A 25 ohm series resistor on the pad's output side: S22 is worse than S11.
    net = pad_6db() ** MEDIA.resistor(25)
    write_wrdata(tmp_path / "sp.txt", net)
    f, s = m.read_wrdata(tmp_path / "sp.txt")
    rl1, _ = m.return_loss_min(f, s["S_1_1"], 0.1e9, 2.5e9)
    rl2, _ = m.return_loss_min(f, s["S_2_2"], 0.1e9, 2.5e9)
    assert rl1 == pytest.approx(-np.max(net.s_db[:, 0, 0]), abs=1e-6)
    assert rl2 == pytest.approx(-np.max(net.s_db[:, 1, 1]), abs=1e-6)
    assert rl2 < rl1 - 3
    assert m.s21_db_at(f, s["S_2_1"], 1e9) == pytest.approx(float(np.interp(1e9, net.f, net.s_db[:, 1, 0])),
                                                             abs=1e-6)


def test_group_delay_of_a_pure_delay():
    s21 = np.exp(-2j * np.pi * F * 80e-12)
    gd = m.group_delay(F, s21)
    assert np.allclose(gd, 80e-12, rtol=1e-3)


def test_group_delay_matches_scikit_rf_on_a_ladder():
    net = MEDIA.inductor(4e-9) ** MEDIA.shunt_capacitor(1.5e-12) ** MEDIA.inductor(4e-9)
    ours = m.group_delay(net.f, net.s[:, 1, 0])
    theirs = np.real(net.group_delay[:, 1, 0])
    assert np.allclose(ours, theirs, rtol=1e-6, atol=1e-16)
    assert np.max(ours) > 2 * np.min(ours)  # the delay rises towards the ladder's cut-off


def test_spread_picks_max_less_min_in_either_order():
    y = np.where(F < 1e9, 100.0, 250.0)
    assert m.spread(F, y, 0.1e9, 3e9) == pytest.approx(150.0)
    assert m.spread(F, y[::-1].copy(), 0.1e9, 3e9) == pytest.approx(150.0)


def test_group_delay_refuses_bad_input():
    with pytest.raises(m.MeasureError):
        m.group_delay(F[::-1], np.exp(-2j * np.pi * F * 80e-12))
    with pytest.raises(m.MeasureError):
        m.group_delay(F[:2], np.ones(2, complex))
    coarse = np.logspace(8, 10, 5)
    with pytest.raises(m.MeasureError):
        m.group_delay(coarse, np.exp(-2j * np.pi * coarse * 1e-9))
    s21 = np.ones(len(F), complex)
    s21[7] = np.nan
    with pytest.raises(m.MeasureError):
        m.group_delay(F, s21)
    with pytest.raises(m.MeasureError):
        m.spread(F, np.ones(len(F)), 0.01e9, 3e9)


def test_garbled_sweep_fails(tmp_path):
    write_wrdata(tmp_path / "sp.txt", pad_6db())
    text = (tmp_path / "sp.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "bad.txt")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "missing.txt")


# --- the model's own algebra ------------------------------------------------------------------

def test_chebyshev_prototype_and_ladder_values():
    g = model.chebyshev_g(7, 0.1)
    assert g == pytest.approx([1.1812, 1.4228, 2.0967, 1.5734, 2.0967, 1.4228, 1.1812], abs=2e-4)
    lad = model.ladder()
    assert [x * 1e9 for x in lad.coils] == pytest.approx([2.35, 4.17, 4.17, 2.35], abs=0.005)
    assert [x * 1e12 for x in lad.shunts] == pytest.approx([1.132, 1.252, 1.132], abs=0.001)
    assert model.coil_resistance(lad.coils[0]) == pytest.approx(5.54, abs=0.01)
    assert model.coil_resistance(lad.coils[1]) == pytest.approx(9.83, abs=0.01)


def test_gate_line_cascade_matches_scikit_rf():
    lad = model.ladder()
    ours = model.abcd_to_s(model.gate_line_abcd(F, lad.shunts))
    parts = []
    for k, l in enumerate(lad.coils):
        parts.append(MEDIA.resistor(model.coil_resistance(l)) ** MEDIA.inductor(l))
        if k < len(lad.shunts):
            parts.append(MEDIA.shunt_capacitor(lad.shunts[k]))
    net = parts[0]
    for p in parts[1:]:
        net = net ** p
    assert np.allclose(ours, net.s, atol=1e-9)


def test_nodal_solution_equals_the_cascade():
    lad = model.ladder()
    nodes = ["P1", "N2", "N4", "N6", "P2"]
    n = model.Nodal(F, nodes)
    for a, b, l in zip(nodes[:-1], nodes[1:], lad.coils):
        n.series(a, b, model.coil_impedance(F, l))
    for node, c in zip(nodes[1:-1], lad.shunts):
        n.shunt(node, model.capacitor_admittance(F, c))
    s_nodal = model.y_to_s(n.ports("P1", "P2"))
    s_chain = model.abcd_to_s(model.gate_line_abcd(F, lad.shunts))
    assert np.allclose(s_nodal, s_chain, atol=1e-9)
    assert np.allclose(model.y_to_s(n.ports("P1", "P2")), rf.network.y2s(n.ports("P1", "P2"), 50), atol=1e-9)


CELL = model.GainCell(gm=50e-3, tau=1.2e-12, gds=0.13e-3, c_gate=0.394e-12, c_drain=0.166e-12, c_gd=3e-15)


def blocks(cell=CELL):
    lad = model.ladder()
    gate = tuple(c - cell.c_gate - 20e-15 for c in lad.shunts)
    drain = tuple(c - cell.c_drain - 20e-15 for c in lad.shunts)
    return model.Blocks(cells=(cell,) * 3, gate_trims=gate, drain_trims=drain, gate_wires=(20e-15,) * 3,
                        drain_wires=(20e-15,) * 3, gate_wire_r=(0.6,) * 3, drain_wire_r=(0.6,) * 3,
                        vgb_wire=50e-15,
                        term_gate=model.Termination(45.6, 16e-15, 16e-15),
                        term_drain=model.Termination(48.1, 29e-15, 29e-15),
                        drain_shelf=model.Shelf(12.9, 10.9e-12),
                        c_gb=160e-12, c_dd=154e-12, r_dd=2.27)


def test_amplifier_gain_follows_gm():
    f = np.array([1e9])
    s21 = model.s_parameters(f, blocks())[0, 1, 0]
    # three cells into Z0/2 less the coils' loss: near 3 gm Z0 / 2 = 11.5 dB
    assert 10.5 < m.db(s21) < 12.5
    half = model.s_parameters(f, blocks(model.GainCell(**{**CELL.__dict__, "gm": 25e-3})))[0, 1, 0]
    assert m.db(s21) - m.db(half) == pytest.approx(6.0, abs=0.3)
    assert np.angle(s21) != 0


def test_drain_shelf_lifts_the_low_end():
    f = np.array([50e6])
    shelved = model.s_parameters(f, blocks())[0, 1, 0]
    flat = model.s_parameters(f, dataclasses.replace(blocks(), drain_shelf=model.Shelf(1e-3, 10.9e-12)))[0, 1, 0]
    # 12.9 ohm more behind R_TD: 61.0 || 50 against 48.1 || 50 is 0.99 dB, less the coils' share (0.78 dB)
    assert 0.55 < m.db(shelved) - m.db(flat) < 1.0


def test_model_touchstone_reads_back_with_scikit_rf(tmp_path):
    f = model.model_frequencies(1e6, 20e9, 50)
    s = model.s_parameters(f, blocks())
    assert np.min(np.abs(s[:, 1, 0] / s[:, 0, 1])) > 10  # an amplifier: a swapped port would show
    path = tmp_path / "verda_model.s2p"
    model.write_touchstone(path, f, s, comment="test")
    net = rf.Network(str(path))
    assert np.allclose(net.f, f, rtol=1e-8)
    assert np.allclose(net.s, s, rtol=1e-7, atol=1e-12)
    assert np.allclose(net.z0, 50)


def test_touchstone_refuses_a_wrong_shape(tmp_path):
    with pytest.raises(ValueError):
        model.write_touchstone(tmp_path / "x.s2p", F, np.zeros((len(F), 2)))


# --- the bench's reading of its block run -----------------------------------------------------

def block_log(values):
    return "".join(f"{k} = {v}\n" for k, v in values.items())


def block_values():
    v = {k: 1e-13 for k in bench.PASSIVE_KEYS}
    w = 2 * math.pi * bench.F_CELL
    for k in bench.CELLS:
        v.update({f"cell{k}_id": 4.8e-3,
                  f"cell{k}_y11_low_re": 0, f"cell{k}_y11_low_im": 2.5e-5,
                  f"cell{k}_y12_low_re": 0, f"cell{k}_y12_low_im": -1.7e-7,
                  f"cell{k}_y21_low_re": 0.05, f"cell{k}_y21_low_im": -3e-5,
                  f"cell{k}_y22_low_re": 1.3e-4, f"cell{k}_y22_low_im": 1e-5,
                  f"cell{k}_y11_high_re": 5e-6, f"cell{k}_y11_high_im": w * 0.4e-12,
                  f"cell{k}_y12_high_re": 1e-5, f"cell{k}_y12_high_im": -w * 3e-15,
                  f"cell{k}_y21_high_re": 0.0503, f"cell{k}_y21_high_im": -0.00325,
                  f"cell{k}_y22_high_re": 1.3e-4, f"cell{k}_y22_high_im": w * 0.166e-12})
    return v


def test_bench_reads_the_cells_element_values(tmp_path):
    (tmp_path / "blocks.log").write_text(block_log(block_values()))
    v = m.read_log_values(tmp_path / "blocks.log", bench.CELL_KEYS + bench.PASSIVE_KEYS)
    b = bench.blocks_from(v)
    cell = b.cells[0]
    assert cell.gm == pytest.approx(0.05, rel=1e-3)
    assert cell.c_gate == pytest.approx(0.4e-12, rel=1e-6)
    assert cell.c_drain == pytest.approx(0.166e-12, rel=1e-6)
    assert cell.c_gd == pytest.approx(3e-15, rel=1e-6)
    assert cell.gds == pytest.approx(1.3e-4)
    assert 0 < cell.tau < 20e-12


def test_bench_fails_on_a_missing_or_unphysical_block_value(tmp_path):
    v = block_values()
    del v["trim_d4_c"]
    (tmp_path / "blocks.log").write_text(block_log(v))
    with pytest.raises(m.MeasureError):
        m.read_log_values(tmp_path / "blocks.log", bench.CELL_KEYS + bench.PASSIVE_KEYS)
    v = block_values()
    v["term_g_r"] = -45.0
    with pytest.raises(m.MeasureError):
        bench.blocks_from(v)
    v = block_values()
    v["cell2_y21_low_re"], v["cell2_y21_low_im"] = 0.0, 0.0
    with pytest.raises(m.MeasureError):
        bench.blocks_from(v)


def test_bench_fails_without_its_environment(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert bench.main([]) == 1


def test_macro_deck_is_the_sp_deck_with_the_bias_printed(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt verda_gc G D VCAS VSS\n.ends verda_gc\n")
    deck = bench.macro_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")).splitlines()
    assert deck[0] == (bench.ROOT / "benches" / "sp.sp").read_text().splitlines()[0]
    assert deck[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    op = deck.index("op")
    assert deck[op + 1] == "let gate1_v = v(xdut.g2)"
    assert not any("$ROOT" in ln for ln in deck)
    assert any(ln.startswith(".subckt sky130_fd_sc_hd__inv_2 ") for ln in deck)


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(m.MeasureError):
        bench.kit_cells({"sky130_fd_sc_hd__nokit_1"}, set())


def test_wire_ports_read_across_continuation_lines(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "verda_wires.spice").write_text(
        "* routes\n.subckt verda_wires G2 G4\n+ VSSB VSS\nR1 G2 G4 1\n.ends verda_wires\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.wire_ports() == ["G2", "G4", "VSSB", "VSS"]
    (tmp_path / "spice" / "verda_wires.spice").write_text("* routes\n.subckt other A B\n.ends other\n")
    with pytest.raises(m.MeasureError):
        bench.wire_ports()


def test_routes_grounded_at_vss_wherever_it_stands(monkeypatch):
    bias = {f"{k}{n}_v": 0.8 for k in ("gate", "drain", "cas") for n in bench.CELLS}
    bias.update(vgb=0.84, vcas=1.28)
    ports = ["G2", "G4", "G6", "D2", "D4", "D6", "G2C", "G4C", "G6C", "D2C", "D4C", "D6C", "VGB", "VSS", "VSSO"]
    monkeypatch.setattr(bench, "wire_ports", lambda: ports)
    deck = bench.blocks_deck("h.spice", "n.spice", bias, 1.8).splitlines()
    assert [ln for ln in deck if ln.startswith("XW ")] == ["XW " + " ".join(
        "0" if p == "VSS" else f"w{p}" for p in ports) + " verda_wires"]
    assert "VWVSSO wVSSO 0 dc 0 ac 0" in deck
    assert not any(ln.startswith("VWVSS ") for ln in deck)
    monkeypatch.setattr(bench, "wire_ports", lambda: ports[:-2] + ["VSSO"])
    with pytest.raises(m.MeasureError):
        bench.blocks_deck("h.spice", "n.spice", bias, 1.8)
