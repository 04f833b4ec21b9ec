# =====================================================================
# characterise.py : dcell and dbuf delays, loaded as in the ring
# =====================================================================
"""t_d of dcell against the feed-forward advance, and Delta of dbuf, from one transient per
kind of stage.

The cell under test sits as in the ring. Its primary input comes from a dcell, its
feed-forward input from a dbuf behind another dcell, and each of those drivers is fed from
a source pair with its own feed-forward, so every input edge has the ring's shape. Its
output drives the next dcell and its own dbuf; every dbuf drives two open latches, its tap
load (or the two real taps and their clock buffers on stage 0) and the feed-forward input
of a dcell. The feed-forward path's source moves from edge to edge, which steps the advance

    advance = t(primary input) - t(feed-forward input)

over the points, and both edge directions are taken at each point. A quadratic through
t_d(advance) gives the tangent at the ring's own advance, advance* = 3 t_d(advance*) - Delta:

    t_d = t_dmax - eta * advance,   eta = -t_d'(advance*),   t_dmax = t_d(advance*) + eta * advance*
"""

from dataclasses import dataclass, field

import numpy as np

from . import FEED_BACK, STAGES, ModelError
from . import spice

RING = "ring"
# advances of the characterisation: advance* plus these many t_d; in the first pass, which
# only times the second, these many times the guessed advance*
POINTS = (-0.6, -0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6)
FIRST_POINTS = (0.0, 0.5, 1.0, 1.5, 2.0)


# ---------------------------------------------------------------------
# the stage's surroundings
# ---------------------------------------------------------------------
@dataclass(frozen=True)
class Surroundings:
    """Loads that differ from stage to stage: taps on the buffers of stages i, i-1 and i-4,
    and wire capacitance (F) on the rails of those cells and buffers, beyond the cells' own."""

    taps: tuple          # (own, previous, feed-forward source): "tap" or "tapload"
    wires: tuple = ()    # ((fixture net, farads), ...)


def surroundings(stage, wires):
    def taps(index):
        return "tap" if index % STAGES == 0 else "tapload"

    loads = []
    for fixture, ring_index, kind in (("o", stage, "cell"), ("b", stage, "buf"), ("s", stage - 1, "cell"),
                                      ("sb", stage - 1, "buf"), ("t", stage - FEED_BACK, "cell"),
                                      ("tb", stage - FEED_BACK, "buf")):
        index = ring_index % STAGES
        rails = ("p", "n") if ring_index >= 0 else ("n", "p")  # a crossed pair swaps the rails
        for fixture_rail, ring_rail in zip(("p", "n"), rails):
            net = f"{ring_rail}{index}" if kind == "cell" else f"b_{ring_rail}{index}"
            value = round(wires.get(net, 0.0), 19)
            if value:
                loads.append((f"{fixture}{fixture_rail}", value))
    return Surroundings((taps(stage), taps(stage - 1), taps(stage - FEED_BACK)), tuple(loads))


def ring_wires(netlist_text):
    """Wire capacitance on each ring net of the extracted ring core, beyond what the lone
    extracted cells carry on the ports that meet there; nothing while the ring core is the
    hand-written netlist, whose wire loads sit inside the cells."""
    ring = spice.subckt_body(netlist_text, RING)
    if ring is None:
        return {}
    total = spice.net_capacitance(ring)
    cell = spice.net_capacitance(spice.subckt_body(netlist_text, "dcell") or "")
    buffer = spice.net_capacitance(spice.subckt_body(netlist_text, "dbuf") or "")
    own = {}
    for rail, other in (("p", "n"), ("n", "p")):
        # a cell rail: the cell's output, the next cell's primary input, its buffer's input
        own[rail] = cell.get(f"out{rail}", 0) + cell.get(f"in{rail}", 0) + buffer.get(f"in{rail}", 0)
        # a buffer rail: the buffer's output, the feed-forward input four stages on
        own["b_" + rail] = buffer.get(f"out{rail}", 0) + cell.get(f"ff{rail}", 0)
    wires = {}
    for index in range(STAGES):
        for rail in ("p", "n", "b_p", "b_n"):
            net = f"{rail}{index}"
            if net not in total:
                raise ModelError(f"the ring core netlist has no net {net}")
            wires[net] = max(total[net] - own[rail], 0.0)
    return wires


