# =====================================================================
# ring_post.py : LSB, start-up, DNL and load shift from ring waves
# =====================================================================
"""Reads the ring bench's wave file and prints its figures.

The ring's state is read from the sign of each buffer's differential
output, b_p[i] - b_n[i], the way a bank samples it. A state change is a
zero crossing of one of the nine differences, found by linear
interpolation between simulation points.
"""

import argparse
import os
import sys

import numpy as np

STAGES = 9
STATES = 2 * STAGES


class WaveError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveError(f"{path}: no header line starting with 'time'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 3:
        raise WaveError(f"{path}: {data.shape} values do not match {len(header)} columns")
    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in list(waves):
        if name.startswith("v(") and "." in name:
            waves.setdefault("v(" + name[2:].rsplit(".", 1)[1], waves[name])
    return waves


def crossings(time, signal, level=0.0):
    """Times of every crossing of level, with the direction (+1 rising, -1 falling)."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, np.where(above[index + 1], 1, -1)


def decode(bits):
    """State 0..17 of a circular thermometer code (bit 0 first), or -1 if no valid state."""
    ones = int(sum(bits))
    if bits[0]:
        state = ones
        expected = [1] * ones + [0] * (STAGES - ones)
    else:
        state = 0 if ones == 0 else STATES - ones
        expected = [0] * (STAGES - ones) + [1] * ones
    return state if list(bits) == expected else -1


def state_events(waves):
    """Time-ordered list of (time, state) after every stage crossing."""
    time = waves["time"]
    differences = []
    for stage in range(STAGES):
        try:
            differences.append(waves[f"v(b_p{stage})"] - waves[f"v(b_n{stage})"])
        except KeyError as error:
            raise WaveError(f"missing column {error}") from error
    events = []
    for stage, difference in enumerate(differences):
        times, directions = crossings(time, difference)
        events += [(t, stage, d) for t, d in zip(times, directions)]
    events.sort()
    bits = [1 if difference[0] > 0 else 0 for difference in differences]
    result = []
    for t, stage, direction in events:
        bits[stage] = 1 if direction > 0 else 0
        result.append((t, decode(bits)))
    return result


def startup(events, t_enable):
    """Time from enable until the ring has stepped once through all 18 states in order,
    never leaving that order to the end of the run."""
    last_bad = -1
    for index in range(1, len(events)):
        previous, state = events[index - 1][1], events[index][1]
        if state < 0 or previous < 0 or state != (previous + 1) % STATES:
            last_bad = index
    first_good = last_bad + 1
    if len(events) - first_good < 3 * STATES:
        raise WaveError("the ring is not in its fundamental mode for three periods at the end of the run")
    return events[first_good + STATES][0] - t_enable


def periods(events, start, stop):
    """Period from entries into state 0 between start and stop."""
    entries = [t for t, state in events if state == 0 and start <= t <= stop]
    if len(entries) < 3:
        raise WaveError(f"fewer than three periods between {start} and {stop}")
    return np.diff(entries)


def state_widths(events, start, stop):
    """Mean time spent in each state over whole periods between start and stop."""
    sums = np.zeros(STATES)
    counts = np.zeros(STATES)
    window = [(t, s) for t, s in events if start <= t <= stop]
    for (t0, state), (t1, _) in zip(window[:-1], window[1:]):
        if state >= 0:
            sums[state] += t1 - t0
            counts[state] += 1
    if counts.min() < 2:
        raise WaveError("some state was visited fewer than twice in the DNL window")
    return sums / counts


def enable_time(waves):
    enable = waves.get("v(en)")
    if enable is None:
        raise WaveError("missing column v(en)")
    times, directions = crossings(waves["time"], enable, 0.5 * enable.max())
    rising = times[directions > 0]
    if len(rising) == 0:
        raise WaveError("enable never rises")
    return rising[0]


def figures(waves, settle_ns, held_ns):
    events = state_events(waves)
    t_enable = enable_time(waves)
    t_end = waves["time"][-1]
    steady = t_enable + settle_ns * 1e-9
    result = {"startup_ns": startup(events, t_enable) * 1e9}

    stop = t_enable + held_ns * 1e-9 if held_ns else t_end
    open_periods = periods(events, steady, stop)
    period = open_periods.mean()
    result["lsb_ps"] = period / STATES * 1e12
    widths = state_widths(events, steady, stop)
    result["dnl_max_lsb"] = float(np.max(np.abs(widths / (period / STATES) - 1.0)))
    if held_ns:
        held = periods(events, stop + 1e-9, t_end).mean()
        result["held_shift_ppm"] = (held - period) / period * 1e6
    return result


def zones(waves, settle):
    """Johnson change zones, in the fine state that the banks read."""
    time = waves["time"]
    try:
        b_p = [waves[f"v(b_p{stage})"] for stage in range(STAGES)]
        b_n = [waves[f"v(b_n{stage})"] for stage in range(STAGES)]
        jp = [waves[f"v(jp{bit})"] for bit in range(4)]
        jl = [waves[f"v(jl{bit})"] for bit in range(4)]
    except KeyError as error:
        raise WaveError(f"missing column {error}") from error
    # imported here, since johnson_zones takes its wave readers from this module
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import johnson_zones
    found = johnson_zones.zone_figures(time, b_p, jp, jl, settle=settle, b_n=b_n)
    return {name: found[name] for name in ("jp_zone_lo", "jp_zone_hi", "jl_zone_lo", "jl_zone_hi")}


def window_margin(start, end, lo, hi):
    """Signed clearance of the arc [lo, hi] inside the window [start, end) of the state circle:
    the smaller distance from a window edge to the arc, negative when the arc leaves the window."""
    length = (end - start) % STATES
    before = (lo - start) % STATES
    after = length - (before + (hi - lo))
    if before > length:
        before -= STATES
    return min(before, after)


def coarse_margin(found, first_jp, first_jl, aperture):
    """Margin of both Johnson zones against the logic's switch points: jp is read in states
    first_jp .. first_jl - 1, so its own zone must lie in the others, and jl's in those.
    aperture: the Johnson latches' sampling instant against the fine latches', in states,
    taken off both sides."""
    jp = window_margin(first_jl, first_jp, found["jp_zone_lo"], found["jp_zone_hi"])
    jl = window_margin(first_jp, first_jl, found["jl_zone_lo"], found["jl_zone_hi"])
    return min(jp, jl) - aperture


def read_windows(path):
    """first_jp and first_jl, the logic's switch points, from the file its build writes."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if line.strip():
                    name, _, value = line.partition("=")
                    values[name.strip()] = int(value)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read the logic's windows from {path}: {error}") from error
    if "first_jp" not in values or "first_jl" not in values:
        raise WaveError(f"{path} gives no first_jp and first_jl")
    return values["first_jp"], values["first_jl"]


def release_report(waves, events, t_enable):
    """Rail levels of every buffer at enable, and the first states that follow it."""
    half = 0.5 * float(np.max(waves["v(en)"]))
    rails = []
    for rail in ("p", "n"):
        name = f"v(b_{rail}{{}})"
        levels = "".join("1" if np.interp(t_enable, waves["time"], waves[name.format(stage)]) > half
                         else "0" for stage in range(STAGES))
        rails.append(f"b_{rail}[0:8] {levels}")
    first = [state for t, state in events if t > t_enable][:2 * STATES]
    return "  ".join(rails), first


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with time, v(en), v(b_p0..8), v(b_n0..8)")
    parser.add_argument("--settle-ns", type=float, default=5.0,
                        help="steady state starts this long after enable")
    parser.add_argument("--held-ns", type=float, default=0.0,
                        help="a bank closes this long after enable (0: never)")
    parser.add_argument("--windows", required=True,
                        help="the logic's switch points, as its build writes them")
    parser.add_argument("--aperture-states", type=float, required=True,
                        help="bound on the Johnson latches' aperture against the fine latches'")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        waves = read_waves(path)
        result = figures(waves, args.settle_ns, args.held_ns)
        result.update(zones(waves, enable_time(waves) + args.settle_ns * 1e-9))
        first_jp, first_jl = read_windows(args.windows)
        result["coarse_margin_states"] = coarse_margin(result, first_jp, first_jl, args.aperture_states)
        rails, first = release_report(waves, state_events(waves), enable_time(waves))
    except WaveError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print(f"at release: {rails}")
    print("first states after release: " + " ".join(str(state) for state in first))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
