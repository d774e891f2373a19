"""Tests of the loop bench: Tian's combination, the margins, the bias split and the drive-on state."""
import subprocess

import numpy as np
import pytest

from verda import loop_bench as loop
from verda import measure as m

F = np.logspace(3, 10, 50 * 7 + 1)


def s_of(f):
    return 2j * np.pi * np.asarray(f)


# --- margins ------------------------------------------------------------------------------------

def two_pole(a0, p1, p2):
    """Loop gain a0 / ((1 + s/p1)(1 + s/p2)) with its exact crossover and phase margin."""
    t = a0 / ((1 + s_of(F) / p1) * (1 + s_of(F) / p2))
    # |t| = 1: w^4 / (p1 p2)^2 + w^2 (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    wc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(wc / p1) + np.arctan(wc / p2))
    return t, wc / (2 * np.pi), pm


def test_two_pole_loop_known_margin():
    p1, p2 = 2 * np.pi * 10e3, 2 * np.pi * 10e6
    t, fc, pm_exact = two_pole(1000, p1, p2)
    pm, gm, f_cross = loop.margins(F, t)
    assert pm == pytest.approx(pm_exact, abs=0.2)
    assert f_cross == pytest.approx(fc, rel=0.01)
    assert 40 < pm < 60
    # the phase never reaches -180 degrees: the gain margin is read at the sweep's top, where it comes closest
    assert gm == pytest.approx(-m.db(t[-1]), abs=1e-9)
    assert gm > 60


def test_two_pole_loop_twice_the_gain_reads_less_margin():
    p1, p2 = 2 * np.pi * 10e3, 2 * np.pi * 10e6
    t, _, pm1 = two_pole(1000, p1, p2)
    t2, fc2, pm2 = two_pole(2000, p1, p2)
    assert pm1 - pm2 > 8
    pm, _, f_cross = loop.margins(F, t2)
    assert pm == pytest.approx(pm2, abs=0.2)
    assert f_cross == pytest.approx(fc2, rel=0.01)


def test_three_pole_loop_known_margins():
    # 4 / (1 + s/p)^3: -180 deg at p sqrt(3), where |t| = 1/2 (6.02 dB); unity at p sqrt(4^(2/3) - 1)
    p = 2 * np.pi * 1e6
    t = 4 / (1 + s_of(F) / p) ** 3
    x = np.sqrt(4 ** (2 / 3) - 1)
    pm, gm, fc = loop.margins(F, t)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.2)
    assert pm == pytest.approx(27.14, abs=0.2)
    assert gm == pytest.approx(20 * np.log10(2), abs=0.05)
    assert fc == pytest.approx(x * 1e6, rel=0.01)


def test_unstable_three_pole_loop_reads_negative_margins():
    p = 2 * np.pi * 1e6
    pm, gm, _ = loop.margins(F, 16 / (1 + s_of(F) / p) ** 3)
    assert pm < 0 and gm < 0


def test_inverted_loop_fails():
    t, _, _ = two_pole(1000, 2 * np.pi * 10e3, 2 * np.pi * 10e6)
    with pytest.raises(m.MeasureError, match="negative feedback"):
        loop.margins(F, -t)


def test_no_crossover_fails():
    t, _, _ = two_pole(1000, 2 * np.pi * 10e3, 2 * np.pi * 10e6)
    with pytest.raises(m.MeasureError, match="no crossover"):
        loop.margins(F, t / 1e4)
    with pytest.raises(m.MeasureError, match="no crossover"):
        loop.margins(F[:100], t[:100])


def test_garbled_loop_gain_fails():
    t, _, _ = two_pole(1000, 2 * np.pi * 10e3, 2 * np.pi * 10e6)
    bad = t.copy()
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        loop.margins(F, bad)
    with pytest.raises(m.MeasureError):
        loop.margins(F[::-1], t)
    with pytest.raises(m.MeasureError):
        loop.margins(F[:2], t[:2])


def test_worst_case_in_either_order():
    a = ("closed", "10pf", {"pm_deg": 52.0, "gm_db": 20.0})
    b = ("open", "150pf", {"pm_deg": 61.0, "gm_db": 9.0})
    c = ("closed", "150pf", {"pm_deg": 70.0, "gm_db": 25.0})
    for cases in ([a, b, c], [c, b, a]):
        pick, gm = loop.worst(cases)
        assert pick is a and gm == 9.0
    with pytest.raises(m.MeasureError):
        loop.worst([])


# --- Tian's combination -------------------------------------------------------------------------

