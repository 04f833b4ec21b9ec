# =====================================================================
# test_johnson_zones.py : known-answer tests of the Johnson zone figures
# =====================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import johnson_zones as jz  # noqa: E402

STATE_PS = 30.0
EDGE_PS = 4.0
VDD = 1.2


def ramp(time, edges, start_level):
    """A full-swing wave that starts at start_level and toggles at each edge time, 4 ps ramps."""
    wave = np.full_like(time, VDD * start_level)
    level = start_level
    for t in sorted(edges):
        level = 1 - level
        shape = np.clip((time - t) / (EDGE_PS * 1e-12) + 0.5, 0.0, 1.0)
        wave = np.where(time >= t - EDGE_PS * 0.5e-12, VDD * ((1 - level) + (2 * level - 1) * shape), wave)
    return wave


def ideal_run(jp_rise, jp_fall, jl_rise, jl_fall, periods=14, state_ps=STATE_PS):
    """Ring waves of equal states from t = 1 ns, and Johnson copies whose rising bits change
    at F = *_rise and falling bits at F = *_fall (F counted from each period's state 0)."""
    st = state_ps * 1e-12
    start = 1e-9
    time = np.arange(0.0, start + periods * 18 * st, 1e-12)
    b_p, b_n = [], []
    for stage in range(9):
        edges = []
        for n in range(periods):
            edges += [start + (n * 18 + stage + 1) * st, start + (n * 18 + 10 + stage) * st]
        b_p.append(ramp(time, edges, 0))
        b_n.append(VDD - b_p[-1])

    def johnson(rise, fall):
        edges = [[] for _ in range(4)]
        for n in range(periods - 1):
            bit, rising = n % 4, (n % 8) < 4
            edges[bit].append(start + (n * 18 + (rise if rising else fall)) * st)
        return [ramp(time, e, 0) for e in edges]

    waves = {"time": time, "v(en)": np.where(time > 0.5e-9, VDD, 0.0)}
    for k in range(9):
        waves[f"v(b_p{k})"], waves[f"v(b_n{k})"] = b_p[k], b_n[k]
    for name, bits in (("jp", johnson(jp_rise, jp_fall)), ("jl", johnson(jl_rise, jl_fall))):
        for k in range(4):
            waves[f"v({name}{k})"] = bits[k]
    return waves


def figures(waves):
    time = waves["time"]
    return jz.zone_figures(time, [waves[f"v(b_p{k})"] for k in range(9)],
                           [waves[f"v(jp{k})"] for k in range(4)], [waves[f"v(jl{k})"] for k in range(4)],
                           settle=1.5e-9, b_n=[waves[f"v(b_n{k})"] for k in range(9)])


def test_known_zones_gaps_and_margin():
    result = figures(ideal_run(14.0, 15.0, 5.25, 5.75))
    assert result["jp_zone_lo"] == pytest.approx(14.0, abs=0.02)
    assert result["jp_zone_hi"] == pytest.approx(15.0, abs=0.02)
    assert result["jl_zone_lo"] == pytest.approx(5.25, abs=0.02)
    assert result["jl_zone_width"] == pytest.approx(0.5, abs=0.02)
    assert result["gap_pl"] == pytest.approx(8.25, abs=0.03)
    assert result["gap_lp"] == pytest.approx(8.25, abs=0.03)
    assert result["coarse_margin"] == pytest.approx(4.125, abs=0.02)
    assert result["state_ps"] == pytest.approx(STATE_PS, abs=0.05)


def test_single_ended_reading_agrees_on_full_swing_rails():
    waves = ideal_run(14.0, 15.0, 5.25, 5.75)
    time = waves["time"]
    result = jz.zone_figures(time, [waves[f"v(b_p{k})"] for k in range(9)],
                             [waves[f"v(jp{k})"] for k in range(4)], [waves[f"v(jl{k})"] for k in range(4)],
                             settle=1.5e-9)
    assert result["jp_zone_lo"] == pytest.approx(14.0, abs=0.02)
    assert result["jl_zone_hi"] == pytest.approx(5.75, abs=0.02)


def test_falling_bits_count_as_well_as_rising():
    # only the falling bits move: the zone must follow them, in either direction
    late = figures(ideal_run(14.0, 16.0, 5.0, 5.0))
    early = figures(ideal_run(14.0, 12.5, 5.0, 5.0))
    assert late["jp_zone_lo"] == pytest.approx(14.0, abs=0.02)
    assert late["jp_zone_hi"] == pytest.approx(16.0, abs=0.02)
    assert early["jp_zone_lo"] == pytest.approx(12.5, abs=0.02)
    assert early["jp_zone_hi"] == pytest.approx(14.0, abs=0.02)


def test_smaller_gap_sets_the_margin_in_both_orders():
    near_jp = figures(ideal_run(14.0, 15.0, 4.0, 4.5))   # gaps 7 and 9.5
    near_jl = figures(ideal_run(14.0, 15.0, 7.0, 7.5))   # gaps 10 and 6.5
    assert near_jp["gap_pl"] == pytest.approx(7.0, abs=0.03)
    assert near_jp["gap_lp"] == pytest.approx(9.5, abs=0.03)
    assert near_jp["coarse_margin"] == pytest.approx(3.5, abs=0.02)
    assert near_jl["gap_pl"] == pytest.approx(10.0, abs=0.03)
    assert near_jl["gap_lp"] == pytest.approx(6.5, abs=0.03)
    assert near_jl["coarse_margin"] == pytest.approx(3.25, abs=0.02)


