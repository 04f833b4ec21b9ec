# =====================================================================
# supply_post.py : IP power, analog transient plus logic by Liberty
# =====================================================================
"""Adds the analog supply figure that the deck printed to the logic's Liberty
figure for the same run, and prints each part and the sum.

active:  analog_mw (VDDA, from the transient) + logic_mw  -> power_mw
standby: analog_ua (VDDA, from the transient) + logic_leak_ua -> pd_ua
The logic's figure comes from flow/logic_power.py on the VCD that the
logic wrote in the run, over the same window as the analog average.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


class SupplyError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SupplyError(f"unparsed figure line: {line!r}") from error
    return found


def need(found, name, source):
    if name not in found:
        raise SupplyError(f"no '{name} = number' in {source}")
    return found[name]


def logic_figures(vcd, skip_ns, duration_ns):
    command = [sys.executable, os.path.join(ROOT, "flow", "logic_power.py"), vcd,
               f"{duration_ns:g}", "--skip-ns", f"{skip_ns:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SupplyError(f"logic_power failed: {result.stderr.strip() or result.stdout.strip()}")
    return figures(result.stdout)


def combine(mode, analog, logic):
    if mode == "active":
        parts = {"analog_mw": need(analog, "analog_mw", "run.log"),
                 "logic_mw": need(logic, "logic_mw", "the logic's power")}
        parts["power_mw"] = parts["analog_mw"] + parts["logic_mw"]
    else:
        parts = {"analog_ua": need(analog, "analog_ua", "run.log"),
                 "logic_leak_ua": need(logic, "logic_leak_ua", "the logic's power")}
        parts["pd_ua"] = parts["analog_ua"] + parts["logic_leak_ua"]
    for name, value in parts.items():
        if value < 0:
            raise SupplyError(f"{name} is negative ({value:g})")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["active", "standby"])
    parser.add_argument("--from-ns", type=float, required=True, help="start of the averaging window")
    parser.add_argument("--to-ns", type=float, required=True, help="end of the averaging window")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not 0 <= args.from_ns < args.to_ns:
            raise SupplyError("the window must start at or after 0 and end after it starts")
        try:
            with open(os.path.join(folder, "run.log")) as handle:
                analog = figures(handle.read())
        except OSError as error:
            raise SupplyError(f"cannot read run.log: {error}") from error
        logic = logic_figures(os.path.join(folder, "conv_ctrl.vcd"), args.from_ns, args.to_ns - args.from_ns)
        parts = combine(args.mode, analog, logic)
    except SupplyError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
