# =====================================================================
# tdc_post.py : timestamp error of every stamp from the pins' waves
# =====================================================================
"""Reads the tdc bench's wave file and prints each stamp and its error.

A stamp says that the hit came TS_OFFSET * T_ref / 4096 before reference
edge k, the edge L cycles before TS_VALID. Stamps are matched to the hits
that the bench marks on its `intent` wave, in order, so a stamp that
belongs to another hit is an error, never a good match. Its error is the
estimate less the time of the marked HIT edge, both taken at the IP pins at half
supply, in LSB of the ring (M * T_ref / CAL). No offset is fitted.

Nothing the converter reports is trusted for its own check: CAL must
equal, within two states, the ring's own state count over eight
reference periods ending before edge k, counted from the ring's waves at
bank B's closings; every bank sample that the latches hold must decode
to the ring's state at its closing less the latches' common aperture
(the median offset of all samples), within one state.

The figure is the larger of the raw error and the part of it that is
not quantisation, plus one LSB. The quantisation part is read from the
ring itself: the ring's continuous state at the instants when the hit's
and the reference's banks close, less the state count that the stamp
implies, so a path offset that only shows at rare hit phases is not
hidden by phases that happen to quantise well.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_post  # noqa: E402
from ring_post import STAGES, STATES, WaveError, crossings, read_waves  # noqa: E402

TS_BITS = 14
CAL_BITS = 16
MISS_BITS = 8
CAL_TOLERANCE = 2.0
SAMPLE_TOLERANCE = 1.0
READ_DELAY = 0.4e-9
WAKE_SETTLE = 5e-9


def edges(waves, name, direction, level):
    if name not in waves:
        raise WaveError(f"missing column {name}")
    times, directions = crossings(waves["time"], waves[name], level)
    return times[directions == direction]


def level_at(waves, name, t):
    if name not in waves:
        raise WaveError(f"missing column {name}")
    return float(np.interp(t, waves["time"], waves[name]))


def word(waves, prefix, bits, t, level):
    """Value of a bus (columns prefix0 .. prefixN-1) at time t."""
    value = 0
    for bit in range(bits):
        if level_at(waves, f"v({prefix}{bit})", t) > level:
            value |= 1 << bit
    return value


def wakes(waves, level):
    """(start, end) of every interval with EN high."""
    rises = edges(waves, "v(en)", 1, level)
    falls = edges(waves, "v(en)", -1, level)
    if level_at(waves, "v(en)", waves["time"][0]) > level:
        rises = np.concatenate([[waves["time"][0]], rises])
    intervals = []
    for start in rises:
        later = falls[falls > start]
        intervals.append((start, later[0] if len(later) else waves["time"][-1]))
    return intervals


def misses_expected(waves, level):
    """HIT rising edges while awake that the bench does not mark as stamped hits."""
    t_hits = edges(waves, "v(hit)", 1, level)
    t_intent = edges(waves, "v(intent)", 1, level)
    count = 0
    for start, end in wakes(waves, level):
        for t in t_hits[(t_hits > start) & (t_hits < end)]:
            if len(t_intent) == 0 or np.min(np.abs(t_intent - t)) > 0.2e-9:
                count += 1
    return count


def misses_counted(waves, level):
    """MISS is cleared by every sleep: add its value at the end of each wake."""
    return sum(word(waves, "miss", MISS_BITS, end - 1e-9, level) for _, end in wakes(waves, level))


def continuous_state(events, t):
    """Unwrapped ring state at time t, interpolated within the state the ring is in."""
    times = np.array([e[0] for e in events])
    index = np.searchsorted(times, t) - 1
    if index < 0 or index + 1 >= len(times):
        raise WaveError(f"no ring activity around {t:.4g} s")
    fraction = (t - times[index]) / (times[index + 1] - times[index])
    return index + fraction


def state_at(events, t):
    """Ring state 0..17 at time t (the state entered at the last crossing before t)."""
    times = np.array([e[0] for e in events])
    index = np.searchsorted(times, t) - 1
    if index < 0:
        raise WaveError(f"no ring activity before {t:.4g} s")
    return events[index][1]


def circular_distance(a, b):
    d = (a - b) % STATES
    return min(d, STATES - d)


def signed_offset(a, b):
    """a - b on the state circle, in -9 .. 8."""
    return (a - b + STAGES) % STATES - STAGES


def bank_offsets(waves, events, bank, level):
    """(closing time, decoded state - ring state) of every sample a bank holds long enough to read,
    leaving out the closings of the last 5 ns of a wake, where sleep closes the banks."""
    gate = f"v(g{bank})"
    closes = edges(waves, gate, -1, level)
    opens = edges(waves, gate, 1, level)
    awake = [(start, end - WAKE_SETTLE) for start, end in wakes(waves, level)]
    found = []
    for t_close in closes:
        if not any(start < t_close < end for start, end in awake):
            continue
        t_read = t_close + READ_DELAY
        later_opens = opens[opens > t_close]
        if (len(later_opens) and later_opens[0] < t_read) or t_read > waves["time"][-1]:
            continue
        try:
            truth = state_at(events, t_close)
        except WaveError:
            continue
        bits = [1 if level_at(waves, f"v(q{bank}{i})", t_read) > level else 0 for i in range(9)]
        decoded = ring_post.decode(bits)
        if decoded < 0 or truth < 0:
            raise WaveError(f"bank {bank} sample at {t_close * 1e9:.3f} ns reads no valid state")
        found.append((t_close, signed_offset(decoded, truth)))
    return found


def check_samples(waves, events, level):
    """Every held sample of both banks decodes to the ring's state at its bank's closing, less
    the latches' common aperture: no sample may stray more than one state from the others."""
    found = bank_offsets(waves, events, "a", level) + bank_offsets(waves, events, "b", level)
    if not found:
        raise WaveError("no held bank sample to check")
    common = int(np.median([offset for _, offset in found]))
    for t_close, offset in found:
        if abs(signed_offset(offset, common)) > SAMPLE_TOLERANCE:
            raise WaveError(f"bank sample at {t_close * 1e9:.3f} ns reads {offset:+d} states from the "
                            f"ring where the others read {common:+d}")
    return len(found), common


