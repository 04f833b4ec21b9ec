# =====================================================================
# test_ring_post.py : known-answer tests of the ring measurement
# =====================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_ring(widths_ps, cycles, t_enable_ns=1.0, start_ns=1.5, step_ps=1.0, garbage_ns=0.0):
    """Waves of a ring whose 18 states last widths_ps, running from start_ns; before that
    (for garbage_ns) the stages toggle out of order."""
    widths = np.asarray(widths_ps, dtype=float) * 1e-12
    time = np.arange(0.0, (start_ns * 1e-9) + cycles * widths.sum() + 1e-10, step_ps * 1e-12)
    edges = []
    t = start_ns * 1e-9
    for _ in range(cycles):
        for state in range(18):
            stage = state % 9
            level = 1 if state < 9 else 0
            edges.append((t, stage, level))
            t += widths[state]
    if garbage_ns:
        rng = np.random.default_rng(1)
        t = (start_ns - garbage_ns) * 1e-9
        while t < start_ns * 1e-9 - 20e-12:
            edges.append((t, int(rng.integers(9)), int(rng.integers(2))))
            t += 17e-12
        for stage in range(9):
            edges.append((t + stage * 1e-12, stage, 0))
    edges.sort()
    waves = {"time": time, "v(en)": np.where(time > t_enable_ns * 1e-9, 1.2, 0.0)}
    for stage in range(9):
        level = np.zeros_like(time)
        for t_edge, s, value in edges:
            if s == stage:
                level[time >= t_edge] = value
        waves[f"v(b_p{stage})"] = 0.1 + 1.0 * level
        waves[f"v(b_n{stage})"] = 1.1 - 1.0 * level
    return waves


def test_uniform_ring_gives_its_lsb_and_no_dnl():
    waves = ideal_ring([30.0] * 18, cycles=12)
    result = ring_post.figures(waves, settle_ns=1.0, held_ns=0.0)
    assert result["lsb_ps"] == pytest.approx(30.0, abs=0.05)
    assert result["dnl_max_lsb"] < 0.01


def test_one_wide_state_gives_its_dnl():
    widths = [30.0] * 18
    widths[5] = 45.0
    waves = ideal_ring(widths, cycles=12)
    result = ring_post.figures(waves, settle_ns=1.0, held_ns=0.0)
    lsb = sum(widths) / 18
    assert result["lsb_ps"] == pytest.approx(lsb, abs=0.05)
    assert result["dnl_max_lsb"] == pytest.approx(45.0 / lsb - 1.0, abs=0.01)


def test_narrow_state_picked_over_wide_in_both_orders():
    for narrow, wide in ((3, 12), (12, 3)):
        widths = [30.0] * 18
        widths[narrow] = 10.0
        widths[wide] = 40.0
        result = ring_post.figures(ideal_ring(widths, cycles=12), settle_ns=1.0, held_ns=0.0)
        lsb = sum(widths) / 18
        assert result["dnl_max_lsb"] == pytest.approx(1.0 - 10.0 / lsb, abs=0.01)


def test_startup_counts_from_enable_to_a_whole_ordered_period():
    waves = ideal_ring([30.0] * 18, cycles=12, t_enable_ns=1.0, start_ns=2.0, garbage_ns=0.8)
    result = ring_post.figures(waves, settle_ns=2.0, held_ns=0.0)
    # first ordered edge at 2.0 ns, one whole period of 540 ps later
    assert result["startup_ns"] == pytest.approx(1.0 + 0.54, abs=0.03)


def test_swapped_rails_are_not_the_fundamental_mode():
    waves = ideal_ring([30.0] * 18, cycles=12)
    waves["v(b_p3)"], waves["v(b_n3)"] = waves["v(b_n3)"], waves["v(b_p3)"]
    with pytest.raises(ring_post.WaveError):
        ring_post.figures(waves, settle_ns=1.0, held_ns=0.0)


