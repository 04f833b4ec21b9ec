# =====================================================================
# johnson_zones.py : Johnson change zones against the ring's fine state
# =====================================================================
"""Where the prescaler's Johnson bits change, in ring states.

The fine state F follows the logic's convention on the buffer rails b_p[8:0]:
F = 0 with every b_p low, F = k (1..9) with b_p0..b_p(k-1) high, F = 9 + k
(1..8) with b_p0..b_p(k-1) low and the rest high. Each stage is read from
the sign of b_p - b_n, as a bank samples it (the command line does so), or
from b_p at half supply when no b_n is given. Between two stage crossings F
runs on linearly, so a Johnson bit that crosses half supply a third of the
way through state 14 is placed at F = 14.33.

A zone is the shortest arc of the 18-state circle that holds every crossing
of every bit of one copy (rising and falling, every cycle after settling):
lo in [0, 18), hi = lo + width (so hi may pass 18). gap_pl runs from the jp
zone's end to the jl zone's start, gap_lp from jl's end back to jp's start;
a negative gap means the zones overlap. The coarse margin is half the
smaller gap. With several wave files the union of each zone over all of
them is printed too: one fixed window in the logic must live with it.

The copy flops sample jp on the h clock: the setup margin is the time from
the last jp crossing to each rising edge of that clock, least over the run.
A second counter, clocked by a sweep of rising frequency, gives the highest
clock at which the Johnson count and its copy still step correctly.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_post import STAGES, STATES, WaveError, crossings, decode, read_waves  # noqa: E402

BITS = 4


# ---------------------------------------------------------------------
# waves
# ---------------------------------------------------------------------
def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise WaveError(f"missing column {name}")


# ---------------------------------------------------------------------
# fine state
# ---------------------------------------------------------------------
def state_track(time, b_p, level, b_n=None):
    """Times at which F enters each state, and that state, for the whole run.

    With b_n, each stage is read from the sign of b_p - b_n, as a bank samples it;
    without, from b_p against level. A code that is no state (two stages crossing
    out of order within a step) is skipped, and a state stepped over is entered
    at the same time as the next one, so F never runs backwards.
    """
    b_p = np.asarray(b_p, dtype=float)
    if b_p.shape != (STAGES, len(time)):
        raise WaveError(f"b_p must hold {STAGES} waves of {len(time)} points, not {b_p.shape}")
    if b_n is not None:
        b_n = np.asarray(b_n, dtype=float)
        if b_n.shape != b_p.shape:
            raise WaveError(f"b_n must hold {STAGES} waves of {len(time)} points, not {b_n.shape}")
        b_p, level = b_p - b_n, 0.0
    events = []
    for stage in range(STAGES):
        times, directions = crossings(time, b_p[stage], level)
        events += [(t, stage, d) for t, d in zip(times, directions)]
    events.sort()
    bits = [1 if b_p[stage][0] > level else 0 for stage in range(STAGES)]
    entry_times, states = [], []
    for t, stage, direction in events:
        bits[stage] = 1 if direction > 0 else 0
        state = decode(bits)
        if state < 0:
            continue
        if states and states[-1] >= 0 and state == (states[-1] + 2) % STATES:
            entry_times.append(t)
            states.append((state - 1) % STATES)
        entry_times.append(t)
        states.append(state)
    return np.array(entry_times), np.array(states, dtype=int)


def steady_span(entry_times, states, start):
    """First and last index of the run of states, from start on, that steps by one each time."""
    first = int(np.searchsorted(entry_times, start))
    last = len(states) - 1
    for index in range(first + 1, len(states)):
        if states[index] < 0 or states[index - 1] < 0 or states[index] != (states[index - 1] + 1) % STATES:
            first = index
    if last - first < 2 * STATES:
        raise WaveError("the ring does not step through its states in order for two periods after settling")
    return first, last


def fine_state(t, entry_times, states, first, last):
    """Continuous F at each time in t, linear within a state; nan outside the steady span."""
    t = np.atleast_1d(np.asarray(t, dtype=float))
    result = np.full(len(t), np.nan)
    index = np.searchsorted(entry_times, t, side="right") - 1
    inside = (index >= first) & (index < last)
    i = index[inside]
    span = entry_times[i + 1] - entry_times[i]
    fraction = (t[inside] - entry_times[i]) / np.where(span > 0, span, 1.0)
    result[inside] = (states[i] + fraction) % STATES
    return result


def state_time(entry_times, first, last):
    """Mean duration of one state over the steady span."""
    return (entry_times[last] - entry_times[first]) / (last - first)


# ---------------------------------------------------------------------
# zones
# ---------------------------------------------------------------------
def circular_zone(points):
    """(lo, width) of the shortest arc of the 18-state circle holding every point."""
    points = np.sort(np.asarray(points, dtype=float) % STATES)
    if len(points) == 0:
        raise WaveError("no crossings to place in a zone")
    spaced = np.append(points, points[0] + STATES)
    largest = int(np.argmax(np.diff(spaced)))
    lo = spaced[largest + 1] % STATES
    width = STATES - (spaced[largest + 1] - spaced[largest])
    return float(lo), float(width)


def zone_gaps(lo_p, width_p, lo_l, width_l):
    """Signed gaps for arcs that may overlap: each the distance from one arc's end to the
    other's start, folded into (-width, 18 - width)."""
    gap_pl = (lo_l - (lo_p + width_p)) % STATES
    if gap_pl > STATES - width_p - width_l:
        gap_pl -= STATES
    gap_lp = STATES - width_p - width_l - gap_pl
    return gap_pl, gap_lp


