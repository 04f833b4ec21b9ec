# =====================================================================
# test_logic_power.py : logic power figure against hand-made cases
# =====================================================================

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "logic_power.py")
CASES = os.path.join(ROOT, "tests", "cases", "logic_power")
NETLIST = os.path.join(CASES, "flops8.v")
VCD_4NS = os.path.join(CASES, "flops8_4ns_vcd.txt")   # hand-written VCD text, 10 clock cycles of 4 ns after 1 ns of reset
VCD_2NS = os.path.join(CASES, "flops8_2ns_vcd.txt")   # hand-written VCD text, 20 clock cycles of 2 ns after 1 ns of reset

sys.path.insert(0, os.path.join(ROOT, "flow"))
import logic_power  # noqa: E402

# Typed from the kit's typical Liberty (sg13g2_stdcell, 1.20 V, 25 C), cell
# sg13g2_dfrbpq_1: pin CLK internal energy when !D & RESET_B & !Q at the
# smallest slew, and the cell's leakage in that state with CLK low and high.
CLK_RISE_PJ = 0.0108139
CLK_FALL_PJ = 0.0106987
LEAK_CLK_LOW_PW = 474.049
LEAK_CLK_HIGH_PW = 478.464
FLOPS = 8


# ---------------------------------------------------------------------
# Running the script
# ---------------------------------------------------------------------

def run(vcd, duration_ns, netlist=NETLIST, skip_ns=None):
    extra = [] if skip_ns is None else ["--skip-ns", str(skip_ns)]
    return subprocess.run(
        [sys.executable, SCRIPT, vcd, str(duration_ns), "--netlist", netlist,
         "--top", "flops8", "--clocks", "clk", *extra],
        capture_output=True, text=True, timeout=600)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(found["logic_mw"]), float(found["logic_leak_ua"])


def expected_mw(cycles, duration_ns):
    """Clock-pin energy of every flop, one rise and one fall a cycle (pJ/ns = mW)."""
    return FLOPS * (CLK_RISE_PJ + CLK_FALL_PJ) * cycles / duration_ns


def expected_leak_ua():
    return FLOPS * (LEAK_CLK_LOW_PW + LEAK_CLK_HIGH_PW) / 2 * 1e-12 / 1.2 * 1e6


def assert_no_figure(result):
    assert result.returncode != 0
    assert "logic_mw" not in result.stdout
    assert "logic_leak_ua" not in result.stdout


# ---------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------

def test_clock_power_matches_liberty():
    power, leak = figures(run(VCD_4NS, 41))
    assert 0.85 < power / expected_mw(10, 41) < 1.15
    assert 0.85 < leak / expected_leak_ua() < 1.15


def test_twice_the_clock_rate_twice_the_power():
    slow, _ = figures(run(VCD_4NS, 41))
    fast, _ = figures(run(VCD_2NS, 41))
    assert 0.85 < fast / expected_mw(20, 41) < 1.15
    assert 1.9 < fast / slow < 2.1


def test_power_averages_over_the_given_duration():
    short, leak_short = figures(run(VCD_4NS, 41))
    long, leak_long = figures(run(VCD_4NS, 82))
    assert 0.45 < long / short < 0.55
    assert math.isclose(leak_long, leak_short, rel_tol=0.05)


def test_skipped_time_is_replayed_but_not_counted():
    # 21 ns skipped, then 20 ns holding the rising edges at 23, 27, 31, 35
    # and 39 ns: five cycles
    power, leak = figures(run(VCD_4NS, 20, skip_ns=21))
    assert 0.85 < power / expected_mw(5, 20) < 1.15
    assert 0.85 < leak / expected_leak_ua() < 1.15


def test_window_after_the_clock_stops_is_leakage_only():
    # the clock's last edge is at 41 ns; 20 ns from 42 ns hold none
    power, leak = figures(run(VCD_4NS, 20, skip_ns=42))
    assert power < 0.01 * expected_mw(5, 20)
    assert 0.85 < leak / expected_leak_ua() < 1.15


def test_skip_at_twice_the_clock_rate():
    power, _ = figures(run(VCD_2NS, 20, skip_ns=21))
    assert 0.85 < power / expected_mw(10, 20) < 1.15


# ---------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------

def test_missing_vcd(tmp_path):
    assert_no_figure(run(str(tmp_path / "absent.vcd"), 41))


def test_missing_netlist(tmp_path):
    assert_no_figure(run(VCD_4NS, 41, netlist=str(tmp_path / "absent.v")))


def test_zero_duration():
    assert_no_figure(run(VCD_4NS, 0))


def test_negative_skip():
    assert_no_figure(run(VCD_4NS, 20, skip_ns=-1))


def _good_text():
    with open(VCD_4NS) as handle:
        return handle.read()


GARBLED = {
    "truncated_header": lambda text: text[:text.index("$enddefinitions")],
    "undeclared_signal": lambda text: text + "#45000\n1%\n",
    "time_backwards": lambda text: text + "#20000\n1!\n",
    "bad_vector": lambda text: text + "#45000\nb10q2 !\n",
    "bad_timescale": lambda text: text.replace("$timescale 1ps $end", "$timescale 3ps $end"),
    "inputs_missing": lambda text: text.replace("$var wire 1 \" rst_n $end", "$var wire 1 \" reset $end"),
    "no_value_changes": lambda text: text[:text.index("#0")],
    "binary": lambda text: None,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_vcd(tmp_path, case):
    path = tmp_path / f"{case}.vcd"
    text = GARBLED[case](_good_text())
    if text is None:
        path.write_bytes(bytes(range(256)) * 8)
    else:
        path.write_text(text)
    assert_no_figure(run(str(path), 41))


# ---------------------------------------------------------------------
# Report parsing and the Liberty default groups
# ---------------------------------------------------------------------

REPORT = """Group                  Internal  Switching    Leakage      Total
Total                1.0e-03 2.0e-04 3.0e-07 1.2003e-03 100.0%
Annotated 43 pin activities.
"""


def test_report_read():
    total, leakage, annotated = logic_power.total_power(REPORT)
    assert total == pytest.approx(1.2003e-3)
    assert leakage == pytest.approx(3.0e-7)
    assert annotated == 43


@pytest.mark.parametrize("report", [
    "no table at all\n",
    REPORT.replace("1.2003e-03", "NaN"),
    REPORT.replace("3.0e-07", "-3.0e-07"),
    REPORT.replace("Annotated 43", "Annotated 0"),
    REPORT.replace("Annotated 43 pin activities.\n", ""),
])
def test_report_unreadable(report):
    with pytest.raises(logic_power.PowerError):
        logic_power.total_power(report)


LIBERTY = """  cell (demo) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        when : "(!D)";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        rise_power (scalar) { values ("3"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("4"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("5"); }
      }
      internal_power () {
        rise_power (scalar) { values ("6"); }
      }
    }
  }
"""


def test_liberty_default_group_gets_the_complement():
    fixed, count = logic_power.liberty_defaults_fixed(LIBERTY)
    assert count == 1
    clk = fixed[fixed.index("pin (CLK)"):fixed.index("pin (D)")]
    assert clk.count("when :") == 3
    assert 'when : "!(((D * Q)) + ((!D)))";' in clk
    # an input with only a default group, and an output, are left alone
    assert fixed[fixed.index("pin (D)"):] == LIBERTY[LIBERTY.index("pin (D)"):]