# ---------------------------------------------------------------------
# the fixture deck
# ---------------------------------------------------------------------
def pair(name, positive, negative, times, ramp):
    """Two complementary PWL sources toggling at the given times; the p side rises first."""
    rising, falling = ["0 0"], ["0 {vdd}"]
    high = False
    for time in times:
        start, end = time - ramp / 2, time + ramp / 2
        old, new = ("{vdd}", "0") if high else ("0", "{vdd}")
        rising += [f"{start:.6e} {old}", f"{end:.6e} {new}"]
        falling += [f"{start:.6e} {new}", f"{end:.6e} {old}"]
        high = not high
    return (f"v{name}p {positive} 0 pwl({' '.join(rising)})\n"
            f"v{name}n {negative} 0 pwl({' '.join(falling)})\n")


def buffer_loads(name, node, tap):
    """Two open latches and the tap load of a ring buffer's output pair."""
    lines = [f"x{name}la {node}p {node}n vdda {name}qa 0 vdda 0 latch",
             f"x{name}lb {node}p {node}n vdda {name}qb 0 vdda 0 latch"]
    if tap == "tap":
        lines += [f"x{name}tc {node}p {node}n {name}c 0 vdda 0 tap",
                  f"x{name}th {node}n {node}p {name}h 0 vdda 0 tap",
                  f"x{name}bc {name}c {name}cc vdda 0 clkbuf",
                  f"x{name}bh {name}h {name}hc vdda 0 clkbuf"]
    else:
        lines += [f"x{name}tl {node}p {node}n 0 vdda 0 tapload"]
    return "\n".join(lines) + "\n"


def cell(name, primary, feed, out):
    return f"x{name} {primary}p {primary}n {feed}p {feed}n {out}p {out}n 0 0 vdda 0 vdda vdda 0 dcell\n"


def buf(name, source, out):
    return f"x{name} {source}p {source}n {out}p {out}n 0 0 vdda 0 vdda vdda 0 dbuf\n"


