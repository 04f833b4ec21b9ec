# =====================================================================
# test_model.py : known-answer tests of the ring model
# =====================================================================

import os

import numpy as np
import pytest

from model import STATES, ModelError
from model import characterise, precision, recurrence, ring, spice
from model.__main__ import main

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")

T_DMAX, ETA, DELTA = 33e-12, 0.3, 50e-12


# ---------------------------------------------------------------------
# recurrence
# ---------------------------------------------------------------------
@pytest.mark.parametrize("eta", [0.0, 0.1, 0.3, 0.45])
def test_uniform_ring_lsb(eta):
    state = recurrence.solve(recurrence.Stages.uniform(T_DMAX, eta, DELTA))
    assert state.lsb == pytest.approx((T_DMAX + eta * DELTA) / (1 + 3 * eta), rel=1e-9)
    assert np.max(np.abs(state.dnl)) < 1e-9
    assert state.advances(recurrence.Stages.uniform(T_DMAX, eta, DELTA)) == pytest.approx(
        np.full(STATES, 3 * state.lsb - DELTA), rel=1e-9)


def test_solve_agrees_with_running_the_recurrence():
    delta = np.full(9, DELTA)
    delta[2] += 4e-12
    t_dmax = np.full(9, T_DMAX)
    t_dmax[6] -= 2e-12
    stages = recurrence.Stages(t_dmax, np.full(9, ETA), delta)
    solved, run = recurrence.solve(stages), recurrence.iterate(stages)
    assert run.period == pytest.approx(solved.period, rel=1e-9)
    assert run.widths == pytest.approx(solved.widths, rel=1e-7)


def slow_buffer(stage, extra, eta):
    delta = np.full(9, DELTA)
    delta[stage] += extra
    return recurrence.solve(recurrence.Stages(np.full(9, T_DMAX), np.full(9, eta), delta))


@pytest.mark.parametrize("stage", [0, 3, 6])
def test_one_slow_buffer_moves_the_states_as_the_reference_paper_says(stage):
    """Section 2.1, Eq. 2.8 to 2.11, for nine stages and a feed-forward four back: a buffer
    late by d widens the state that it closes by about d, slows the cell it feeds (four on)
    by eta d, and every other state shrinks by about eta d / 9 in DNL. The state after the
    slow buffer gives the d back (Eq. 2.11 counts only the wider side). The cells after the
    slowed one take part of its delay back through their own advances, so the period grows by
    2 eta d / (1 + 3 eta), where Eq. 2.9, to first order, has 2 eta d."""
    eta, extra = 0.1, 3e-12
    base = recurrence.solve(recurrence.Stages.uniform(T_DMAX, eta, DELTA))
    slow = slow_buffer(stage, extra, eta)
    second = 2 * eta ** 2 * extra
    assert slow.period - base.period == pytest.approx(2 * eta * extra / (1 + 3 * eta), rel=1e-6)
    assert slow.period - base.period == pytest.approx(2 * eta * extra, abs=3 * eta * 2 * eta * extra)

    # both edge directions of the buffer close a state: stage and stage + 9
    width = slow.widths - base.widths
    moved = set()
    for own in (stage, stage + 9):
        after, fed = (own + 1) % STATES, (own + 4) % STATES
        moved |= {own, after, fed}
        assert width[own] == pytest.approx(extra, abs=second)
        assert width[after] == pytest.approx(-extra, abs=second)
        assert width[fed] == pytest.approx(eta * extra, abs=second)
        assert slow.dnl[own] * slow.lsb == pytest.approx(extra * (1 - eta / 9), abs=second)
        assert slow.dnl[fed] * slow.lsb == pytest.approx(8 / 9 * eta * extra, abs=second)
    others = [state for state in range(STATES) if state not in moved]
    assert slow.dnl[others] * slow.lsb == pytest.approx(np.full(len(others), -eta * extra / 9), abs=second)


