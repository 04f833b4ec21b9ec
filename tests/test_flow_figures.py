# =====================================================================
# test_flow_figures.py : flow figures against hand-made flow reports
# =====================================================================
# The cases in tests/cases/flow are written by hand in the format of the
# stock flow's final report, routing log and DRC report: setup -0.12 ns
# (rclk group) against +0.05 ns (gating check), hold +0.08 ns (rclk)
# against +0.31 ns (removal), 2 DRC violations and 1 antenna net left
# after the last routing pass, 12345 um2, 0.5 mW slow and 0.8 mW fast.

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(tmp_path, finish=None, route_log=None, drc=None, report_log=None, missing=()):
    texts = {"finish.rpt": case("finish.rpt") if finish is None else finish,
             "route.log": case("route.log") if route_log is None else route_log,
             "route_drc.rpt": case("route_drc.rpt") if drc is None else drc,
             "report.log": case("report.log") if report_log is None else report_log}
    for name, text in texts.items():
        if name not in missing:
            (tmp_path / name).write_text(text)
    result = subprocess.run(
        [sys.executable, SCRIPT, "--finish", str(tmp_path / "finish.rpt"),
         "--route-log", str(tmp_path / "route.log"), "--drc", str(tmp_path / "route_drc.rpt"),
         "--report-log", str(tmp_path / "report.log")],
        capture_output=True, text=True, timeout=60)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def assert_fails(result):
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
    assert "flow_figures:" in result.stderr


# ---------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------

def test_known_answer(tmp_path):
    got = figures(run(tmp_path))
    assert got["setup_slack_ns"] == pytest.approx(-0.12)
    assert got["hold_slack_ns"] == pytest.approx(0.08)
    assert got["drc_violations"] == 2
    assert got["antenna_nets"] == 1            # the last check, not the first (3)
    assert got["route_violations"] == 3
    assert got["area_um2"] == 12345
    assert got["utilization_pct"] == pytest.approx(47.0)
    assert got["power_slow_mw"] == pytest.approx(0.5001, abs=1e-3)
    assert got["power_fast_mw"] == pytest.approx(0.8001, abs=1e-3)


# ---------------------------------------------------------------------
# The worst is picked, whichever comes first
# ---------------------------------------------------------------------

def swap_values(text, first, second):
    """Exchange two slack lines of the report."""
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


def max_section_only(text):
    """The reg-to-reg path and the worst-slack line made milder (-0.10), so
    that only report_checks -path_delay max holds the worst (-0.12)."""
    head, reg = text.split("finish report_checks -path_delay max reg to reg")
    reg = reg.replace("-0.12   slack (VIOLATED)", "-0.10   slack (VIOLATED)", 1)
    head = head.replace("worst slack max -0.12", "worst slack max -0.10")
    return head + "finish report_checks -path_delay max reg to reg" + reg


def test_worst_setup_either_order(tmp_path):
    text = max_section_only(case("finish.rpt"))
    assert figures(run(tmp_path, finish=text))["setup_slack_ns"] == pytest.approx(-0.12)
    swapped = swap_values(text, "-0.12   slack (VIOLATED)", " 0.05   slack (MET)")
    assert swapped.index(" 0.05   slack (MET)") < swapped.index("-0.12   slack (VIOLATED)")
    assert figures(run(tmp_path, finish=swapped))["setup_slack_ns"] == pytest.approx(-0.12)


def test_worst_setup_from_reg_to_reg(tmp_path):
    head, reg = case("finish.rpt").split("finish report_checks -path_delay max reg to reg")
    reg = reg.replace("-0.12   slack (VIOLATED)", "-0.40   slack (VIOLATED)", 1)
    text = head + "finish report_checks -path_delay max reg to reg" + reg
    assert figures(run(tmp_path, finish=text))["setup_slack_ns"] == pytest.approx(-0.40)


def test_worst_hold_either_order(tmp_path):
    # the removal check made the worst, second in its section, then first
    text = case("finish.rpt").replace("0.31   slack (MET)", "0.02   slack (MET)")
    text = text.replace("0.08   slack (MET)", "0.09   slack (MET)")
    assert figures(run(tmp_path, finish=text))["hold_slack_ns"] == pytest.approx(0.02)
    min_part = text.split("finish report_checks -path_delay max")[0]
    swapped_min = swap_values(min_part, "0.02   slack (MET)", "0.09   slack (MET)")
    swapped = swapped_min + text[len(min_part):]
    assert swapped.index("0.02   slack") < swapped.index("0.09   slack")
    assert figures(run(tmp_path, finish=swapped))["hold_slack_ns"] == pytest.approx(0.02)


# ---------------------------------------------------------------------
# Missing or garbled input fails
# ---------------------------------------------------------------------

@pytest.mark.parametrize("name", ["finish.rpt", "route.log", "route_drc.rpt", "report.log"])
def test_missing_file_fails(tmp_path, name):
    assert_fails(run(tmp_path, missing=(name,)))


# each case: the finish report with one line changed, which must fail
FINISH_EDITS = {
    "no setup section": ("finish report_checks -path_delay max\n", "finish report_other\n"),
    "no hold section": ("finish report_checks -path_delay min\n", "finish report_other\n"),
    "garbled slack": ("0.08   slack (MET)", "0.o8   slack (MET)"),
    "slack against its verdict": ("-0.12   slack (VIOLATED)", " 0.12   slack (VIOLATED)"),
    "a corner's power missing": ("Corner: fast", "Corner: typical"),
    "power parts off their total": ("Total                  3.00e-04", "Total                  6.00e-04"),
}


@pytest.mark.parametrize("edit", list(FINISH_EDITS), ids=list(FINISH_EDITS))
def test_bad_finish_report_fails(tmp_path, edit):
    old, new = FINISH_EDITS[edit]
    text = case("finish.rpt")
    assert old in text
    assert_fails(run(tmp_path, finish=text.replace(old, new)))


def test_drc_report_against_log_fails(tmp_path):
    # one violation dropped from the report, the log still counts two
    drc = "\n".join(case("route_drc.rpt").splitlines()[:3]) + "\n"
    assert_fails(run(tmp_path, drc=drc))


def test_no_antenna_check_fails(tmp_path):
    log = "\n".join(line for line in case("route.log").splitlines() if "ANT-0002" not in line)
    assert_fails(run(tmp_path, route_log=log))


def test_no_area_fails(tmp_path):
    assert_fails(run(tmp_path, report_log="Design area about 12345 um^2\n"))
