# =====================================================================
# noise.py : stage jitter estimated from .noise
# =====================================================================
"""An estimate of each cell's timing noise: the integrated output noise of the cell held
at the input levels it has when its output crosses, over its output slope there,

    sigma_t = sqrt(integral of S_v df) / |d(v_outp - v_outn)/dt|

ngspice's devices are silent in a transient and it has no periodic noise analysis, so
this quasi-static figure is an estimate, not a simulation of the ring's jitter."""

import numpy as np

from .characterise import buf, buffer_loads, cell

NODES = ("s", "tb", "nx", "m")


def deck(where, waves, crossing):
    """The cell under test and its loads, every driven input held at its level at crossing."""
    time = waves["time"]
    lines = ["vdda vdda 0 {vdd}"]
    for node in NODES:
        for rail in ("p", "n"):
            level = float(np.interp(crossing, time, waves[f"v({node}{rail})"]))
            source = " ac 1" if node + rail == "sp" else ""
            lines.append(f"v{node}{rail} {node}{rail} 0 dc {level:.6f}{source}")
    lines.append(cell("dut", "s", "tb", "o").strip())
    lines.append((cell("nx", "o", "nx", "nxo") + buf("nxb", "nxo", "nxb")).strip())
    lines.append((buf("b", "o", "b") + buffer_loads("b", "b", where.taps[0]) + cell("m", "m", "b", "mo")).strip())
    for index, (net, value) in enumerate(where.wires):
        if net in ("op", "on", "bp", "bn"):
            lines.append(f"xw{index} {net} 0 cparasitic c={value:.4e}")
    lines += [".control", "op", "noise v(op,on) vsp dec 20 1e5 1e12", "setplot noise2",
              "print onoise_total", ".endc"]
    return "\n".join(lines)
