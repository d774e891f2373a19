"""Short tests of the noise command bench: the awake nodeset from an operating point and its two decks."""
import pytest

from verda import measure as m
from verda import noise_bench
from verda.nodeset import awake_nodeset

VDD = 1.62


def op_dump(path, ready_q=VDD, seen=VDD, seenb=0.0, bias_nodes=24, seq_nodes=110, extra=""):
    """A `print all` of an operating point: bias nodes, sequencer nodes, and inner device nodes to leave out."""
    lines = [f"xdut.xbias.seen = {seen}", f"xdut.xbias.seenb = {seenb}", "xdut.xbias.vgb = 0.8905",
             "xdut.xbias.xr = 0.4221", "m.xdut.xbias.xmtl.msky130_fd_pr__nfet_01v8#body = 0.0"]
    lines += [f"xdut.xbias.n{k} = {0.1 * (k % 10):.3f}" for k in range(bias_nodes - 4)]
    lines += [f"xdut.xseq.ready_q = {ready_q}", "xdut.xseq.x1.a_27_47# = 1.6168", "xdut.xseq.x1.a_27_47#body = 9"]
    lines += [f"xdut.xseq.s{k} = {VDD if k % 2 else 0.0}" for k in range(seq_nodes - 2)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def as_dict(lines):
    assert lines[0].startswith(".nodeset ") and all(ln.startswith("+ ") for ln in lines[1:])
    out = {}
    for ln in lines:
        node, value = ln.split(None, 1)[1].split("=", 1)
        out[node] = value
    return out


def test_awake_nodeset_known_answer(tmp_path):
    nodes = as_dict(awake_nodeset(op_dump(tmp_path / "op.txt"), VDD))
    # a node near the supply follows it, one under half the supply keeps its value
    assert nodes["v(xdut.xbias.vgb)"] == "{vdd-0.7295}"
    assert nodes["v(xdut.xbias.xr)"] == "0.4221"
    assert nodes["v(xdut.xbias.seen)"] == "{vdd-0}" and nodes["v(xdut.xbias.seenb)"] == "0"
    # sequencer nodes as a share of the supply, with the cells' inner nodes and no device body
    assert nodes["v(xdut.xseq.ready_q)"] == "{vdd*1}"
    assert nodes["v(xdut.xseq.x1.a_27_47#)"] == "{vdd*0.998}"
    assert not [n for n in nodes if n.startswith("v(m.") or n.endswith("body)")]
    assert len(nodes) == 24 + 110


@pytest.mark.parametrize("kw, why", [
    (dict(ready_q=0.1), "sequencer is not awake"),
    (dict(seq_nodes=50), "sequencer is not awake"),
    (dict(seen=0.0), "seen is not at its awake level"),
    (dict(seenb=VDD), "seenb is not at its awake level"),
    (dict(bias_nodes=10), "bias nodes"),
])
def test_awake_nodeset_refuses_a_state_that_is_not_awake(tmp_path, kw, why):
    with pytest.raises(m.MeasureError, match=why):
        awake_nodeset(op_dump(tmp_path / "op.txt", **kw), VDD)


def test_awake_nodeset_needs_its_file_and_numbers(tmp_path):
    with pytest.raises(m.MeasureError, match="no operating point"):
        awake_nodeset(tmp_path / "missing.txt", VDD)
    with pytest.raises(ValueError):
        awake_nodeset(op_dump(tmp_path / "op.txt", extra="xdut.xbias.vd = garbled\n"), VDD)


# --- the two decks ------------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt verda_gc a b\n.ends\n")
    return str(header), str(netlist)


def control(text):
    lines = text.splitlines()
    start = lines.index(".control")
    return lines[start:lines.index(".endc", start) + 1]


def test_first_deck_stops_at_the_op_and_prints_every_node(corner):
    text = noise_bench.deck(*corner)
    ctl = [ln for ln in control(text) if ln and not ln.startswith("*")]
    assert ctl[2] == "op" and ctl[3] == f"print all > {noise_bench.OP_DUMP}"
    assert not [ln for ln in ctl if ln.startswith(("noise ", "ac ", "wrdata"))]
    assert 'echo "i_vdd = $&i_vdd"' in ctl and ctl[-1] == ".endc"
    assert f".include {corner[0]}" in text and f".include {corner[1]}" in text
    assert noise_bench.TYPICAL_NODESET in text


def test_second_deck_holds_the_corner_nodeset_in_place_of_the_typical_one(corner):
    nodes = [".nodeset v(xdut.xbias.vgb)=0.8905", "+ v(xdut.xseq.ready_q)={vdd*1}"]
    text = noise_bench.deck(*corner, nodes)
    assert noise_bench.TYPICAL_NODESET not in text
    assert "\n".join(nodes) in text and "seq_awake.spice" in text
    ctl = [ln for ln in control(text) if ln.startswith(("noise ", "ac ", "print all"))]
    assert ctl == ["noise v(OL) VSRC dec 20 0.5g 2g", "ac dec 20 0.5g 2g"]


def test_deck_refuses_a_bench_without_the_typical_nodeset(corner, tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    bench.write_text(noise_bench.DECK.read_text().replace(noise_bench.TYPICAL_NODESET, "benches/other.spice"))
    monkeypatch.setattr(noise_bench, "DECK", bench)
    with pytest.raises(m.MeasureError, match="not once"):
        noise_bench.deck(*corner)


def test_deck_refuses_a_bench_without_a_noise_run(corner, tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    bench.write_text(noise_bench.DECK.read_text().replace("noise v(OL)", "* v(OL)"))
    monkeypatch.setattr(noise_bench, "DECK", bench)
    with pytest.raises(m.MeasureError, match="no control block"):
        noise_bench.deck(*corner)


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert noise_bench.main() == 1
    out = capsys.readouterr()
    assert out.out == "" and "not set" in out.err