def fixture(where, t_d, delta, advance, targets):
    """Deck body and the primary edge times, for the advances aimed at; the drivers' own
    feed-forward advances and the loads' timing follow t_d, Delta and advance*."""
    gap = max(0.4e-9, 12 * t_d)
    ramp = 1.2 * t_d
    count = 2 * len(targets)
    primary = [1e-9 + gap * k for k in range(count)]
    feed = [time - target - delta for time, target in zip(primary, np.repeat(targets, 2))]

    def shifted(times, by):
        return [time + by for time in times]

    body = ["vdda vdda 0 {vdd}"]
    body.append(pair("a", "ap", "an", primary, ramp))                        # cell i-1 primary
    body.append(pair("af", "afp", "afn", shifted(primary, -advance), ramp))     # cell i-1 feed-forward
    body.append(pair("f", "fp", "fn", feed, ramp))                           # cell i-4 primary
    body.append(pair("ff", "ffp", "ffn", shifted(feed, -advance), ramp))        # cell i-4 feed-forward
    body.append(pair("tn", "tnp", "tnn", shifted(feed, t_d - advance), ramp))   # cell i-3 feed-forward
    body.append(pair("nx", "nxp", "nxn", shifted(primary, 2 * t_d - advance), ramp))           # cell i+1
    body.append(pair("m", "mp", "mn", shifted(primary, 2 * t_d + delta + advance), ramp))      # cell i+4
    body.append(pair("sm", "smp", "smn", shifted(primary, t_d + delta + advance), ramp))       # cell i+3

    body.append(cell("s", "a", "af", "s") + buf("sb", "s", "sb") + buffer_loads("sb", "sb", where.taps[1])
                + cell("sm", "sm", "sb", "smo"))
    body.append(cell("t", "f", "ff", "t") + cell("tn", "t", "tn", "tno") + buf("tb", "t", "tb")
                + buffer_loads("tb", "tb", where.taps[2]))
    body.append(cell("dut", "s", "tb", "o"))
    body.append(cell("nx", "o", "nx", "nxo") + buf("nxb", "nxo", "nxb"))
    body.append(buf("b", "o", "b") + buffer_loads("b", "b", where.taps[0]) + cell("m", "m", "b", "mo"))
    for index, (net, value) in enumerate(where.wires):
        body.append(f"xw{index} {net} 0 cparasitic c={value:.4e}")

    stop = primary[-1] + gap
    nodes = "v(sp) v(sn) v(tbp) v(tbn) v(op) v(on) v(bp) v(bn) v(nxp) v(nxn) v(mp) v(mn)"
    body.append(f".save {nodes}\n.tran 2p {stop:.4e}\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                f"wrdata {{name}}.txt {nodes}\n.endc")
    return "\n".join(body), primary


# ---------------------------------------------------------------------
# measurement and fit
# ---------------------------------------------------------------------
@dataclass
class Characterisation:
    """One kind of stage, per edge direction (0: p rail rising, 1: falling), in seconds."""

    advance: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))    # at each point
    t_d: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))
    delta: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))
    slope: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))   # V/s at the output crossing
    crossing: list = field(default_factory=list)                          # output crossing times

    def estimate(self, eta=0.3):
        """(t_d, Delta, advance) of a ring of such stages, roughly, from a first pass whose
        advances may lie anywhere. A line through the points of positive advance and delay gives
        t_dmax and eta; with fewer than three such points, t_d at the advance nearest zero stands
        for t_dmax and eta is taken as given. It only times the fixture of the next pass."""
        if self.t_d.ndim != 2 or self.t_d.shape[0] < 1 or not np.all(np.isfinite(self.delta)):
            raise ModelError("the first pass measured nothing")
        advance, t_d = self.advance.ravel(), self.t_d.ravel()
        usable = (advance >= 0) & (t_d > 0) & np.isfinite(t_d)
        if np.count_nonzero(usable) >= 3 and np.ptp(advance[usable]) > 0:
            slope, t_dmax = np.polyfit(advance[usable], t_d[usable], 1)
            eta = min(max(-slope, 0.0), 0.9)
        else:
            nearest = np.argmin(np.abs(self.advance), axis=0)
            t_dmax = float(np.mean(self.t_d[nearest, [0, 1]]))
        delta = float(np.median(self.delta))
        t_d = (t_dmax + eta * delta) / (1 + 3 * eta)
        advance = 3 * t_d - delta
        if not (t_dmax > 0 and delta > 0 and advance > 0):
            raise ModelError(f"the first pass gives t_dmax {t_dmax * 1e12:.1f} ps and Delta "
                             f"{delta * 1e12:.1f} ps, so the feed-forward would not be ahead")
        return t_d, delta, advance

    def fit(self):
        """(t_dmax, eta, Delta, advance*, t_d at zero advance), each per direction."""
        check(self)
        result = []
        for direction in (0, 1):
            # in ps, so that the polynomials are well scaled
            advance, t_d, delta = (1e12 * getattr(self, name)[:, direction] for name in ("advance", "t_d", "delta"))
            curve = np.polyfit(advance, t_d, 2)
            line = np.polyfit(advance, delta, 1)
            operating = ring_advance(curve, line, advance)
            eta = -np.polyval(np.polyder(curve), operating)
            t_dmax = np.polyval(curve, operating) + eta * operating
            if not 0 <= eta < 1:
                raise ModelError(f"eta {eta:.3f} at the ring's advance is outside [0, 1)")
            result.append((t_dmax * 1e-12, eta, np.polyval(line, operating) * 1e-12, operating * 1e-12,
                           np.polyval(curve, 0.0) * 1e-12))
        return np.array(result).T


