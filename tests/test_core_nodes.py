"""Short tests of the core's node and VCAS-route bench (benches/core_nodes.sp) on a stand-in core with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "core_nodes.sp"
KNOWN = ROOT / "tests" / "cases" / "core_nodes_known.spice"
LADDER = {"g2": 1.132, "g4": 1.252, "g6": 1.132, "d2": 1.132, "d4": 1.252, "d6": 1.132}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, nodes=None, r12=3.0, r23=2.0, r3=10.0, inside=500.0, drain_ma=4.8):
    nodes = {**LADDER, **(nodes or {})}
    values = {f"c{name}": f"{value}p" for name, value in nodes.items()}
    values.update(r12=r12, r23=r23, r3=r3, inside=inside, drain=(1.8 - 0.15) / (drain_ma * 1e-3))
    title, *body = BENCH.read_text().splitlines()
    params = [".param vdd=1.8"] + [f".param {k}={v}" for k, v in values.items()]
    deck = tmp_path / "core_nodes.sp"
    deck.write_text("\n".join([title, *params, f".include {KNOWN}", *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout


def test_nodes_known_answer(tmp_path):
    figures, _ = run(tmp_path, nodes={"g2": 1.2, "d4": 1.1})
    assert figures["g2_pf"] == pytest.approx(1.2, rel=1e-3)
    assert figures["d4_pf"] == pytest.approx(1.1, rel=1e-3)
    assert figures["g6_pf"] == pytest.approx(1.132, rel=1e-3)
    assert figures["node_err_pct"] == pytest.approx((1 - 1.1 / 1.252) * 100, rel=1e-3)


def test_worst_node_in_either_order(tmp_path):
    first, _ = run(tmp_path, nodes={"g2": 1.132 * 1.05, "d6": 1.132 * 0.98})
    last, _ = run(tmp_path, nodes={"g2": 1.132 * 0.98, "d6": 1.132 * 1.05})
    assert first["node_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert last["node_err_pct"] == pytest.approx(5.0, rel=1e-3)


def test_vcas_routes_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["vcas_r1_ohm"] == pytest.approx(15.0, rel=1e-3)
    assert figures["vcas_r2_ohm"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vcas_r3_ohm"] == pytest.approx(10.0, rel=1e-3)


def test_no_wire_resistance_gives_no_route_figures(tmp_path):
    figures, out = run(tmp_path, r12=1e-6, r23=1e-6, r3=1e-6, inside=48.2)
    assert not any(name.startswith("vcas_r") for name in figures)
    assert "no wire resistance" in out
    assert "node_err_pct" in figures


def test_cell_off_gives_no_node_figures(tmp_path):
    figures, out = run(tmp_path, drain_ma=2.0)
    assert "node_err_pct" not in figures and "g2_pf" not in figures
    assert "a cell is off" in out
