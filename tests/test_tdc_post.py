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
LSB = 25e-12                    # ring period 450 ps
CAL = 1280                      # 8 * 4 ns / 25 ps
GATE_DELAY = 0.15e-9            # pin to bank closing, both banks
STEP = 2e-12


def ramp(time, t_rise, t_fall, edge=50e-12):
    """Pulse with straight 50 ps edges whose half-supply crossings are exactly t_rise and t_fall."""
    up = np.clip((time - t_rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((time - t_fall) / edge + 0.5, 0.0, 1.0)
    return VDD * (up - down)


def ring_bit(psi, stage):
    """Buffer rail b_p of a stage: high in states stage+1 to stage+9 of every cycle."""
    return np.sin(np.pi * (psi - (stage + 1)) / 9.0)


def sampled_bits(psi):
    state = int(np.floor(psi)) % 18
    return [1 if ring_bit(state + 0.5, i) > 0 else 0 for i in range(9)]


class Converter:
    """Pin and core waves of an ideal converter whose stamps carry chosen errors."""

    def __init__(self, stop=130e-9):
        self.time = np.arange(0.0, stop, STEP)
        self.refs = 2e-9 + PERIOD * np.arange(int(stop / PERIOD) - 1)
        self.t_ring = 0.3e-9

    def psi(self, t):
        return (t - self.t_ring) / LSB

    def waves(self, hits, errors, extra_hits=(), misses=None, cal=CAL, stamp_times=None, wrong_sample=None):
        time = self.time
        waves = {"time": time}
        psi = self.psi(time)
        for stage in range(9):
            difference = ring_bit(psi, stage)
            waves[f"v(b_p{stage})"] = 0.5 * VDD * (1 + difference)
            waves[f"v(b_n{stage})"] = 0.5 * VDD * (1 - difference)
        waves["v(refclk)"] = sum(ramp(time, t, t + PERIOD / 2) for t in self.refs)
        waves["v(rclk)"] = sum(ramp(time, t + 0.1e-9, t + 0.1e-9 + PERIOD / 2) for t in self.refs)
        all_hits = sorted(list(hits) + list(extra_hits))
        waves["v(hit)"] = sum(ramp(time, t, t + 1e-9) for t in all_hits)
        waves["v(intent)"] = sum(ramp(time, t, t + 1e-9) for t in hits)
        waves["v(en)"] = np.full_like(time, VDD)

        # banks: closed from pin edge + gate delay until reopened, outputs low while open
        closes_b = [(t + GATE_DELAY, t + PERIOD / 2 + 0.3e-9) for t in self.refs]
        closes_a = [(t + GATE_DELAY, t + GATE_DELAY + 6e-9) for t in all_hits]
        for bank, closes in (("b", closes_b), ("a", closes_a)):
            gate = np.full_like(time, VDD)
            bits = np.zeros((9, len(time)))
            for index, (t_close, t_open) in enumerate(closes):
                gate -= ramp(time, t_close, t_open)
                held = (time >= t_close + 0.1e-9) & (time < t_open)
                sample = sampled_bits(self.psi(t_close))
                if wrong_sample == (bank, index):
                    sample = sampled_bits(self.psi(t_close) + 4)
                for i in range(9):
                    bits[i][held] = VDD * sample[i]
            waves[f"v(g{bank})"] = gate
            for i in range(9):
                waves[f"v(q{bank}{i})"] = bits[i]

        valid = np.zeros_like(time)
        offset = np.zeros((14, len(time)))
        cal_bits = np.zeros((16, len(time)))
        stamped = stamp_times if stamp_times is not None else hits
        for t, error in zip(stamped, errors):
            k = np.nonzero(self.refs >= t)[0][0]
            value = int(round((self.refs[k] - t - error * LSB) / PERIOD * 4096))
            start = self.refs[k + LATENCY] + 0.1e-9
            window = (time >= start) & (time < start + PERIOD)
            valid[window] = VDD
            for bit in range(14):
                offset[bit][window] = VDD * ((value >> bit) & 1)
            for bit in range(16):
                cal_bits[bit][window] = VDD * ((cal >> bit) & 1)
        waves["v(ts_valid)"] = valid
        for bit in range(14):
            waves[f"v(ts_offset{bit})"] = offset[bit]
        for bit in range(16):
            waves[f"v(cal{bit})"] = cal_bits[bit]
        count = len(extra_hits) if misses is None else misses
        for bit in range(8):
            waves[f"v(miss{bit})"] = np.full_like(time, VDD * ((count >> bit) & 1))
        return waves


HITS = [40.31e-9, 63.07e-9, 88.777e-9]


def test_known_errors_are_read_back():
    waves = Converter().waves(HITS, [0.5, -1.2, 0.0])
    results = tdc_post.stamps(waves, LATENCY, PERIOD, 8, VDD)
    assert [r["error_lsb"] for r in results] == pytest.approx([0.5, -1.2, 0.0], abs=0.03)
    assert all(r["lsb_ps"] == pytest.approx(25.0) for r in results)
    assert all(r["cal_miss"] < 0.2 for r in results)


def test_worst_magnitude_in_both_orders():
    for errors in ([0.3, -1.4], [-1.4, 0.3]):
        results = tdc_post.stamps(Converter().waves(HITS[:2], errors), LATENCY, PERIOD, 8, VDD)
        assert tdc_post.figure(results) == pytest.approx(1.4, abs=0.05)


def test_quantisation_free_stamp_scores_one_lsb():
    results = tdc_post.stamps(Converter().waves(HITS[:1], [0.0]), LATENCY, PERIOD, 8, VDD)
    assert results[0]["residual_lsb"] == pytest.approx(0.0, abs=0.05)
    assert tdc_post.figure(results) == pytest.approx(1.0, abs=0.05)


def test_residual_adds_one_lsb():
    results = [{"error_lsb": 0.2, "residual_lsb": 0.7}, {"error_lsb": -0.9, "residual_lsb": 0.1}]
    assert tdc_post.figure(results) == pytest.approx(1.7)


def test_wrong_latency_moves_the_error_by_periods():
    waves = Converter().waves(HITS[:1], [0.0])
    with pytest.raises(tdc_post.WaveError):
        tdc_post.stamps(waves, LATENCY + 1, PERIOD, 8, VDD)


def test_cal_one_ring_cycle_off_fails():
    waves = Converter().waves(HITS[:1], [0.0], cal=CAL + 18)
    with pytest.raises(tdc_post.WaveError, match="CAL"):
        tdc_post.stamps(waves, LATENCY, PERIOD, 8, VDD)


def test_stamp_of_another_hit_fails():
    # the converter stamps the miss pulse at 52 ns in place of the marked hit at 63 ns
    waves = Converter().waves(HITS[:2], [0.0, 0.0], extra_hits=[52.5e-9],
                              stamp_times=[HITS[0], 52.5e-9])
    try:
        results = tdc_post.stamps(waves, LATENCY, PERIOD, 8, VDD)
    except tdc_post.WaveError:
        return
    assert tdc_post.figure(results) > 100


def test_missing_stamp_fails():
    waves = Converter().waves(HITS, [0.0, 0.0])
    with pytest.raises(tdc_post.WaveError, match="stamps where"):
        tdc_post.stamps(waves, LATENCY, PERIOD, 8, VDD)


def test_wrong_bank_sample_fails():
    converter = Converter()
    good = converter.waves(HITS[:1], [0.0])
    events = tdc_post.ring_post.state_events(good)
    checked, aperture = tdc_post.check_samples(good, events, VDD / 2)
    assert checked > 20 and aperture == 0
    bad = converter.waves(HITS[:1], [0.0], wrong_sample=("b", 7))
    with pytest.raises(tdc_post.WaveError, match="bank sample"):
        tdc_post.check_samples(bad, events, VDD / 2)


def test_common_aperture_is_taken_out():
    # every latch samples 5 states early: the offset is common, so no sample is wrong
    converter = Converter()
    waves = converter.waves(HITS[:1], [0.0])
    events = tdc_post.ring_post.state_events(waves)
    shifted = [(t - 5 * LSB, state) for t, state in events]
    checked, aperture = tdc_post.check_samples(waves, shifted, VDD / 2)
    assert -5 <= aperture <= -4


def test_misses_expected_and_counted():
    waves = Converter().waves(HITS[:2], [0.0, 0.0], extra_hits=[20.0e-9, 52.5e-9])
    assert tdc_post.misses_expected(waves, VDD / 2) == 2
    assert tdc_post.misses_counted(waves, VDD / 2) == 2


def test_misses_of_each_wake_are_added():
    waves = Converter().waves(HITS[:1], [0.0], misses=2)
    time = waves["time"]
    waves["v(en)"] = ramp(time, 1e-9, 30e-9) + ramp(time, 35e-9, 200e-9)
    early = time < 30e-9
    for bit in range(8):
        waves[f"v(miss{bit})"] = np.where(early, VDD * ((3 >> bit) & 1), waves[f"v(miss{bit})"])
    assert tdc_post.misses_counted(waves, VDD / 2) == 5


def test_bank_b_margins():
    waves = Converter().waves(HITS[:1], [0.0])
    reopen, open_time = tdc_post.bank_b_margins(waves, VDD / 2)
    # capture on rclk falling at ref + 2.1 ns, reopen at ref + 2.3 ns; open until the next ref + 0.15 ns
    assert reopen == pytest.approx(0.2e-9, abs=0.03e-9)
    assert open_time == pytest.approx(PERIOD / 2 - 0.15e-9, abs=0.03e-9)


def test_missing_file_fails():
    assert tdc_post.main([os.path.join(CASES, "no_such_wave.txt"), "--latency", "3"]) == 1


def test_garbled_file_fails():
    assert tdc_post.main([os.path.join(CASES, "garbled_wave.txt"), "--latency", "3"]) == 1