def probe_runs(y11, y12, y21, y22):
    """The probe's readings on a two-port whose port a is the return side and b the amplifier's input.

    y gives the currents into the network at a and b. The voltage source runs from a (+) to b, the
    current source feeds a; each run solves (va, vb, j) with j the source's current from a to b."""
    out = []
    for vs, i_s in ((1, 0), (0, 1)):
        a = np.array([[1, -1, 0], [y11, y12, 1], [y21, y22, -1]], dtype=complex)
        va, _, j = np.linalg.solve(a, np.array([vs, i_s, 0], dtype=complex))
        out += [va, j]
    return out


def test_tian_on_a_bilateral_two_port():
    rng = np.random.default_rng(7)
    for _ in range(20):
        y11, y12, y21, y22 = rng.normal(size=4) + 1j * rng.normal(size=4)
        t = loop.tian(*probe_runs(y11, y12, y21, y22))
        assert t == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


def test_tian_on_a_unilateral_loop_with_a_loaded_input():
    # 30 mS into 1 mS at the return side, 2 mS of input load: t = 30 / (1 + 2) = 10
    t = loop.tian(*probe_runs(1e-3, 30e-3, 0, 2e-3))
    assert t == pytest.approx(10, rel=1e-9)


VCCS_DECK = """* two VCCS stages in a loop, broken at a loaded input by Tian's probe
G1 m 0 b 0 10m
R1 m 0 10k
C1 m 0 10p
G2 0 a m 0 1m
R2 a 0 10k
C2 a 0 2p
RB b 0 2k
CB b 0 20p
VLP a b dc 0 ac 0
ILP 0 a dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vlp ac = 1
ac dec 20 1k 10g
wrdata run_v.txt v(a) i(vlp)
alter vlp ac = 0
alter ilp ac = 1
ac dec 20 1k 10g
wrdata run_i.txt v(a) i(vlp)
.endc
.end
"""