def zone_figures(time, b_p, jp, jl, settle=0.0, level=None, b_n=None):
    """Each zone's earliest and latest F, widths, both gaps and the coarse margin.

    time: seconds; b_p: 9 rail waves (b_p0 first); jp, jl: 4 bit waves each, at the
    Johnson latches' inputs; settle: crossings before this time are left out; level:
    the decision level, half of the highest rail voltage unless given; b_n: the 9
    complementary rails, if F is to be read from b_p - b_n as the banks read it.
    """
    time = np.asarray(time, dtype=float)
    b_p = np.asarray(b_p, dtype=float)
    if level is None:
        level = 0.5 * float(np.max(b_p))
    entry_times, states = state_track(time, b_p, level, b_n)
    first, last = steady_span(entry_times, states, settle)
    result = {}
    for name, bits in (("jp", jp), ("jl", jl)):
        bits = np.asarray(bits, dtype=float)
        if bits.shape != (BITS, len(time)):
            raise WaveError(f"{name} must hold {BITS} waves of {len(time)} points, not {bits.shape}")
        places = []
        for wave in bits:
            times, _ = crossings(time, wave, level)
            places += list(fine_state(times, entry_times, states, first, last))
        places = [f for f in places if not np.isnan(f)]
        if len(places) < 2 * BITS:
            raise WaveError(f"{name} changes fewer than {2 * BITS} times while the ring is steady")
        lo, width = circular_zone(places)
        result[f"{name}_zone_lo"] = lo
        result[f"{name}_zone_hi"] = lo + width
        result[f"{name}_zone_width"] = width
        result[f"{name}_changes"] = len(places)
    result["gap_pl"], result["gap_lp"] = zone_gaps(
        result["jp_zone_lo"], result["jp_zone_width"], result["jl_zone_lo"], result["jl_zone_width"])
    result["coarse_margin"] = 0.5 * min(result["gap_pl"], result["gap_lp"])
    result["state_ps"] = state_time(entry_times, first, last) * 1e12
    return result


def union_figures(runs):
    """The union of each zone over several runs, its gaps and the coarse margin."""
    if not runs:
        raise WaveError("no runs to unite")
    result = {}
    for name in ("jp", "jl"):
        points = []
        for run in runs:
            lo, width = run[f"{name}_zone_lo"], run[f"{name}_zone_width"]
            points += list(np.linspace(lo, lo + width, 50))
        lo, width = circular_zone(points)
        result[f"{name}_union_lo"], result[f"{name}_union_hi"], result[f"{name}_union_width"] = lo, lo + width, width
    result["union_gap_pl"], result["union_gap_lp"] = zone_gaps(
        result["jp_union_lo"], result["jp_union_width"], result["jl_union_lo"], result["jl_union_width"])
    result["union_coarse_margin"] = 0.5 * min(result["union_gap_pl"], result["union_gap_lp"])
    return result


# ---------------------------------------------------------------------
# copy setup and the counter's highest clock
# ---------------------------------------------------------------------
def setup_margin(time, jp, clock, state_s, settle=0.0, level=None):
    """Least time from the last jp crossing to a rising edge of the copy flops' clock."""
    time = np.asarray(time, dtype=float)
    if level is None:
        level = 0.5 * float(np.max(clock))
    changes = np.sort(np.concatenate([crossings(time, np.asarray(wave), level)[0] for wave in jp]))
    edges, directions = crossings(time, np.asarray(clock), level)
    edges = edges[(directions > 0) & (edges > settle)]
    margins = []
    for edge in edges:
        before = changes[changes < edge]
        if len(before) and (len(margins) or before[-1] > settle):
            margins.append(edge - before[-1])
    if len(margins) < 2:
        raise WaveError("fewer than two copy-clock edges with a jp change before them")
    least = min(margins)
    return {"copy_setup_ps": least * 1e12, "copy_setup_states": least / state_s}


def johnson_index(bits):
    """J (0..7) of a Johnson code, bit 0 first, or -1 for no Johnson code."""
    ones = int(sum(bits))
    if bits[0]:
        state, expected = ones, [1] * ones + [0] * (BITS - ones)
    else:
        state, expected = (2 * BITS - ones) % (2 * BITS), [0] * (BITS - ones) + [1] * ones
    return state if list(bits) == expected else -1


