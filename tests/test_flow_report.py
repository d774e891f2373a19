"""Short tests of the routed-layout figures (verda.flow_report) on report text of known content."""
import pytest

from verda import flow_report as fr

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
  srcs: net_a net_b
  bbox = ( 10.1, 20.2 ) - ( 10.4, 20.5 ) on Layer met1
"""


def sta(corner, setup, hold, antenna=0, enable=("2.0", "2.0")):
    return (f"corner {corner}\nStartpoint: _70_\n   0.07   slack (MET)\n\n"
            f"worst slack max {setup}\nworst slack min {hold}\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            f"[INFO ANT-0001] Found {antenna} pin violations.\n"
            f"Endpoint: cg_en_out\nenable slack max {enable[0]}\nenable slack min {enable[1]}\n")


def test_clean_layout_and_known_slacks():
    result = fr.figures(ROUTE_LOG.format(last=0), "", [sta("slow", "0.0664", "0.0985")],
                        [sta("fast", "1.7777", "0.0722")])
    assert result == {"violations": 0, "slack_slow_ns": 0.0664, "slack_fast_ns": 0.0722}


def test_each_corner_takes_its_worst_liberty_in_both_orders():
    cold, hot = sta("slow", "-0.3171", "0.0142"), sta("slow", "0.0664", "0.0985")
    fast = [sta("fast", "1.5", "0.0722")]
    for slow in ([cold, hot], [hot, cold]):
        assert fr.figures(ROUTE_LOG.format(last=0), "", slow, fast)["slack_slow_ns"] == -0.3171
    with pytest.raises(fr.ReportError):
        fr.figures(ROUTE_LOG.format(last=0), "", [], fast)


def test_drc_and_antenna_violations_add_up():
    result = fr.figures(ROUTE_LOG.format(last=2), DRC_ENTRY * 2, [sta("slow", "1", "1", antenna=3)],
                        [sta("fast", "1", "1", antenna=3)])
    assert result["violations"] == 5


def test_worst_of_setup_and_hold_in_both_orders():
    assert fr.worst_slack(sta("slow", "0.30", "-0.12"), "slow") == pytest.approx(-0.12)
    assert fr.worst_slack(sta("slow", "-0.12", "0.30"), "slow") == pytest.approx(-0.12)
    assert fr.worst_slack(sta("fast", "2.5", "1.25"), "fast") == pytest.approx(1.25)


def test_enable_path_counts_in_the_worst_slack():
    assert fr.worst_slack(sta("slow", "0.30", "0.20", enable=("-0.05", "1.5")), "slow") == pytest.approx(-0.05)
    assert fr.worst_slack(sta("slow", "0.30", "0.20", enable=("1.5", "-0.05")), "slow") == pytest.approx(-0.05)
    assert fr.worst_slack(sta("slow", "0.30", "0.20", enable=("0.48", "0.6")), "slow") == pytest.approx(0.20)


@pytest.mark.parametrize("report", [
    "",
    sta("slow", "0.1", "0.1").replace("worst slack min 0.1\n", ""),
    sta("slow", "0.1", "0.1").replace("worst slack max 0.1\n", ""),
    sta("slow", "0.1", "0.1") + "worst slack max 0.2\n",
    sta("slow", "INF", "0.1"),
    sta("slow", "1e30", "0.1"),
    sta("slow", "0.1", "abc"),
    sta("fast", "0.1", "0.1"),
    sta("slow", "0.1", "0.1").replace("corner slow\n", ""),
    sta("slow", "0.1", "0.1").replace("enable slack max 2.0\n", ""),
    sta("slow", "0.1", "0.1").replace("enable slack min 2.0\n", ""),
    sta("slow", "0.1", "0.1", enable=("nan", "2.0")),
])
def test_garbled_or_missing_slack_fails(report):
    with pytest.raises(fr.ReportError):
        fr.worst_slack(report, "slow")


def test_route_count_must_exist_and_match_the_report():
    with pytest.raises(fr.ReportError):
        fr.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(fr.ReportError):
        fr.route_violations(ROUTE_LOG.format(last=1), "")
    with pytest.raises(fr.ReportError):
        fr.route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)
    with pytest.raises(fr.ReportError):
        fr.route_violations(ROUTE_LOG.format(last=0), "garbled text\n")
    assert fr.route_violations(ROUTE_LOG.format(last=1), DRC_ENTRY) == 1


def test_antenna_count_missing_or_unequal_fails():
    with pytest.raises(fr.ReportError):
        fr.antenna_violations("corner slow\nworst slack max 1\n")
    with pytest.raises(fr.ReportError):
        fr.figures(ROUTE_LOG.format(last=0), "", [sta("slow", "1", "1", antenna=0)],
                   [sta("fast", "1", "1", antenna=1)])


def test_main_prints_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    files = {"route.log": ROUTE_LOG.format(last=0), "drc.rpt": "",
             "slow.rpt": sta("slow", "0.5", "0.25"), "fast.rpt": sta("fast", "1.5", "0.125")}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    args = ["--route-log", str(tmp_path / "route.log"), "--drc", str(tmp_path / "drc.rpt"),
            "--slow", str(tmp_path / "slow.rpt"), "--fast", str(tmp_path / "fast.rpt")]
    assert fr.main(args) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["violations = 0", "slack_slow_ns = 0.2500", "slack_fast_ns = 0.1250"]
    (tmp_path / "fast.rpt").unlink()
    assert fr.main(args) == 1
