# =====================================================================
# test_supply_post.py : tests of the supply figure combination
# =====================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import supply_post  # noqa: E402


def test_active_power_is_the_sum_of_its_parts():
    parts = supply_post.combine("active", {"analog_mw": 5.25}, {"logic_mw": 0.75, "logic_leak_ua": 0.1})
    assert parts["power_mw"] == pytest.approx(6.0)
    assert parts["analog_mw"] == 5.25 and parts["logic_mw"] == 0.75


def test_standby_current_adds_leakage_not_power():
    parts = supply_post.combine("standby", {"analog_ua": 0.4}, {"logic_mw": 0.002, "logic_leak_ua": 0.15})
    assert parts["pd_ua"] == pytest.approx(0.55)


def test_figures_are_read_from_a_log():
    found = supply_post.figures("noise\nanalog_mw = 5.5e+00\n  ianalog = -4.5e-03\nx = y\n")
    assert found == {"analog_mw": 5.5, "ianalog": -4.5e-3}


def test_missing_figure_fails():
    with pytest.raises(supply_post.SupplyError):
        supply_post.combine("active", {}, {"logic_mw": 0.75})


def test_negative_current_fails():
    with pytest.raises(supply_post.SupplyError):
        supply_post.combine("standby", {"analog_ua": -3.0}, {"logic_leak_ua": 0.1})


def test_missing_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_post.main(["active", "--from-ns", "20", "--to-ns", "270"]) == 1


def test_garbled_run_log_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("analog_mw = 1.2.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_post.main(["active", "--from-ns", "20", "--to-ns", "270"]) == 1
