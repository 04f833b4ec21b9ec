# =====================================================================
# tdc_post.py : timestamp error of every stamp from the pins' waves
# =====================================================================
"""Reads the tdc bench's wave file and prints each stamp and its error.

A stamp says that the hit came TS_OFFSET * T_ref / 4096 before reference
edge k, the edge L cycles before TS_VALID. Its error is that estimate
less the true time of the hit, both taken at the IP pins at half supply,
in LSB of the ring (M * T_ref / CAL). No offset is fitted.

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
from ring_post import WaveError, crossings, read_waves  # noqa: E402

TS_BITS = 14
CAL_BITS = 16
MISS_BITS = 8


def misses_counted(waves, level):
    """MISS is cleared by every sleep: add its value at the end of each wake."""
    ends = list(edges(waves, "v(en)", -1, level) - 1e-9) + [waves["time"][-1]]
    return sum(word(waves, "miss", MISS_BITS, t, level) for t in ends)


def edges(waves, name, direction, level):
    if name not in waves:
        raise WaveError(f"missing column {name}")
    times, directions = crossings(waves["time"], waves[name], level)
    return times[directions == direction]


def word(waves, prefix, bits, t, level):
    """Value of a bus (columns prefix0 .. prefixN-1) at time t."""
    value = 0
    for bit in range(bits):
        name = f"v({prefix}{bit})"
        if name not in waves:
            raise WaveError(f"missing column {name}")
        if np.interp(t, waves["time"], waves[name]) > level:
            value |= 1 << bit
    return value


def continuous_state(events, t):
    """Unwrapped ring state at time t, interpolated within the state the ring is in."""
    times = np.array([e[0] for e in events])
    index = np.searchsorted(times, t) - 1
    if index < 0 or index + 1 >= len(times):
        raise WaveError(f"no ring activity around {t:.4g} s")
    fraction = (t - times[index]) / (times[index + 1] - times[index])
    return index + fraction


def stamps(waves, latency, period, multiple, vdd, hits_expected):
    half = 0.5 * vdd
    t_hits = edges(waves, "v(hit)", 1, half)
    t_refs = edges(waves, "v(refclk)", 1, half)
    t_valid = edges(waves, "v(ts_valid)", 1, half)
    if len(t_valid) != hits_expected:
        raise WaveError(f"{len(t_valid)} stamps where {hits_expected} hits must be stamped")

    events = None
    if "v(ga)" in waves:
        events = ring_post.state_events(waves)
        t_ga = edges(waves, "v(ga)", -1, half)
        t_gb = edges(waves, "v(gb)", -1, half)

    results = []
    for t_v in t_valid:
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
        t_hit = t_hits[np.argmin(np.abs(t_hits - estimate))]
        error = (estimate - t_hit) / lsb
        result = {"t_hit_ns": t_hit * 1e9, "k": k, "ts_offset": offset, "cal": cal,
                  "lsb_ps": lsb * 1e12, "error_lsb": error}

        if events is not None:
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
            result["residual_lsb"] = residual
        results.append(result)
    return results


def figure(results):
    worst = 0.0
    for result in results:
        worst = max(worst, abs(result["error_lsb"]))
        if "residual_lsb" in result:
            worst = max(worst, abs(result["residual_lsb"]) + 1.0)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--latency", type=int, required=True, help="L, cycles from edge k to TS_VALID")
    parser.add_argument("--period-ns", type=float, default=4.0)
    parser.add_argument("--multiple", type=int, default=8, help="M, reference periods in CAL")
    parser.add_argument("--hits", type=int, required=True, help="hits that must be stamped")
    parser.add_argument("--misses", type=int, required=True, help="hits that must count in MISS")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        waves = read_waves(path)
        vdd = float(np.max(waves["v(refclk)"])) if "v(refclk)" in waves else 0.0
        if vdd <= 0.0:
            raise WaveError("no reference clock column")
        results = stamps(waves, args.latency, args.period_ns * 1e-9, args.multiple, vdd, args.hits)
        misses = misses_counted(waves, 0.5 * vdd)
        if misses != args.misses:
            raise WaveError(f"MISS counts {misses} where {args.misses} hits must be missed")
    except WaveError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    for index, result in enumerate(results):
        line = (f"stamp {index}: hit {result['t_hit_ns']:.4f} ns  edge {result['k']}  "
                f"TS_OFFSET {result['ts_offset']}  CAL {result['cal']}  "
                f"LSB {result['lsb_ps']:.2f} ps  error {result['error_lsb']:+.3f} LSB")
        if "residual_lsb" in result:
            line += f"  not quantisation {result['residual_lsb']:+.3f} LSB"
        print(line)
    print(f"stamps = {len(results)}")
    print(f"misses = {misses}")
    print(f"raw_err_lsb = {max(abs(r['error_lsb']) for r in results):.4f}")
    print(f"ts_err_lsb = {figure(results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