def test_fast_buffer_moves_the_other_way():
    eta = 0.1
    base = recurrence.solve(recurrence.Stages.uniform(T_DMAX, eta, DELTA))
    fast = slow_buffer(4, -3e-12, eta)
    assert fast.period < base.period
    assert fast.widths[4] < base.widths[4] and fast.widths[5] > base.widths[5]
    assert fast.widths[8] < base.widths[8]


def test_jitter_gain_is_what_a_kick_leaves_in_the_phase():
    eta = 0.3
    shift = np.zeros(400)
    shift[10] = 1.0
    for edge in range(11, len(shift)):
        shift[edge] = (1 - eta) * shift[edge - 1] + eta * shift[edge - 4]
    gain = recurrence.jitter_gain(recurrence.Stages.uniform(T_DMAX, eta, DELTA))
    assert shift[-1] == pytest.approx(gain, rel=1e-6)
    assert gain == pytest.approx(1 / 1.9)


@pytest.mark.parametrize("bad", [
    dict(t_dmax=np.full(8, T_DMAX)),
    dict(eta=np.full(9, np.nan)),
    dict(eta=np.full(9, 1.2)),
    dict(delta=np.full(9, -1e-12)),
])
def test_garbled_stage_values_fail(bad):
    values = dict(t_dmax=np.full(9, T_DMAX), eta=np.full(9, ETA), delta=np.full(9, DELTA))
    values.update(bad)
    with pytest.raises(ModelError):
        recurrence.solve(recurrence.Stages(**values))


def test_lagging_feed_forward_fails():
    # Delta longer than three cells: the buffer arrives after the primary input
    with pytest.raises(ModelError):
        recurrence.solve(recurrence.Stages.uniform(T_DMAX, ETA, 200e-12))


# ---------------------------------------------------------------------
# characterisation fit
# ---------------------------------------------------------------------
def synthetic(curvature=0.0, points=9, first=0.0):
    advance = np.linspace(first, first + 40e-12, points)
    t_d = T_DMAX - ETA * advance + curvature * (advance - 20e-12) ** 2
    found = characterise.Characterisation()
    found.advance = np.stack([advance, advance], axis=1)
    found.t_d = np.stack([t_d, t_d + 1e-12], axis=1)
    found.delta = np.full((points, 2), DELTA)
    return found


def test_fit_returns_the_line_it_was_given():
    t_dmax, eta, delta, advance, zero = synthetic().fit()
    assert eta == pytest.approx([ETA, ETA], rel=1e-6)
    assert t_dmax == pytest.approx([T_DMAX, T_DMAX + 1e-12], rel=1e-6)
    assert delta == pytest.approx([DELTA, DELTA], rel=1e-6)
    # advance* = 3 t_d(advance*) - Delta, so advance* = (3 t_dmax - Delta) / (1 + 3 eta)
    assert advance[0] == pytest.approx((3 * T_DMAX - DELTA) / (1 + 3 * ETA), rel=1e-6)
    assert zero[0] == pytest.approx(T_DMAX, rel=1e-6)


def test_fit_takes_the_tangent_at_the_ring_lead():
    curvature = 2e9  # per second
    t_dmax, eta, _, advance, zero = synthetic(curvature).fit()
    slope = -ETA + 2 * curvature * (advance[0] - 20e-12)
    assert eta[0] == pytest.approx(-slope, rel=1e-5)
    assert zero[0] > t_dmax[0]


@pytest.mark.parametrize("damage", ["nan", "short", "one_direction", "flat", "negative"])
def test_missing_or_garbled_characterisation_fails(damage):
    found = synthetic()
    if damage == "nan":
        found.t_d[3, 1] = np.nan
    elif damage == "short":
        found.advance, found.t_d, found.delta = found.advance[:2], found.t_d[:2], found.delta[:2]
    elif damage == "one_direction":
        found.t_d = found.t_d[:, :1]
    elif damage == "flat":
        found.advance[:] = 10e-12
    elif damage == "negative":
        found.delta[0, 0] = -5e-12
    with pytest.raises(ModelError):
        found.fit()


