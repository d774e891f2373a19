"""Short tests of the small-signal benches' awake guard (verda.post.check_awake) on states the sp bench printed."""
import math
from pathlib import Path

import pytest

from verda import post
from verda import vcas

ROOT = Path(__file__).resolve().parents[1]

# sp bench at each corner, awake (drive off)
AWAKE = {
    "tt": dict(ready=1.79704, kick=4.63521e-09, kickr=4.63521e-09, pd_a=4.63613e-09, vgb=0.836073, vcas=1.28373,
               i_iref=9.88935e-05, i_cell1=0.00477754, i_cell2=0.00477238, i_cell3=0.00478508, vdd_bench=1.8,
               drive_en=0.000502533, i_vdd=0.0148319),
    "ss_cold": dict(ready=1.61704, kick=2.83896e-09, kickr=2.83896e-09, pd_a=2.83968e-09, vgb=0.890528,
                    vcas=1.34606, i_iref=9.79284e-05, i_cell1=0.00477774, i_cell2=0.00477115, i_cell3=0.00478162,
                    vdd_bench=1.62, drive_en=0.000485979, i_vdd=0.014776),
    "ss_hot": dict(ready=1.61703, kick=4.43729e-09, kickr=4.43729e-09, pd_a=4.55423e-09, vgb=0.850713,
                   vcas=1.28377, i_iref=9.82319e-05, i_cell1=0.00479802, i_cell2=0.00479245, i_cell3=0.00480085,
                   vdd_bench=1.62, drive_en=0.00049595, i_vdd=0.014864),
    "ff_hot": dict(ready=1.97693, kick=9.69219e-08, kickr=9.69219e-08, pd_a=9.69975e-08, vgb=0.793187,
                   vcas=1.22966, i_iref=9.96752e-05, i_cell1=0.0049337, i_cell2=0.00493145, i_cell3=0.0049518,
                   vdd_bench=1.98, drive_en=0.000531011, i_vdd=0.0153696),
}

# sp bench at tt with the drive's latch set (SEEN low, SEENB high) in the nodeset: every flag low and
# READY high, the drive on and holding VGB, 39.2 mW
DRIVE_ON = dict(ready=1.79564, kick=4.61595e-09, kickr=4.61595e-09, pd_a=4.62072e-09, vgb=0.838116, vcas=1.2857,
                i_iref=9.88868e-05, i_cell1=0.00487862, i_cell2=0.00487331, i_cell3=0.00488118, vdd_bench=1.8,
                drive_en=1.79564, i_vdd=0.0217782)


def _reasons(state, **kw):
    s = {**state, **kw}
    return post.check_awake(s, s["vdd_bench"])


def _named(why):
    """The state names that the reasons mention."""
    names = ("READY", "kick", "kickr", "pd_a", "drive_en", "i_cell1", "i_cell2", "i_cell3", "i_vdd", "mean")
    return {n for n in names for w in why if w.startswith(n + " ") or (n == "mean" and "mean current" in w)}


@pytest.mark.parametrize("corner", sorted(AWAKE))
def test_awake_corners_pass(corner):
    assert _reasons(AWAKE[corner]) == []


def test_drive_on_is_refused_for_the_drive_alone():
    why = _reasons(DRIVE_ON)
    assert _named(why) == {"drive_en", "i_vdd"}
    # with its enable lost or misread, the current alone still refuses it
    assert _named(_reasons(DRIVE_ON, drive_en=0.0)) == {"i_vdd"}
    cells = DRIVE_ON["i_cell1"] + DRIVE_ON["i_cell2"] + DRIVE_ON["i_cell3"]
    assert _named(_reasons(DRIVE_ON, i_vdd=cells + 5 * DRIVE_ON["i_iref"])) == {"drive_en"}


def test_each_flag_is_named():
    tt = AWAKE["tt"]
    assert _named(_reasons(tt, ready=0.0)) == {"READY"}
    for flag in ("kick", "kickr", "pd_a", "drive_en"):
        assert _named(_reasons(tt, **{flag: 1.8})) == {flag}
    # 0.1 x VDD is the edge of low
    assert _reasons(tt, drive_en=0.17) == []
    assert _named(_reasons(tt, drive_en=0.19)) == {"drive_en"}


def _share_state(ratio):
    """tt with the bias's share of the VDD current at ratio x 5 x IREF."""
    tt = AWAKE["tt"]
    cells = tt["i_cell1"] + tt["i_cell2"] + tt["i_cell3"]
    return {**tt, "i_vdd": cells + ratio * 5 * tt["i_iref"]}


def test_bias_share_bound_both_ways():
    for ratio in (0.51, 1.49):
        assert _reasons(_share_state(ratio)) == []
    for ratio in (0.49, 1.51, 0.0, -1.0):
        assert _named(_reasons(_share_state(ratio))) == {"i_vdd"}


def test_vdd_current_sign_and_scale():
    tt = AWAKE["tt"]
    assert _named(_reasons(tt, i_vdd=-tt["i_vdd"])) == {"i_vdd"}
    assert _named(_reasons(tt, i_vdd=2 * tt["i_vdd"])) == {"i_vdd"}
    assert _named(_reasons(tt, i_vdd=tt["i_vdd"] / 2)) == {"i_vdd"}


def test_missing_or_garbled_value_is_refused():
    tt = AWAKE["tt"]
    for name in ("drive_en", "i_vdd"):
        state = {k: v for k, v in tt.items() if k != name}
        why = post.check_awake(state, 1.8)
        assert why and all(name in w for w in why)
        assert post.check_awake({**tt, name: math.nan}, 1.8)
        assert post.check_awake({**tt, name: math.inf}, 1.8)
    assert post.check_awake(tt, math.nan)


def test_state_names_and_decks():
    assert {"drive_en", "i_vdd"} <= set(post.STATE)
    for deck in ("sp", "lf", "noise", "vcas"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        for name in post.STATE:
            assert text.count(f'echo "{name} = $&{name}"') == 1, (deck, name)
        assert "let drive_en = v(xdut.xbias.en)" in text and "let i_vdd = -i(VBRD)" in text


def _log(folder, state, skip=(), extra=""):
    lines = [f"{k} = {v}\n" for k, v in state.items() if k not in skip]
    (folder / "run.log").write_text("".join(lines) + extra)


@pytest.mark.parametrize("bench", ["sp", "lf", "noise", "pwr"])
def test_posts_print_nothing_for_the_drive_on(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    _log(tmp_path, DRIVE_ON, extra="p_vdd_w = 0.0392007\n")
    assert post.main(["verda.post", bench]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "drive_en" in out.err and "i_vdd" in out.err


@pytest.mark.parametrize("text", ["", "i_vdd = nan\n", "i_vdd = \n"])
def test_posts_fail_without_a_vdd_current(text, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _log(tmp_path, AWAKE["tt"], skip=("i_vdd",), extra=text)
    assert post.main(["verda.post", "sp"]) == 1
    assert capsys.readouterr().out == ""


def test_vcas_prints_nothing_for_the_drive_on(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _log(tmp_path, DRIVE_ON)
    assert vcas.main() == 1
    out = capsys.readouterr()
    assert out.out == "" and "drive_en" in out.err