def test_zone_across_the_wrap():
    result = figures(ideal_run(17.5, 18.5, 8.0, 8.5))
    assert result["jp_zone_lo"] == pytest.approx(17.5, abs=0.02)
    assert result["jp_zone_width"] == pytest.approx(1.0, abs=0.02)
    assert result["gap_pl"] == pytest.approx(7.5, abs=0.03)


def test_overlapping_zones_give_a_negative_margin():
    result = figures(ideal_run(14.0, 15.0, 14.5, 15.5))
    assert result["coarse_margin"] < 0


def test_union_over_runs():
    runs = [{"jp_zone_lo": 13.0, "jp_zone_width": 1.0, "jl_zone_lo": 4.0, "jl_zone_width": 1.0},
            {"jp_zone_lo": 14.5, "jp_zone_width": 1.0, "jl_zone_lo": 3.5, "jl_zone_width": 1.0}]
    result = jz.union_figures(runs)
    assert result["jp_union_lo"] == pytest.approx(13.0)
    assert result["jp_union_hi"] == pytest.approx(15.5)
    assert result["jl_union_lo"] == pytest.approx(3.5)
    assert result["jl_union_hi"] == pytest.approx(5.0)
    assert result["union_gap_pl"] == pytest.approx(6.0)
    assert result["union_gap_lp"] == pytest.approx(8.0)
    assert result["union_coarse_margin"] == pytest.approx(3.0)


def test_setup_margin_is_from_last_change_to_clock_edge():
    time = np.arange(0.0, 4e-9, 1e-12)
    jp = [ramp(time, [1.0e-9, 3.0e-9], 0)] + [np.zeros_like(time)] * 3
    clock = ramp(time, [1.08e-9, 2.0e-9, 3.05e-9, 3.5e-9], 0)  # rising at 1.08 and 3.05 ns
    result = jz.setup_margin(time, jp, clock, 25e-12, settle=0.5e-9)
    assert result["copy_setup_ps"] == pytest.approx(50.0, abs=0.5)
    assert result["copy_setup_states"] == pytest.approx(2.0, abs=0.02)


def sweep_run(count_stops, copy_late_from):
    """A counter on a 200 ps clock that stops stepping after edge count_stops, and a copy
    that follows it half a period later until edge copy_late_from, then a cycle late."""
    period = 200e-12
    time = np.arange(0.0, 40 * period, 1e-12)
    edges = [(k + 0.5) * period for k in range(39)]
    clock = ramp(time, sorted(edges + [e + period / 2 for e in edges]), 0)
    codes = [[0, 0, 0, 0], [1, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 0], [1, 1, 1, 1], [0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1]]
    state = [codes[min(k, count_stops) % 8] for k in range(40)]
    copy = [state[k] if k < copy_late_from else state[k - 1] for k in range(40)]
    count_bits, copy_bits = [], []
    for b in range(4):
        count_bits.append(ramp(time, [edges[k] + 60e-12 for k in range(39) if state[k + 1][b] != state[k][b]], 0))
        copy_bits.append(ramp(time, [edges[k] + 160e-12 for k in range(39) if copy[k + 1][b] != copy[k][b]], 0))
    return time, clock, count_bits, copy_bits, period


def test_toggle_limit_finds_the_first_wrong_step():
    time, clock, count, copy, period = sweep_run(count_stops=19, copy_late_from=100)
    limit = jz.toggle_limit(time, clock, count, copy, start=0.1e-9)
    assert limit["counter"] == pytest.approx(1 / period, rel=0.01)
    assert not limit["counter_swept"]
    assert limit["copy_swept"]


def test_toggle_limit_sees_a_late_copy():
    time, clock, count, copy, period = sweep_run(count_stops=100, copy_late_from=12)
    limit = jz.toggle_limit(time, clock, count, copy, start=0.1e-9)
    assert limit["counter_swept"]
    assert not limit["copy_swept"]
    # swapping count and copy must not pass
    swapped = jz.toggle_limit(time, clock, copy, count, start=0.1e-9)
    assert not (swapped["counter_swept"] and swapped["copy_swept"])


def test_missing_column_fails(tmp_path):
    waves = ideal_run(14.0, 15.0, 5.25, 5.75, periods=6)
    del waves["v(jl2)"]
    names = list(waves)
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([waves[n] for n in names]), header=" ".join(names), comments="")
    assert jz.main([str(path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(en)\n0 0\n1e-9 x\n")
    assert jz.main([str(path)]) == 1
    assert jz.main([str(tmp_path / "absent.txt")]) == 1


def test_no_johnson_changes_fails():
    waves = ideal_run(14.0, 15.0, 5.25, 5.75)
    for k in range(4):
        waves[f"v(jl{k})"] = np.zeros_like(waves["time"])
    with pytest.raises(jz.WaveError):
        figures(waves)