def test_characterisation_outside_the_ring_lead_fails():
    found = synthetic()
    found.advance = found.advance + 100e-12  # every point far past the ring's advance
    with pytest.raises(ModelError):
        found.fit()


def test_fixture_waves_missing_a_node_fail():
    time = np.linspace(0, 2e-9, 50)
    waves = {"time": time, "v(sp)": time, "v(sn)": -time}
    with pytest.raises(ModelError):
        characterise.measure(waves, [1e-9])


def test_fixture_waves_with_a_missed_edge_fail():
    time = np.linspace(0, 3e-9, 3001)
    step = np.where(time > 1.1e-9, 1.2, 0.0)
    waves = {"time": time}
    for node in ("s", "tb", "o"):
        waves[f"v({node}p)"], waves[f"v({node}n)"] = step, 1.2 - step
    waves["v(bp)"], waves["v(bn)"] = np.zeros_like(time), np.full_like(time, 1.2)  # the buffer never moves
    with pytest.raises(ModelError):
        characterise.measure(waves, [1e-9, 2e-9])


# ---------------------------------------------------------------------
# wire loads of an extracted ring core
# ---------------------------------------------------------------------
def test_ring_wires_from_a_flat_netlist():
    with open(os.path.join(CASES, "ring_core_flat.spice")) as handle:
        wires = characterise.ring_wires(handle.read())
    assert wires["p3"] == pytest.approx(3e-15)
    assert wires["b_n5"] == pytest.approx(3e-15)
    assert wires["b_p2"] == pytest.approx(5e-15)
    assert wires["p8"] == pytest.approx(8.1e-15)
    stage0 = characterise.surroundings(0, wires)
    # stage 0 takes stage 8 crossed: its primary p rail is ring net n8 (3 fF), its n rail p8
    assert dict(stage0.wires)["sp"] == pytest.approx(3e-15)
    assert dict(stage0.wires)["sn"] == pytest.approx(8.1e-15)
    assert stage0.taps == ("tap", "tapload", "tapload")
    assert characterise.surroundings(4, wires).taps == ("tapload", "tapload", "tap")


def test_schematic_ring_has_no_extra_wires():
    assert characterise.ring_wires(".subckt dcell a b\n.ends\n") == {}


def test_ring_core_missing_a_net_fails():
    with open(os.path.join(CASES, "ring_core_flat.spice")) as handle:
        text = handle.read().replace("C18 p2 vss 4.5f\n", "")
    with pytest.raises(ModelError):
        characterise.ring_wires(text)


def test_unparsed_capacitance_fails():
    with pytest.raises(ModelError):
        spice.net_capacitance("C1 a b 3zz\n")


# ---------------------------------------------------------------------
# timestamp error and single-shot precision
# ---------------------------------------------------------------------
LSB = 25e-12
PERIOD = STATES * LSB


def boundaries_of(widths):
    return np.cumsum(widths)


def test_uniform_ring_timestamp_error_is_one_lsb():
    phases, errors = precision.timestamp_errors(boundaries_of(np.full(STATES, LSB)), PERIOD)
    assert errors.max() == pytest.approx(1.0, abs=1e-3)
    assert errors.min() >= 0.5 - 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_timestamp_error_grows_by_the_inl_span_in_either_order(order):
    widths = np.full(STATES, LSB)
    widths[4], widths[12] = 1.3 * LSB, 0.7 * LSB  # INL rises by 0.3 then falls back
    widths = widths[::order]
    phases, errors = precision.timestamp_errors(boundaries_of(widths), PERIOD)
    assert errors.max() == pytest.approx(1.3, abs=2e-3)
    table = precision.worst_by_state(boundaries_of(widths), PERIOD, phases, errors)
    assert np.nanmax(table) == pytest.approx(errors.max())
    assert not np.any(np.isnan(table))


