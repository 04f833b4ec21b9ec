# =====================================================================
# ring.py : the ring itself, simulated beside the model
# =====================================================================
"""The ring woken from reset with the loads it has in the core: both banks' latches,
held open, the two real taps and their clock buffers on stage 0 and a tap load on every
other buffer, behind the core's own enable buffer and wire loads. Its LSB and state widths
are read by the ring bench's own measurement."""

import numpy as np

from . import STAGES, STATES, ModelError
from . import spice
from .characterise import RING

AWAKE_NS = 6.0
SETTLE_NS = 2.0
ENABLE_NS = 0.2

BUFFERS = " ".join(f"v(b_p{i}) v(b_n{i})" for i in range(STAGES))


def deck(setting):
    enable = ENABLE_NS * 1e-9
    stop = enable + AWAKE_NS * 1e-9
    rails = " ".join(f"b_p{i}" for i in range(STAGES)) + " " + " ".join(f"b_n{i}" for i in range(STAGES))
    lines = ["vdda vdda 0 {vdd}", "vgnd vss 0 0",
             f"ven en_src 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {{vdd}})",
             "ren en_src en 50", "cen en 0 2f",
             "xen en pd rst rstb lrst_n vdda vss enbuf",
             f"xring {rails} pd rst rstb vdda vss ring",
             "xtc0 b_p0 b_n0 clkc pd vdda vss tap", "xth0 b_n0 b_p0 clkh pd vdda vss tap",
             "xbc clkc ckc vdda vss clkbuf", "xbh clkh ckh vdda vss clkbuf"]
    lines += [f"xtl{i} b_p{i} b_n{i} pd vdda vss tapload" for i in range(1, STAGES)]
    for bank in ("a", "b"):
        lines += [f"xl{bank}{i} b_p{i} b_n{i} vdda q{bank}{i} pd vdda vss latch" for i in range(STAGES)]
    lines += ["xwpd pd vss cparasitic C=12f", "xwrst rst vss cparasitic C=10f",
              "xwrstb rstb vss cparasitic C=8f"]
    if RING not in setting.cells:
        lines.append(f".include {spice.ROOT / 'spice' / 'ring.sp'}")
    lines += [f".save v(en) {BUFFERS}", ".options klu", f".tran 5p {stop:.4e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata ring_wave.txt v(en) {BUFFERS}", ".endc"]
    return "\n".join(lines)


def measure(waves):
    """(LSB, period, state widths 0..17) over the steady window; widths by ring_post."""
    post = spice.ring_post
    try:
        events = post.state_events(waves)
        enable = post.enable_time(waves)
        start, stop = enable + SETTLE_NS * 1e-9, waves["time"][-1]
        period = float(post.periods(events, start, stop).mean())
        widths = post.state_widths(events, start, stop)
    except post.WaveError as error:
        raise ModelError(f"ring waves: {error}") from error
    return period / STATES, period, np.asarray(widths)


def widths_from_waves(path, settle_ns=SETTLE_NS):
    """State widths of any ring-bench wave file (its mismatch samples too)."""
    waves = spice.read_waves(path)
    post = spice.ring_post
    try:
        events = post.state_events(waves)
        enable = post.enable_time(waves)
        start, stop = enable + settle_ns * 1e-9, waves["time"][-1]
        held = None
        if "v(ga)" in waves:
            # a held bank A moves the period; stop where ga falls, if it does
            times, directions = post.crossings(waves["time"], waves["v(ga)"], 0.5 * waves["v(ga)"].max())
            falls = times[(directions < 0) & (times > start)]
            held = falls[0] if len(falls) else None
        stop = held if held is not None else stop
        period = float(post.periods(events, start, stop).mean())
        return period, np.asarray(post.state_widths(events, start, stop))
    except post.WaveError as error:
        raise ModelError(f"{path}: {error}") from error
