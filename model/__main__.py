# =====================================================================
# __main__.py : the model bench and the timestamp-error reader
# =====================================================================
"""python3 -m model                 the model bench, run by sign-off at one corner
python3 -m model timestamp WAVES  timestamp error from ring-bench wave files (mismatch samples)"""

import argparse
import json
import sys

import numpy as np

from . import STAGES, STATES, ModelError
from . import characterise, noise, precision, recurrence, ring, spice

NEEDED = ("dcell", "dbuf", "latch", "tap", "tapload", "clkbuf", "enbuf")
INTERVAL = 100e-9
GUESS_T_D, GUESS_DELTA = 30e-12, 30e-12


def stage_table(setting):
    """Surroundings of every stage, and the distinct ones in the order first met."""
    missing = [name for name in NEEDED if name not in setting.cells]
    if missing:
        raise ModelError(f"the bench's cell netlist lacks {', '.join(missing)}")
    wires = characterise.ring_wires(setting.netlist.read_text())
    each = [characterise.surroundings(stage, wires) for stage in range(STAGES)]
    return each, list(dict.fromkeys(each))


def model_bench():
    setting = spice.Setting()
    each, distinct = stage_table(setting)
    typical = max(distinct, key=each.count)

    # the ring runs beside the cell decks, which take one ngspice at a time
    ring_run = setting.start("ring", ring.deck(setting))
    try:
        return model_figures(setting, each, distinct, typical, ring_run)
    finally:
        if not ring_run.done():
            ring_run.process.kill()
            ring_run.process.wait()


def model_figures(setting, each, distinct, typical, ring_run):
    # first pass on the commonest stage sets the drivers' timing and the advances
    guess = 1.5 * GUESS_T_D
    first = characterise.characterise(setting, [typical], GUESS_T_D, GUESS_DELTA, guess,
                                      guess * np.array(characterise.FIRST_POINTS), "first")[typical]
    t_d, delta, advance = first.estimate()
    found = characterise.characterise(setting, distinct, t_d, delta, advance,
                                      advance + t_d * np.array(characterise.POINTS), "stage")
    fits = {where: found[where].fit() for where in distinct}
    stages = recurrence.Stages(*(np.array([fits[where][row] for where in each]) for row in range(3)))
    state = recurrence.solve(stages)

    # jitter estimate on the commonest stage, rising edge nearest the ring's advance
    chosen = found[typical]
    point = int(np.argmin(np.abs(chosen.advance[:, 0] - fits[typical][3][0])))
    waves = spice.read_waves(setting.folder / f"stage{distinct.index(typical)}.txt")
    setting.run_all([("noise", noise.deck(typical, waves, chosen.crossing[2 * point]))], at_once=1)
    noise_text = (setting.folder / "noise.log").read_text()
    output_noise = spice.values(noise_text, ["onoise_total"])["onoise_total"]
    stage_jitter = output_noise / chosen.slope[point, 0]
    gain = recurrence.jitter_gain(stages)
    jitter = precision.accumulated_jitter(stage_jitter, state.lsb, INTERVAL, gain)
    ssp, _ = precision.single_shot_precision(state.boundaries, state.period, INTERVAL, jitter)
    phases, errors = precision.timestamp_errors(state.boundaries, state.period)
    by_state = precision.worst_by_state(state.boundaries, state.period, phases, errors)

    # the ring at the same corner
    ring_run.process.wait()
    ring_run.finish()
    ring_lsb, ring_period, ring_widths = ring.measure(spice.read_waves(setting.folder / "ring_wave.txt"))
    ring_dnl = ring_widths / ring_lsb - 1.0
    ring_phases, ring_errors = precision.timestamp_errors(np.cumsum(ring_widths), ring_period)

    figures = {
        "lsb_ps": state.lsb * 1e12,
        "ring_lsb_ps": ring_lsb * 1e12,
        "lsb_err_pct": abs(state.lsb - ring_lsb) / ring_lsb * 100,
        "dnl_max_lsb": float(np.max(np.abs(state.dnl))),
        "ring_dnl_max_lsb": float(np.max(np.abs(ring_dnl))),
        "t_dmax_ps": float(np.mean(stages.t_dmax)) * 1e12,
        "t_d_zero_lead_ps": float(np.mean(fits[typical][4])) * 1e12,
        "eta": float(np.mean(stages.eta)),
        "delta_ps": float(np.mean(stages.delta)) * 1e12,
        "advance_ps": float(np.mean(fits[typical][3])) * 1e12,
        "stage_jitter_estimate_fs": stage_jitter * 1e15,
        "jitter_100ns_estimate_ps": jitter * 1e12,
        "ssp_lsb": ssp,
        "ts_err_max_lsb": float(errors.max()),
        "ring_ts_err_max_lsb": float(ring_errors.max()),
        "cpu_s": spice.cpu_seconds(),
    }
    report(setting, stages, state, ring_widths, by_state, figures)
    return 0


def report(setting, stages, state, ring_widths, by_state, figures):
    print(f"model at {setting.corner}: jitter figures are estimates from .noise, not simulated")
    print("stage  t_dmax_ps (rise fall)   eta (rise fall)   delta_ps (rise fall)")
    for index in range(STAGES):
        print(f"{index:5d}  {stages.t_dmax[index, 0] * 1e12:8.2f} {stages.t_dmax[index, 1] * 1e12:8.2f}"
              f"   {stages.eta[index, 0]:7.4f} {stages.eta[index, 1]:7.4f}"
              f"   {stages.delta[index, 0] * 1e12:8.2f} {stages.delta[index, 1] * 1e12:8.2f}")
    print("state  model_width_ps  model_dnl  ring_width_ps  ring_dnl  worst_ts_error_lsb")
    ring_lsb = figures["ring_lsb_ps"] * 1e-12
    for index in range(STATES):
        print(f"{index:5d}  {state.widths[index] * 1e12:14.2f}  {state.dnl[index]:+9.4f}"
              f"  {ring_widths[index] * 1e12:13.2f}  {ring_widths[index] / ring_lsb - 1:+8.4f}"
              f"  {by_state[index]:18.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    record = {"corner": setting.corner, "figures": figures,
              "t_dmax": stages.t_dmax.tolist(), "eta": stages.eta.tolist(), "delta": stages.delta.tolist(),
              "model_widths": state.widths.tolist(), "ring_widths": ring_widths.tolist()}
    (setting.folder / "model.json").write_text(json.dumps(record, indent=1))


def timestamp_command(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model timestamp",
                                     description="Timestamp error over every hit phase from ring-bench waves")
    parser.add_argument("waves", nargs="+", help="ring_wave.txt of ring-bench runs (mismatch samples too)")
    parser.add_argument("--settle-ns", type=float, default=ring.SETTLE_NS)
    args = parser.parse_args(argv)
    worst = []
    for path in args.waves:
        period, widths = ring.widths_from_waves(path, args.settle_ns)
        phases, errors = precision.timestamp_errors(np.cumsum(widths), period)
        dnl = widths / (period / STATES) - 1.0
        worst.append(errors.max())
        print(f"{path}: lsb {period / STATES * 1e12:.3f} ps, dnl max {np.max(np.abs(dnl)):.4f} LSB, "
              f"timestamp error max {errors.max():.4f} LSB")
    print(f"ts_err_max_lsb = {max(worst):.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "timestamp":
            return timestamp_command(argv[1:])
        if argv:
            raise ModelError(f"unknown arguments {' '.join(argv)}")
        return model_bench()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