def test_single_shot_precision_without_jitter_is_quantisation():
    boundaries = boundaries_of(np.full(STATES, LSB))
    worst, each = precision.single_shot_precision(boundaries, PERIOD, 4000 * LSB, 0.0, offsets=4)
    # interval ends a fraction f of an LSB past a whole count: sqrt(f (1 - f))
    assert each == pytest.approx([0.0, np.sqrt(0.25 * 0.75), 0.5, np.sqrt(0.25 * 0.75)], abs=0.01)
    assert worst == pytest.approx(0.5, abs=0.01)


def test_single_shot_precision_with_large_jitter():
    boundaries = boundaries_of(np.full(STATES, LSB))
    worst, _ = precision.single_shot_precision(boundaries, PERIOD, 4000 * LSB, 3 * LSB)
    assert worst == pytest.approx(np.sqrt(9 + 1 / 6), rel=0.03)


def test_accumulated_jitter():
    assert precision.accumulated_jitter(50e-15, LSB, 100e-9, 0.5) == pytest.approx(50e-15 * 0.5 * 2000 ** 0.5)
    with pytest.raises(ModelError):
        precision.accumulated_jitter(50e-15, 0.0, 100e-9, 0.5)


def test_wrong_count_of_boundaries_fails():
    with pytest.raises(ModelError):
        precision.timestamp_errors(np.arange(17) * LSB, PERIOD)


# ---------------------------------------------------------------------
# state widths of ring-bench waves (mismatch samples)
# ---------------------------------------------------------------------
def write_waves(path, waves):
    names = ["time", "v(en)"] + [f"v(b_{rail}{i})" for i in range(9) for rail in ("p", "n")]
    np.savetxt(path, np.stack([waves[name] for name in names], axis=1), header=" ".join(names), comments="")


def test_widths_from_ring_waves(tmp_path):
    from test_ring_post import ideal_ring
    widths = np.full(STATES, 30.0)
    widths[7] = 40.0
    widths[16] = 20.0
    path = tmp_path / "ring_wave.txt"
    write_waves(path, ideal_ring(widths, cycles=10))
    period, found = ring.widths_from_waves(str(path), settle_ns=1.0)
    assert period == pytest.approx(540e-12, rel=1e-3)
    # the helper's width k is the state after edge k, state k+1
    assert found == pytest.approx(np.roll(widths, 1) * 1e-12, abs=0.1e-12)
    assert main(["timestamp", str(path), "--settle-ns", "1.0"]) == 0


def test_garbled_ring_waves_fail():
    garbled = os.path.join(os.path.dirname(__file__), "cases", "garbled_wave.txt")
    with pytest.raises(ModelError):
        ring.widths_from_waves(garbled)
    assert main(["timestamp", garbled]) == 1


def test_bench_without_signoff_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert main([]) == 1


def test_first_pass_estimate_from_leads_anywhere():
    found = synthetic(first=-20e-12)
    found.t_d[:, 1] = found.t_d[:, 0]
    t_d, delta, advance = found.estimate(eta=0.1)
    assert t_d == pytest.approx((T_DMAX + ETA * DELTA) / (1 + 3 * ETA), rel=1e-6)
    assert delta == pytest.approx(DELTA)
    assert advance == pytest.approx(3 * t_d - DELTA, rel=1e-9)


def test_first_pass_estimate_with_few_positive_leads_takes_eta():
    found = synthetic(first=-38e-12, points=5)  # advances -38, -28, -18, -8, 2 ps
    found.t_d[:, 1] = found.t_d[:, 0]
    t_d, _, _ = found.estimate(eta=0.2)
    t_dmax = T_DMAX - ETA * 2e-12
    assert t_d == pytest.approx((t_dmax + 0.2 * DELTA) / 1.6, rel=1e-6)


def test_first_pass_with_a_lagging_feed_forward_fails():
    found = synthetic()
    found.delta[:] = 300e-12
    with pytest.raises(ModelError):
        found.estimate()
