# =====================================================================
# make_plots.py : datasheet plots from a sign-off run's model records
# =====================================================================
"""Draws the datasheet's model plots from the model.json records and model
logs that a run of the model bench leaves in its folders:

  state-widths.png   the 18 state widths at tt, model against the ring
  lsb-corner.png     LSB at each corner, model against the ring
  ts-error-state.png worst timestamp error of a hit in each state, per corner

Every figure is from the schematic cells until the ring core is extracted;
the plots say so in their titles.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
STATES = 18
TABLE_HEAD = "state  model_width_ps  model_dnl  ring_width_ps  ring_dnl  worst_ts_error_lsb"


class PlotError(Exception):
    pass


def find_records(run):
    """model.json and the log beside it for each corner, by the record's own corner name."""
    found = {}
    for path in sorted(Path(run).rglob("model.json")):
        try:
            record = json.loads(path.read_text())
            corner = record["corner"]
        except (OSError, ValueError, KeyError) as error:
            raise PlotError(f"{path}: unreadable model record ({error})") from error
        found[corner] = (record, path.parent)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no model record for {', '.join(missing)} under {run}")
    return found


def worst_by_state(folder):
    """The worst_ts_error_lsb column of the model's state table, from the run's log."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.exists():
            lines = path.read_text().splitlines()
            break
    else:
        raise PlotError(f"no model log in {folder}")
    try:
        start = lines.index(TABLE_HEAD) + 1
    except ValueError as error:
        raise PlotError(f"{folder}: the model log has no state table") from error
    worst = []
    for line in lines[start:start + STATES]:
        fields = line.split()
        try:
            if len(fields) != 6 or not re.fullmatch(r"\d+", fields[0]):
                raise ValueError(line)
            worst.append(float(fields[5]))
        except ValueError as error:
            raise PlotError(f"{folder}: unreadable state line: {line!r}") from error
    if len(worst) != STATES:
        raise PlotError(f"{folder}: the state table has {len(worst)} lines")
    return worst


def plot_widths(records, out):
    record = records["tt"][0]
    model = [w * 1e12 for w in record["model_widths"]]
    ring = [w * 1e12 for w in record["ring_widths"]]
    if len(model) != STATES or len(ring) != STATES:
        raise PlotError("the tt record does not hold 18 state widths")
    states = range(STATES)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.bar([s - 0.2 for s in states], ring, width=0.4, label="ring, simulated")
    axes.bar([s + 0.2 for s in states], model, width=0.4, label="model")
    axes.set_xlabel("state")
    axes.set_ylabel("width (ps)")
    axes.set_title("State widths at tt, schematic cells")
    axes.set_xticks(list(states))
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "state-widths.png")
    plt.close(figure)


def plot_lsb(records, out):
    model = [records[c][0]["figures"]["lsb_ps"] for c in CORNERS]
    ring = [records[c][0]["figures"]["ring_lsb_ps"] for c in CORNERS]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    positions = range(len(CORNERS))
    axes.bar([p - 0.2 for p in positions], ring, width=0.4, label="ring, simulated")
    axes.bar([p + 0.2 for p in positions], model, width=0.4, label="model")
    axes.axhline(50, color="black", linewidth=0.8, linestyle="--", label="limit, 50 ps")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("LSB (ps)")
    axes.set_title("LSB against corner, schematic cells")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lsb-corner.png")
    plt.close(figure)


def plot_ts_error(records, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        axes.plot(range(STATES), worst_by_state(records[corner][1]), marker="o", markersize=3, label=corner)
    axes.axhline(1.5, color="black", linewidth=0.8, linestyle="--", label="limit, 1.5 LSB")
    axes.set_xlabel("state of the hit")
    axes.set_ylabel("worst |error| (LSB)")
    axes.set_title("Model timestamp error over hit phase, schematic cells")
    axes.set_xticks(list(range(STATES)))
    axes.set_ylim(0, 1.7)
    axes.legend(loc="lower right", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "ts-error-state.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run that includes the model bench at every corner")
    parser.add_argument("--out", default="docs/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        records = find_records(args.run)
        for corner in CORNERS:
            for name in ("lsb_ps", "ring_lsb_ps"):
                if name not in records[corner][0].get("figures", {}):
                    raise PlotError(f"the {corner} record has no {name}")
        out.mkdir(parents=True, exist_ok=True)
        plot_widths(records, out)
        plot_lsb(records, out)
        plot_ts_error(records, out)
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
