import shutil
from pathlib import Path

import pytest

from flow import reports
from measure import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"


def write(path, text):
    path.write_text(text)
    return path


# SLACK
def corner(folder, name, setup, hold):
    return write(folder / f"timing_{name}.txt", f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


def test_worst_slack_over_corners_in_either_order(tmp_path):
    slow = corner(tmp_path, "slow", "3.3637", "0.2734")
    fast = corner(tmp_path, "fast", "4.3061", "0.1158")
    assert reports.worst_slacks([slow, fast]) == (3.3637, 0.1158)
    assert reports.worst_slacks([fast, slow]) == (3.3637, 0.1158)


def test_negative_slack_is_the_worst(tmp_path):
    slow = corner(tmp_path, "slow", "-0.25", "0.5")
    fast = corner(tmp_path, "fast", "0.5", "-0.125")
    assert reports.worst_slacks([fast, slow]) == (-0.25, -0.125)


def test_missing_corner_report(tmp_path):
    slow = corner(tmp_path, "slow", "1.0", "0.2")
    with pytest.raises(MeasureError, match="not found"):
        reports.worst_slacks([slow, tmp_path / "timing_fast.txt"])
    with pytest.raises(MeasureError, match="no corner"):
        reports.worst_slacks([])


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 1.0\n", "no hold_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = INF\n", "not finite"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2 ns\n", "unexpected line"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n", "twice"),
    ("setup_slack_ns = 1,0\nhold_slack_ns = 0.2\n", "not a number"),
    ("", "no setup_slack_ns"),
])
def test_garbled_timing_report(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        reports.worst_slacks([write(tmp_path / "timing_slow.txt", text)])


# ROUTER AND ANTENNA VIOLATIONS
# route_drc_13.rpt and route_13.log are the flow's own, with the detailed router stopped after one
# iteration (DETAILED_ROUTE_END_ITERATION=1); route_clean.log is from a finished route.
def test_router_violations_of_an_unfinished_route():
    assert reports.router_violations(CASES / "route_drc_13.rpt", CASES / "route_13.log") == 13


def test_clean_route(tmp_path):
    empty = write(tmp_path / "5_route_drc.rpt", "")
    assert reports.router_violations(empty, CASES / "route_clean.log") == 0
    assert reports.antenna_violations(write(tmp_path / "drt_antennas.log", ""), CASES / "route_clean.log") == 0


def test_router_report_must_agree_with_the_log(tmp_path):
    with pytest.raises(MeasureError, match="13 entries"):
        reports.router_violations(CASES / "route_drc_13.rpt", CASES / "route_clean.log")
    shortened = "\n".join((CASES / "route_drc_13.rpt").read_text().splitlines()[:-3]) + "\n"
    with pytest.raises(MeasureError, match="12 entries"):
        reports.router_violations(write(tmp_path / "drc.rpt", shortened), CASES / "route_13.log")


def test_missing_router_report_or_count(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        reports.router_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")
    log = write(tmp_path / "route.log", "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(MeasureError, match="no final violation count"):
        reports.router_violations(write(tmp_path / "drc.rpt", ""), log)
    garbled = write(tmp_path / "garbled.log", "[INFO DRT-0199]   Number of violations = 1x.\n")
    with pytest.raises(MeasureError, match="not a count"):
        reports.router_violations(write(tmp_path / "drc.rpt", ""), garbled)


def test_antenna_count_from_the_last_check(tmp_path):
    log = write(tmp_path / "route.log", (
        "[INFO ANT-0002] Found 0 net violations.\n"
        "[INFO ANT-0001] Found 0 pin violations.\n"
        "[INFO ANT-0002] Found 2 net violations.\n"
        "[INFO ANT-0001] Found 3 pin violations.\n"))
    report = write(tmp_path / "drt_antennas.log", "Net: _101_\n  Pin: _202_/A\nNet: _102_\n  Pin: _203_/B\n")
    assert reports.antenna_violations(report, log) == 2
    with pytest.raises(MeasureError, match="disagree"):
        reports.antenna_violations(write(tmp_path / "empty.log", ""), log)
    with pytest.raises(MeasureError, match="disagree"):
        reports.antenna_violations(report, CASES / "route_clean.log")


def test_missing_antenna_report_or_check(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        reports.antenna_violations(tmp_path / "drt_antennas.log", CASES / "route_clean.log")
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasureError, match="no antenna check"):
        reports.antenna_violations(write(tmp_path / "drt_antennas.log", ""), log)


# AREA
def test_die_area_known_answer(tmp_path):
    assert reports.die_area_um2(CASES / "die.def") == pytest.approx(121.515 * 121.515, rel=1e-9)
    shutil.copy(CASES / "die.def", tmp_path / "die.def")
    text = (tmp_path / "die.def").read_text()
    text = text.replace("MICRONS 1000", "MICRONS 2000").replace("( 121515 121515 )", "( 243030 121515 )")
    assert reports.die_area_um2(write(tmp_path / "die.def", text)) == pytest.approx(121.515 * 60.7575, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "expected one"),
    (lambda text: text.replace("( 121515 121515 )", ""), "two points"),
    (lambda text: text.replace("( 121515 121515 )", "( 0 121515 )"), "not positive"),
])
def test_garbled_def(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        reports.die_area_um2(write(tmp_path / "die.def", change((CASES / "die.def").read_text())))
    with pytest.raises(MeasureError, match="not found"):
        reports.die_area_um2(tmp_path / "none.def")


# CURRENT
def test_routed_current(tmp_path):
    assert reports.routed_current_ua(write(tmp_path / "power.txt", "iop_routed_ua = 31.806\n")) == 31.806
    with pytest.raises(MeasureError, match="not positive"):
        reports.routed_current_ua(write(tmp_path / "power.txt", "iop_routed_ua = -31.806\n"))
    with pytest.raises(MeasureError, match="no iop_routed_ua"):
        reports.routed_current_ua(write(tmp_path / "power.txt", ""))
    with pytest.raises(MeasureError, match="not found"):
        reports.routed_current_ua(tmp_path / "none.txt")


# ACTIVITY
GATE_LOG = "VCD info: dumpfile x.vcd opened for output.\npclk_rises = 513\nrun_ps = 637500\nsignature = 65633102970\n"


def test_activity_matches_the_rtl(tmp_path):
    signature = write(tmp_path / "rtl.signature", "signature = 65633102970\n")
    reports.check_activity(write(tmp_path / "gate.log", GATE_LOG), signature)


@pytest.mark.parametrize("log, message", [
    (GATE_LOG.replace("signature = 65633102970", "signature = 65633102971"), "differ"),
    (GATE_LOG.replace("pclk_rises = 513", "pclk_rises = 512"), "pclk_rises"),
    (GATE_LOG.replace("pclk_rises = 513\n", ""), "missing"),
    (GATE_LOG + "signature = 65633102970\n", "differ"),
])
def test_activity_differs(tmp_path, log, message):
    signature = write(tmp_path / "rtl.signature", "signature = 65633102970\n")
    with pytest.raises(MeasureError, match=message):
        reports.check_activity(write(tmp_path / "gate.log", log), signature)


def test_activity_without_a_signature(tmp_path):
    log = write(tmp_path / "gate.log", GATE_LOG)
    with pytest.raises(MeasureError, match="no signature"):
        reports.check_activity(log, write(tmp_path / "rtl.signature", ""))
    with pytest.raises(MeasureError, match="not found"):
        reports.check_activity(log, tmp_path / "none.signature")