def frame_counts(events, t_gb, k_close):
    """Ring states between bank-B closings j-8 and j, for every closing j in (k-8, k]."""
    counts = []
    for j in range(k_close - 7, k_close + 1):
        if j - 8 < 0 or j >= len(t_gb):
            continue
        counts.append(continuous_state(events, t_gb[j]) - continuous_state(events, t_gb[j - 8]))
    return counts


def bank_b_margins(waves, level):
    """Capture edge (rclk falling) to the next change of a bank-B output; bank B open time.
    Captures within 5 ns of a wake's start or end are left out: sleep clamps the outputs."""
    t_capture = edges(waves, "v(rclk)", -1, level)
    awake = [(start + WAKE_SETTLE, end - WAKE_SETTLE) for start, end in wakes(waves, level)]
    t_capture = np.array([t for t in t_capture if any(a < t < b for a, b in awake)])
    t_open = edges(waves, "v(gb)", 1, level)
    t_close = edges(waves, "v(gb)", -1, level)
    changes = np.sort(np.concatenate([crossings(waves["time"], waves[f"v(qb{i})"], level)[0]
                                      for i in range(9)]))
    hold = []
    for t in t_capture:
        later = t_close[t_close > t]
        limit = later[0] if len(later) else waves["time"][-1]
        after = changes[(changes > t) & (changes < limit)]
        if len(after):
            hold.append(after[0] - t)
    open_times = [t_close[t_close > t][0] - t for t in t_open if np.any(t_close > t)]
    if not hold or not open_times:
        raise WaveError("no bank-B capture and reopening to measure")
    return min(hold), min(open_times)