def test_held_bank_shift_has_its_sign():
    slow = ideal_ring([30.0] * 18, cycles=24)
    fast = ideal_ring([29.7] * 18, cycles=24)
    period_slow, period_fast = 18 * 30.0e-12, 18 * 29.7e-12
    cut = 1.5e-9 + 12 * period_slow
    waves = {name: np.copy(values) for name, values in slow.items()}
    later = fast["time"] + cut - 1.5e-9
    for name in waves:
        if name.startswith("v(b_"):
            waves[name] = np.where(slow["time"] < cut, slow[name],
                                   np.interp(slow["time"], later, fast[name]))
    result = ring_post.figures(waves, settle_ns=0.5, held_ns=(cut - 1.0e-9) * 1e9 - 0.2)
    assert result["held_shift_ppm"] == pytest.approx((period_fast - period_slow) / period_slow * 1e6, rel=0.05)


def test_missing_file_fails():
    assert ring_post.main([os.path.join(CASES, "no_such_wave.txt")] + WINDOW_ARGS) == 1


def test_garbled_file_fails():
    assert ring_post.main([os.path.join(CASES, "garbled_wave.txt")] + WINDOW_ARGS) == 1


def test_inner_nodes_get_their_short_names(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(xdut.xcore.b_p0)\n0 1\n1e-12 1\n2e-12 1\n")
    assert "v(b_p0)" in ring_post.read_waves(str(path))


WINDOW_ARGS = ["--windows", os.path.join(CASES, "windows_9_0.txt"), "--aperture-states", "0.5"]


def test_zone_inside_window_gives_its_clearance():
    # window 0 .. 9, arc 3.2 .. 4.0: 3.2 from the start, 5.0 from the end
    assert ring_post.window_margin(0, 9, 3.2, 4.0) == pytest.approx(3.2)
    assert ring_post.window_margin(0, 9, 6.5, 7.0) == pytest.approx(2.0)


def test_zone_across_the_wrap():
    # window 14 .. 5 wraps through 18; arc 16.5 .. 19.0 (1.0 after the wrap)
    assert ring_post.window_margin(14, 5, 16.5, 19.0) == pytest.approx(2.5)


def test_zone_outside_window_is_negative():
    assert ring_post.window_margin(0, 9, 8.5, 9.5) == pytest.approx(-0.5)
    assert ring_post.window_margin(0, 9, 17.0, 18.5) < 0


def test_coarse_margin_takes_the_tighter_zone_in_both_orders():
    # jp read in 0 .. 8, jl in 9 .. 17
    tight_jp = {"jp_zone_lo": 9.6, "jp_zone_hi": 10.0, "jl_zone_lo": 3.0, "jl_zone_hi": 4.0}
    tight_jl = {"jp_zone_lo": 13.0, "jp_zone_hi": 13.5, "jl_zone_lo": 0.7, "jl_zone_hi": 1.0}
    assert ring_post.coarse_margin(tight_jp, 0, 9, 0.0) == pytest.approx(0.6)
    assert ring_post.coarse_margin(tight_jl, 0, 9, 0.0) == pytest.approx(0.7)
    assert ring_post.coarse_margin(tight_jl, 0, 9, 0.5) == pytest.approx(0.2)


def test_windows_file_is_read_and_a_bad_one_fails(tmp_path):
    assert ring_post.read_windows(os.path.join(CASES, "windows_9_0.txt")) == (9, 0)
    bad = tmp_path / "windows.txt"
    bad.write_text("first_jp = nine\n")
    with pytest.raises(ring_post.WaveError):
        ring_post.read_windows(str(bad))
    bad.write_text("first_jl = 3\n")
    with pytest.raises(ring_post.WaveError):
        ring_post.read_windows(str(bad))
    with pytest.raises(ring_post.WaveError):
        ring_post.read_windows(str(tmp_path / "none.txt"))
