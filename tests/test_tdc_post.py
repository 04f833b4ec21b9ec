# =====================================================================
# test_tdc_post.py : known-answer tests of the timestamp measurement
# =====================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdc_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
PERIOD = 4e-9
LATENCY = 3
CAL = 1280                      # LSB = 8 * 4 ns / 1280 = 25 ps
LSB = 8 * PERIOD / CAL


def ramp(time, t_rise, t_fall, edge=50e-12):
    """Pulse with straight 50 ps edges whose half-supply crossings are exactly t_rise and t_fall."""
    up = np.clip((time - t_rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((time - t_fall) / edge + 0.5, 0.0, 1.0)
    return VDD * (up - down)


def pins(hit_times, errors_lsb, misses=0, step=5e-12, stop=120e-9):
    """Pin waves of a converter that stamps each hit with the given error."""
    time = np.arange(0.0, stop, step)
    waves = {"time": time}
    refs = 2e-9 + PERIOD * np.arange(int(stop / PERIOD))
    waves["v(refclk)"] = sum(ramp(time, t, t + PERIOD / 2) for t in refs)
    waves["v(hit)"] = sum(ramp(time, t, t + 1e-9) for t in hit_times)
    valid = np.zeros_like(time)
    offset = np.zeros((14, len(time)))
    cal = np.zeros((16, len(time)))
    for t, error in zip(hit_times, errors_lsb):
        k = np.nonzero(refs >= t)[0][0]
        value = int(round((refs[k] - t - error * LSB) / PERIOD * 4096))
        start = refs[k + LATENCY] + 0.1e-9
        window = (time >= start) & (time < start + PERIOD)
        valid[window] = VDD
        for bit in range(14):
            offset[bit][window] = VDD * ((value >> bit) & 1)
        for bit in range(16):
            cal[bit][window] = VDD * ((CAL >> bit) & 1)
    waves["v(ts_valid)"] = valid
    for bit in range(14):
        waves[f"v(ts_offset{bit})"] = offset[bit]
    for bit in range(16):
        waves[f"v(cal{bit})"] = cal[bit]
    for bit in range(8):
        waves[f"v(miss{bit})"] = np.full_like(time, VDD * ((misses >> bit) & 1))
    waves["v(en)"] = np.full_like(time, VDD)
    return waves


def test_known_errors_are_read_back():
    waves = pins([10.3e-9, 31.0e-9, 55.77e-9], [0.5, -1.2, 0.0])
    results = tdc_post.stamps(waves, LATENCY, PERIOD, 8, VDD, 3)
    errors = [r["error_lsb"] for r in results]
    assert errors == pytest.approx([0.5, -1.2, 0.0], abs=0.03)
    assert all(r["lsb_ps"] == pytest.approx(25.0) for r in results)


def test_worst_magnitude_in_both_orders():
    for errors in ([0.3, -1.4], [-1.4, 0.3]):
        results = tdc_post.stamps(pins([10.3e-9, 40.1e-9], errors), LATENCY, PERIOD, 8, VDD, 2)
        assert tdc_post.figure(results) == pytest.approx(1.4, abs=0.03)


def test_wrong_latency_moves_the_error_by_periods():
    waves = pins([10.3e-9], [0.0])
    results = tdc_post.stamps(waves, LATENCY + 1, PERIOD, 8, VDD, 1)
    assert abs(results[0]["error_lsb"]) > 100


def test_residual_adds_one_lsb():
    results = [{"error_lsb": 0.2, "residual_lsb": 0.7}, {"error_lsb": -0.9, "residual_lsb": 0.1}]
    assert tdc_post.figure(results) == pytest.approx(1.7)


def test_missing_stamp_fails():
    with pytest.raises(tdc_post.WaveError):
        tdc_post.stamps(pins([10.3e-9, 31.0e-9], [0.0, 0.0]), LATENCY, PERIOD, 8, VDD, 3)


def test_missing_file_fails():
    assert tdc_post.main([os.path.join(CASES, "no_such_wave.txt"), "--latency", "3",
                          "--hits", "1", "--misses", "0"]) == 1


def test_garbled_file_fails():
    assert tdc_post.main([os.path.join(CASES, "garbled_wave.txt"), "--latency", "3",
                          "--hits", "1", "--misses", "0"]) == 1


def test_misses_of_each_wake_are_added():
    waves = pins([10.3e-9], [0.0], misses=2)
    time = waves["time"]
    waves["v(en)"] = ramp(time, 1e-9, 60e-9) + ramp(time, 70e-9, 200e-9)
    early = time < 60e-9
    for bit in range(8):
        waves[f"v(miss{bit})"] = np.where(early, VDD * ((3 >> bit) & 1), waves[f"v(miss{bit})"])
    assert tdc_post.misses_counted(waves, VDD / 2) == 5