def stamps(waves, latency, period, multiple, vdd):
    half = 0.5 * vdd
    t_intent = edges(waves, "v(intent)", 1, half)
    t_refs = edges(waves, "v(refclk)", 1, half)
    t_valid = edges(waves, "v(ts_valid)", 1, half)
    if len(t_intent) == 0:
        raise WaveError("the bench marks no hit to be stamped")
    if len(t_valid) != len(t_intent):
        raise WaveError(f"{len(t_valid)} stamps where {len(t_intent)} hits must be stamped")

    events = ring_post.state_events(waves)
    t_ga = edges(waves, "v(ga)", -1, half)
    t_gb = edges(waves, "v(gb)", -1, half)

    results = []
    t_pins = edges(waves, "v(hit)", 1, half)
    for t_mark, t_v in zip(t_intent, t_valid):
        nearest = np.argmin(np.abs(t_pins - t_mark)) if len(t_pins) else None
        if nearest is None or abs(t_pins[nearest] - t_mark) > 0.2e-9:
            raise WaveError(f"no HIT edge at the marked hit {t_mark * 1e9:.3f} ns")
        t_hit = t_pins[nearest]
        if t_v < t_hit:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns comes before its hit at {t_hit * 1e9:.3f} ns")
        sample = t_v + 0.25 * period
        offset = word(waves, "ts_offset", TS_BITS, sample, half)
        cal = word(waves, "cal", CAL_BITS, sample, half)
        if cal == 0:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns carries CAL = 0")
        before = np.nonzero(t_refs < t_v)[0]
        if len(before) <= latency:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns has no edge {latency} cycles before it")
        k = before[-1] - latency
        lsb = multiple * period / cal
        estimate = t_refs[k] - offset * period / 4096.0
        error = (estimate - t_hit) / lsb

        k_close = int(np.searchsorted(t_gb, t_refs[k]))
        counts = frame_counts(events, t_gb, k_close)
        if not counts:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns: no frame of eight closings before edge {k}")
        cal_miss = min(abs(cal - c) for c in counts)
        if cal_miss > CAL_TOLERANCE:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns carries CAL = {cal}, where the ring made "
                            f"{min(counts):.1f} to {max(counts):.1f} states in eight periods")

        hit_close = t_ga[t_ga > t_hit][0]
        phase_hit = continuous_state(events, hit_close)
        residuals = []
        for j in (k - 1, k):
            ref_close = t_gb[t_gb > t_refs[j]][0]
            measured = (offset / 4096.0 - (k - j)) * cal / multiple
            quantisation = continuous_state(events, ref_close) - phase_hit - measured
            residuals.append((abs(quantisation), error - quantisation))
        quantisation_magnitude, residual = min(residuals)
        if quantisation_magnitude > 1.5:
            raise WaveError(f"stamp at {t_v * 1e9:.3f} ns matches neither reference sample")
        results.append({"t_hit_ns": t_hit * 1e9, "k": k, "ts_offset": offset, "cal": cal,
                        "cal_miss": cal_miss, "lsb_ps": lsb * 1e12, "error_lsb": error,
                        "residual_lsb": residual})
    return results


def figure(results):
    worst = 0.0
    for result in results:
        worst = max(worst, abs(result["error_lsb"]), abs(result["residual_lsb"]) + 1.0)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--latency", type=int, required=True, help="L, cycles from edge k to TS_VALID")
    parser.add_argument("--period-ns", type=float, default=4.0)
    parser.add_argument("--multiple", type=int, default=8, help="M, reference periods in CAL")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        waves = read_waves(path)
        vdd = float(np.max(waves["v(refclk)"])) if "v(refclk)" in waves else 0.0
        if vdd <= 0.0:
            raise WaveError("no reference clock column")
        half = 0.5 * vdd
        results = stamps(waves, args.latency, args.period_ns * 1e-9, args.multiple, vdd)
        events = ring_post.state_events(waves)
        checked, aperture = check_samples(waves, events, half)
        expected = misses_expected(waves, half)
        misses = misses_counted(waves, half)
        if misses != expected:
            raise WaveError(f"MISS counts {misses} where {expected} hits must be missed")
        reopen, open_time = bank_b_margins(waves, half)
    except WaveError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    for index, result in enumerate(results):
        print(f"stamp {index}: hit {result['t_hit_ns']:.4f} ns  edge {result['k']}  "
              f"TS_OFFSET {result['ts_offset']}  CAL {result['cal']} (ring {result['cal_miss']:.2f} "
              f"states off)  LSB {result['lsb_ps']:.2f} ps  error {result['error_lsb']:+.3f} LSB  "
              f"not quantisation {result['residual_lsb']:+.3f} LSB")
    print(f"stamps = {len(results)}")
    print(f"misses = {misses}")
    print(f"samples_checked = {checked}")
    print(f"bank_aperture_states = {aperture}")
    print(f"bankb_reopen_ns = {reopen * 1e9:.4f}")
    print(f"bankb_open_ns = {open_time * 1e9:.4f}")
    print(f"raw_err_lsb = {max(abs(r['error_lsb']) for r in results):.4f}")
    print(f"ts_err_lsb = {figure(results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