def ring_advance(curve, line, advance):
    """The advance at which a ring of such stages runs: advance = 3 t_d(advance) - Delta(advance)."""
    balance = 3 * np.asarray(curve) - np.concatenate([[0.0], line]) - np.array([0.0, 1.0, 0.0])
    roots = [root.real for root in np.roots(balance) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if advance.min() <= root <= advance.max()]
    if len(inside) != 1:
        raise ModelError(f"no single ring advance within the characterised advances "
                         f"{advance.min():.1f} to {advance.max():.1f} ps")
    return inside[0]


def check(found):
    for name in ("advance", "t_d", "delta"):
        value = getattr(found, name)
        if value.ndim != 2 or value.shape[1] != 2 or value.shape[0] < 3:
            raise ModelError(f"the characterisation has {value.shape} values of {name}; it needs three points "
                             "in both directions")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"the characterisation's {name} is not finite")
    if np.any(found.t_d <= 0) or np.any(found.delta <= 0):
        raise ModelError("a characterised delay is not positive")
    if np.ptp(found.advance[:, 0]) <= 0 or np.ptp(found.advance[:, 1]) <= 0:
        raise ModelError("the characterised advances do not vary")


def measure(waves, primary):
    """Crossings of the differential pairs after each primary edge of the fixture."""
    time = waves["time"]

    def edges(node):
        try:
            difference = waves[f"v({node}p)"] - waves[f"v({node}n)"]
        except KeyError as error:
            raise ModelError(f"the fixture's waves lack {error}") from None
        times, directions = spice.ring_post.crossings(time, difference)
        return times, directions, difference

    found = {node: edges(node) for node in ("s", "tb", "o", "b")}
    rows = {"advance": [], "t_d": [], "delta": [], "slope": [], "crossing": []}
    for index, start in enumerate(primary):
        end = primary[index + 1] if index + 1 < len(primary) else time[-1]
        window_start = start - (primary[1] - primary[0]) / 2
        direction = 1 if index % 2 == 0 else -1
        picked = {}
        for node, (times, directions, _) in found.items():
            chosen = times[(times > window_start) & (times < end) & (directions == direction)]
            if len(chosen) != 1:
                raise ModelError(f"{len(chosen)} crossings of {node} at edge {index}, not one")
            picked[node] = chosen[0]
        slope = np.interp(picked["o"] + np.array([-0.5e-12, 0.5e-12]), time, found["o"][2])
        rows["advance"].append(picked["s"] - picked["tb"])
        rows["t_d"].append(picked["o"] - picked["s"])
        rows["delta"].append(picked["b"] - picked["o"])
        rows["slope"].append(abs(slope[1] - slope[0]) / 1e-12)
        rows["crossing"].append(picked["o"])
    result = Characterisation()
    for name in ("advance", "t_d", "delta", "slope"):
        setattr(result, name, np.array(rows[name]).reshape(-1, 2))
    result.crossing = rows["crossing"]
    return result


def characterise(setting, where_list, t_d, delta, advance, targets, tag, at_once=1):
    """Runs one fixture for each distinct surroundings at the advances aimed at; returns
    {surroundings: Characterisation}."""
    decks, primaries = [], {}
    for index, where in enumerate(where_list):
        name = f"{tag}{index}"
        body, primary = fixture(where, t_d, delta, advance, np.asarray(targets))
        decks.append((name, body.replace("{name}", name)))
        primaries[name] = (where, primary)
    setting.run_all(decks, at_once)
    found = {}
    for name, (where, primary) in primaries.items():
        found[where] = measure(spice.read_waves(setting.folder / f"{name}.txt"), primary)
    return found