def test_tian_in_ngspice_on_a_vccs_loop(tmp_path):
    (tmp_path / "vccs.sp").write_text(VCCS_DECK)
    done = subprocess.run(["ngspice", "-b", "vccs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    f, v = m.read_wrdata(tmp_path / "run_v.txt")
    f_i, i = m.read_wrdata(tmp_path / "run_i.txt")
    assert np.allclose(f, f_i)
    t = loop.tian(v["v(a)"], v["i(vlp)"], i["v(a)"], i["i(vlp)"])

    s = s_of(f)
    y1, y2, yb = 1 / 10e3 + s * 10e-12, 1 / 10e3 + s * 2e-12, 1 / 2e3 + s * 20e-12
    exact = 10e-3 * 1e-3 / (y1 * (y2 + yb))
    assert np.allclose(t, exact, rtol=1e-5)
    assert abs(t[0]) == pytest.approx(100 * 1e-3 / (1e-4 + 5e-4), rel=1e-4)

    pm, gm, fc = loop.margins(f, t)
    pm_exact, _, fc_exact = loop.margins(f, exact)
    assert pm == pytest.approx(pm_exact, abs=0.01)
    assert fc == pytest.approx(fc_exact, rel=1e-4)
    # the voltage ratio alone misses the input's load at the break: half as high again at the crossover
    naive = -v["v(a)"] / (v["v(a)"] - 1)
    k = np.argmin(np.abs(f / fc - 1))
    assert abs(naive[k]) > 1.4 and abs(t[k]) == pytest.approx(1, abs=0.1)


# --- the coupling, the data files ---------------------------------------------------------------

def test_coupling_from_the_source_current():
    f = np.logspace(5, 7, 41)
    z = 1 / (s_of(f) * 100e-12)
    v_in = np.ones_like(f, dtype=complex)
    v_src = v_in * 50 / (50 + z)
    assert loop.coupling_pf(f, v_src, v_in) == pytest.approx(100, rel=1e-6)
    with pytest.raises(m.MeasureError):
        loop.coupling_pf(f[:10], v_src[:10], v_in[:10])


def write_run(path, f, cols):
    with open(path, "w") as out:
        out.write(" frequency " + " ".join(f"{n} {n}" for n in cols) + "\n")
        for k, fk in enumerate(f):
            out.write(f" {fk:.10e} " + " ".join(f"{c[k].real:.10e} {c[k].imag:.10e}" for c in cols.values()) + "\n")


def test_loop_gain_files(tmp_path):
    f = np.logspace(4, 9, 101)
    va, j1, vi, j2 = probe_runs(1e-3, 30e-3, 0, 2e-3)
    one = np.ones_like(f, dtype=complex)
    v_in = one
    v_src = v_in * 50 / (50 + 1 / (s_of(f) * 47e-12))
    write_run(tmp_path / "closed_x_v.txt", f, {"v(lpa)": va * one, "i(vlp)": j1 * one, "v(src)": v_src, "v(in)": v_in})
    write_run(tmp_path / "closed_x_i.txt", f, {"v(lpa)": vi * one, "i(vlp)": j2 * one, "v(src)": v_src, "v(in)": v_in})
    f_out, t, c_pf = loop.loop_gain(tmp_path, "closed", "x")
    assert np.allclose(t, 10) and c_pf == pytest.approx(47, rel=1e-6)

    with pytest.raises(m.MeasureError):
        loop.loop_gain(tmp_path, "closed", "y")
    text = (tmp_path / "closed_x_i.txt").read_text().splitlines()
    (tmp_path / "closed_x_i.txt").write_text("\n".join(text[:40] + ["1e6 0.5 garbled"] + text[41:]))
    with pytest.raises(m.MeasureError):
        loop.loop_gain(tmp_path, "closed", "x")
    write_run(tmp_path / "closed_x_i.txt", f, {"v(lpa)": vi * one, "i(vlp)": j2 * one, "v(in)": v_in})
    with pytest.raises(m.MeasureError, match="v\\(src\\)"):
        loop.loop_gain(tmp_path, "closed", "x")


# --- the bias split ---------------------------------------------------------------------------

EXTRACTED = """* merged
.subckt verda_bias IREF VGB VCAS PDA KICK KICKR VDD VSS
X13 otail ofb opf VSS sky130_fd_pr__nfet_01v8_lvt ad=174 pd=1234.8 as=145 ps=1029 w=1000 l=0.2 nf=100
X87 opt IREF otail VSS sky130_fd_pr__nfet_01v8_lvt ad=145 pd=1029 as=174 ps=1234.8 w=1000 l=0.2 nf=100
X90 ofb swd vd VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=4 l=0.15
X91 edb edr VSS sky130_fd_pr__res_generic_po w=0.35 l=140
Cw30 IREF ofb 1.19572e-14
.ends verda_bias
"""

SCHEMATIC = """.subckt verda_bias IREF VGB VCAS PDA KICK KICKR VDD VSS VSSO
XMIT OPT IREF OTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=1000 nf=100 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XMIF OPF OFB OTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=1000 nf=100 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XMSA OFB SWPD VD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XRDL1 EDB EDR sky130_fd_pr__res_generic_po W=0.35 L=140 m=1
.ends
"""


def test_split_extracted_bias():
    text, names = loop.split_bias(EXTRACTED)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "verda_bias_loop", "IREF", "VGB", "VCAS", "PDA", "KICK", "KICKR", "VDD",
                                "VSS", "ofb", "ofb_mif", "edr"]
    assert names == ("x13", "x87")
    assert "X13 otail ofb_mif opf VSS" in text
    assert "X87 opt IREF otail VSS" in text and "X90 ofb swd vd" in text and "Cw30 IREF ofb" in text
    assert lines[-1] == ".ends verda_bias_loop"


def test_split_schematic_bias():
    text, names = loop.split_bias(SCHEMATIC)
    assert names == ("xmif", "xmit")
    assert text.splitlines()[0].split()[-4:] == ["VSSO", "ofb", "ofb_mif", "edr"]
    assert "XMIF OPF ofb_mif OTAIL VSS" in text


def test_split_fails_unless_mif_is_found_once():
    with pytest.raises(m.MeasureError, match="not one"):
        loop.split_bias(EXTRACTED.replace("w=1000 l=0.2 nf=100\nX87", "w=500 l=0.2 nf=100\nX87"))
    twice = EXTRACTED.replace("Cw30", "X14 otail ofb opf VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.2\nCw30")
    with pytest.raises(m.MeasureError, match="not one"):
        loop.split_bias(twice)
    with pytest.raises(m.MeasureError):
        loop.split_bias(EXTRACTED.replace("verda_bias", "verda_other"))
    with pytest.raises(m.MeasureError, match="edr"):
        loop.split_bias(EXTRACTED.replace("edr", "edx"))


def test_macro_copies_bring_out_the_probe():
    top = loop.logical_lines(loop.top_copy())
    head = next(ln.split() for ln in top if ln.lower().startswith(".subckt"))
    bias = next(ln.split() for ln in top if ln.split()[:1] == ["XBIAS"])
    assert head[1] == "verda_loop" and head[-3:] == ["LPA", "LPB", "EDR"]
    assert bias[-4:] == ["LPA", "LPB", "EDR", "verda_bias_loop"]
    dut = next(ln.split() for ln in loop.logical_lines(loop.dut_copy()) if ln.split()[:1] == ["XDUT"])
    assert dut[-4:] == ["lpa", "lpb", "edr", "verda_loop"] and len(dut) == len(head)


def test_nodesets_hold_the_drive_on():
    for state in loop.STATES:
        nodes = dict(loop.awake_nodeset(state))
        assert nodes["xdut.xbias.seen"] == "0" and nodes["xdut.xbias.en"] == "{vdd}"
        assert "xdut.xbias.ofb" not in nodes and nodes["lpa"] == nodes["xdut.xbias.vd"] == "0.836"
        assert nodes["edr"] == ("{vdd}" if state == "open" else "0")
        assert nodes["xdut.xbias.eds"] == ("0" if state == "open" else "{vdd}")


def test_solved_nodeset(tmp_path):
    rows = [f"xdut.xseq.n{k} = 1.0e+00" for k in range(120)]
    rows += ["lpa = 8.38e-01", "xdut.xbias.eds = 1.8e+00", "xdut.xbias.x7.rb = 1.0e-01", "xdut.xbias.lo_0 = 1.8",
             "vlp#branch = 1e-12", "m.xdut.x1.msky130_fd_pr__nfet_01v8#body = 0", "edr = 0"]
    (tmp_path / "op.txt").write_text("\n".join(rows) + "\n")
    nodes = dict(loop.solved_nodeset(tmp_path / "op.txt", "open"))
    assert nodes["lpa"] == "8.38e-01" and nodes["xdut.xbias.eds"] == "0" and nodes["edr"] == "{vdd}"
    assert not any(k in nodes for k in ("xdut.xbias.x7.rb", "xdut.xbias.lo_0", "vlp#branch"))
    assert len(nodes) == 123
    same = dict(loop.solved_nodeset(tmp_path / "op.txt", "closed"))
    assert same["xdut.xbias.eds"] == "1.8e+00" and same["xdut.xbias.x7.rb"] == "1.0e-01" and same["edr"] == "0"
    assert len(same) == 125
    (tmp_path / "op.txt").write_text("lpa = 0.8\n")
    with pytest.raises(m.MeasureError):
        loop.solved_nodeset(tmp_path / "op.txt", "open")
    with pytest.raises(m.MeasureError):
        loop.solved_nodeset(tmp_path / "none.txt", "open")


# --- the drive-on state -------------------------------------------------------------------------

def drive_on(state="closed", **change):
    v = {"ready": 1.79, "kick": 0.0, "kickr": 0.0, "pd_a": 0.0, "vdd_bench": 1.8, "i_iref": 98.9e-6,
         "i_cell1": 4.88e-3, "i_cell2": 4.87e-3, "i_cell3": 4.88e-3, "v_pin": 0.8382, "v_ofb": 0.8381,
         "v_en": 1.79, "v_on": 1.79, "v_tgo": 1.79, "i_mif": 437e-6, "i_mit": 437e-6}
    v.update({"v_eds": 1.79, "v_swd": 1.79, "v_swpd": 0.003} if state == "closed" else
             {"v_eds": 0.003, "v_swd": 0.003, "v_swpd": 1.79})
    v.update(change)
    return v


def test_drive_on_state_accepted():
    assert loop.drive_on_why(drive_on("closed"), "closed") == []
    assert loop.drive_on_why(drive_on("open"), "open") == []


@pytest.mark.parametrize("change", [{"v_en": 0.0}, {"v_on": 0.1}, {"v_tgo": 0.0}, {"i_mif": 10e-6, "i_mit": 10e-6},
                                    {"i_mif": 860e-6, "i_mit": 10e-6}, {"v_ofb": 0.70}, {"ready": 0.0},
                                    {"kick": 1.8}, {"i_cell2": 2e-3}, {"v_eds": 0.0}])
def test_drive_off_or_asleep_rejected(change):
    assert loop.drive_on_why(drive_on("closed", **change), "closed")


def test_switch_in_the_other_state_rejected():
    assert loop.drive_on_why(drive_on("open"), "closed")
    assert loop.drive_on_why(drive_on("closed"), "open")


def test_main_without_signoff_prints_nothing(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert loop.main() == 1
    assert capsys.readouterr().out == ""
