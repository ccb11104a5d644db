"""The flow's figures (flow/figures.py) from the router's reports and flow/sta.tcl's corner files."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402
from figures import count_drc, final_route_violations, flow_figures, parse_corner  # noqa: E402

SLOW = """\
setup_slack_ns = -1.0380
hold_slack_ns = -0.2743
derate_late_pct = 5.000
derate_early_pct = 5.000
period_ns = 2.0000
unrouted_nets = 0
signal_nets = 93
"""
FAST = """\
setup_slack_ns = 0.3303
hold_slack_ns = 0.0120
derate_late_pct = 5.000
derate_early_pct = 5.000
period_ns = 2.0000
unrouted_nets = 0
signal_nets = 93
"""
DRC_TWO = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""
LOG_CLEAN = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_corner_file_is_read():
    c = parse_corner(SLOW)
    assert c["setup_slack_ns"] == pytest.approx(-1.038)
    assert c["hold_slack_ns"] == pytest.approx(-0.2743)
    assert c["period_ns"] == 2.0


@pytest.mark.parametrize("bad", [
    SLOW.replace("setup_slack_ns = -1.0380", "setup_slack_ns -1.0380"),   # garbled line
    SLOW.replace("= -1.0380", "= -1.03.80"),                              # garbled number
    SLOW.replace("= -0.2743", "= INF"),                                   # unconstrained
    SLOW.replace("hold_slack_ns = -0.2743\n", ""),                        # missing figure
    SLOW + "period_ns = 2.0000\n",                                        # given twice
    SLOW.replace("signal_nets = 93", "signal_nets = 0"),                  # nothing checked
    "",                                                                   # empty file
])
def test_bad_corner_file_fails(bad):
    with pytest.raises(ValueError):
        parse_corner(bad)


def test_drc_report_count():
    assert count_drc("") == 0
    assert count_drc(DRC_TWO) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        count_drc("Segmentation fault\n")


def test_route_log_takes_the_last_count():
    assert final_route_violations(LOG_CLEAN) == 0
    assert final_route_violations(LOG_CLEAN + "[INFO DRT-0199]   Number of violations = 2.\n") == 2


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        final_route_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_figures_keep_their_corners():
    f = flow_figures("", LOG_CLEAN, {"slow": SLOW, "fast": FAST})
    assert f["setup_slack_slow_ns"] == pytest.approx(-1.038)
    assert f["hold_slack_slow_ns"] == pytest.approx(-0.2743)
    assert f["setup_slack_fast_ns"] == pytest.approx(0.3303)
    assert f["hold_slack_fast_ns"] == pytest.approx(0.0120)
    assert f["route_violations"] == 0
    assert f["derate_pct"] == 5.0
    assert f["period_ns"] == 2.0
    g = flow_figures("", LOG_CLEAN, {"slow": FAST, "fast": SLOW})
    assert g["setup_slack_slow_ns"] == pytest.approx(0.3303)
    assert g["setup_slack_fast_ns"] == pytest.approx(-1.038)


def test_derate_is_the_smaller_of_late_and_early_at_either_corner():
    early_low = SLOW.replace("derate_early_pct = 5.000", "derate_early_pct = 2.500")
    late_low = FAST.replace("derate_late_pct = 5.000", "derate_late_pct = 4.000")
    assert flow_figures("", LOG_CLEAN, {"slow": early_low, "fast": FAST})["derate_pct"] == 2.5
    assert flow_figures("", LOG_CLEAN, {"slow": SLOW, "fast": late_low})["derate_pct"] == 4.0
    assert flow_figures("", LOG_CLEAN, {"slow": early_low, "fast": late_low})["derate_pct"] == 2.5


def test_route_violations_add_drc_and_unrouted_nets():
    log = LOG_CLEAN + "[INFO DRT-0199]   Number of violations = 2.\n"
    slow = SLOW.replace("unrouted_nets = 0", "unrouted_nets = 1")
    fast = FAST.replace("unrouted_nets = 0", "unrouted_nets = 1")
    assert flow_figures(DRC_TWO, log, {"slow": slow, "fast": fast})["route_violations"] == 3


def test_drc_report_and_log_must_agree():
    with pytest.raises(ValueError, match="DRC report"):
        flow_figures(DRC_TWO, LOG_CLEAN, {"slow": SLOW, "fast": FAST})


def test_corners_must_be_slow_and_fast_at_one_period():
    with pytest.raises(ValueError):
        flow_figures("", LOG_CLEAN, {"slow": SLOW, "typ": FAST})
    with pytest.raises(ValueError):
        flow_figures("", LOG_CLEAN, {"slow": SLOW, "fast": FAST.replace("period_ns = 2.0000", "period_ns = 4.0000")})


def test_script_prints_figures_and_fails_on_a_missing_report(tmp_path):
    for name, text in {"slow": SLOW, "fast": FAST, "drc": "", "log": LOG_CLEAN}.items():
        (tmp_path / name).write_text(text)
    args = [sys.executable, figures.__file__, "--drc", str(tmp_path / "drc"), "--route-log", str(tmp_path / "log"),
            "--corner", f"slow={tmp_path / 'slow'}", "--corner", f"fast={tmp_path / 'fast'}"]
    p = subprocess.run(args, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [
        "setup_slack_slow_ns = -1.0380", "hold_slack_slow_ns = -0.2743",
        "setup_slack_fast_ns = 0.3303", "hold_slack_fast_ns = 0.0120",
        "route_violations = 0", "derate_pct = 5.0000", "period_ns = 2.0000"]
    (tmp_path / "fast").unlink()
    p = subprocess.run(args, capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stdout == ""