def toggle_limit(time, clock, jp, jl, start, level=None):
    """Highest clock at which the count and its copy still step correctly.

    The bits are sampled at each rising edge of the flops' clock, just before the flops
    act on it. The count fails at the first edge before which it has not stepped by one;
    the copy (clocked half a period after the count) fails at the first edge before which
    it differs from the count. Returns {"counter": Hz, "copy": Hz, "counter_swept":
    bool, "copy_swept": bool}: the clock frequency of the cycle that failed, or, where
    nothing failed, the highest clock swept with *_swept True.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if level is None:
        level = 0.5 * float(np.max(clock))
    edges, directions = crossings(time, clock, level)
    edges = edges[(directions > 0) & (edges > start)]
    if len(edges) < 4:
        raise WaveError("fewer than four clock edges in the sweep")

    def sample(waves, t):
        return [int(np.interp(t, time, np.asarray(w)) > level) for w in waves]

    failed = {"counter": None, "copy": None}
    previous = johnson_index(sample(jp, edges[0]))
    for k in range(1, len(edges)):
        count = sample(jp, edges[k])
        now = johnson_index(count)
        frequency = 1.0 / (edges[k] - edges[k - 1])
        if failed["counter"] is None and (previous < 0 or now != (previous + 1) % (2 * BITS)):
            failed["counter"] = frequency
        if failed["copy"] is None and sample(jl, edges[k]) != count:
            failed["copy"] = frequency
        previous = now
    top = 1.0 / (edges[-1] - edges[-2])
    return {"counter": failed["counter"] or top, "copy": failed["copy"] or top,
            "counter_swept": failed["counter"] is None, "copy_swept": failed["copy"] is None}


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------
def run_figures(waves, settle_ns):
    time = column(waves, "time")
    t_enable = enable_time(waves)
    settle = t_enable + settle_ns * 1e-9
    b_p = [column(waves, f"b_p{k}") for k in range(STAGES)]
    jp = [column(waves, f"jp{k}") for k in range(BITS)]
    jl = [column(waves, f"jl{k}") for k in range(BITS)]
    b_n = [column(waves, f"b_n{k}") for k in range(STAGES)]
    result = zone_figures(time, b_p, jp, jl, settle, b_n=b_n)
    state_s = result["state_ps"] * 1e-12
    result.update(setup_margin(time, jp, column(waves, "xpre.ckh"), state_s, settle))
    if "v(xfast.ckc)" in waves:
        fjp = [column(waves, f"fjp{k}") for k in range(BITS)]
        fjl = [column(waves, f"fjl{k}") for k in range(BITS)]
        limit = toggle_limit(time, column(waves, "xfast.ckc"), fjp, fjl, t_enable + 0.5e-9)
        ring_hz = 1.0 / (STATES * state_s)
        result["toggle_ratio"] = limit["counter"] / ring_hz
        result["copy_toggle_ratio"] = limit["copy"] / ring_hz
        result["toggle_swept"] = float(limit["counter_swept"])
        result["copy_toggle_swept"] = float(limit["copy_swept"])
    return result


def enable_time(waves):
    enable = column(waves, "en")
    times, directions = crossings(column(waves, "time"), enable, 0.5 * enable.max())
    rising = times[directions > 0]
    if len(rising) == 0:
        raise WaveError("enable never rises")
    return rising[0]


ORDER = ["jp_zone_lo", "jp_zone_hi", "jp_zone_width", "jl_zone_lo", "jl_zone_hi", "jl_zone_width",
         "gap_pl", "gap_lp", "coarse_margin", "state_ps", "copy_setup_ps", "copy_setup_states",
         "toggle_ratio", "copy_toggle_ratio", "toggle_swept", "copy_toggle_swept",
         "jp_union_lo", "jp_union_hi", "jp_union_width", "jl_union_lo", "jl_union_hi", "jl_union_width",
         "union_gap_pl", "union_gap_lp", "union_coarse_margin"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waves", nargs="+", help="prescaler bench wave files (wrdata)")
    parser.add_argument("--settle-ns", type=float, default=2.0, help="time after enable left out")
    args = parser.parse_args(argv)
    try:
        # signoff runs the post from the project's root, with the run's folder in SIGNOFF_DIR
        paths = [os.path.join(os.environ.get("SIGNOFF_DIR", ""), path) for path in args.waves]
        runs = [run_figures(read_waves(path), args.settle_ns) for path in paths]
        shown = dict(runs[0]) if len(runs) == 1 else union_figures(runs)
    except WaveError as error:
        print(f"johnson_zones: {error}", file=sys.stderr)
        return 1
    for key in ORDER:
        if key in shown:
            value = shown[key]
            print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
