#!/usr/bin/env python3
# =====================================================================
# logic_power.py : synthesised logic power from Liberty and a VCD
# =====================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY_V = 1.2
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(Exception):
    pass


# ---------------------------------------------------------------------
# VCD
# ---------------------------------------------------------------------

class Vcd:
    def __init__(self):
        self.timescale = None          # seconds per VCD time unit
        self.scopes = {}               # scope path -> {reference: (code, width, msb, lsb)}
        self.changes = {}              # code -> [(time, value)]
        self.first_time = None
        self.last_time = None


def _skip_to_end(tokens, i):
    while i < len(tokens) and tokens[i] != "$end":
        i += 1
    if i == len(tokens):
        raise PowerError("VCD: section without $end")
    return i + 1


def read_vcd(path):
    try:
        with open(path, "r", encoding="ascii") as handle:
            tokens = handle.read().split()
    except FileNotFoundError:
        raise PowerError(f"VCD not found: {path}")
    except (UnicodeDecodeError, OSError) as error:
        raise PowerError(f"VCD unreadable: {error}")

    vcd = Vcd()
    scope = []
    widths = {}
    i = 0

    # header
    while True:
        if i >= len(tokens):
            raise PowerError("VCD: no $enddefinitions")
        token = tokens[i]
        if token == "$timescale":
            end = _skip_to_end(tokens, i)
            text = "".join(tokens[i + 1:end - 1])
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not match:
                raise PowerError(f"VCD: bad timescale '{text}'")
            vcd.timescale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            i = end
        elif token == "$scope":
            if i + 3 >= len(tokens) or tokens[i + 3] != "$end":
                raise PowerError("VCD: bad $scope")
            scope.append(tokens[i + 2])
            vcd.scopes.setdefault("/".join(scope), {})
            i += 4
        elif token == "$upscope":
            if not scope or i + 1 >= len(tokens) or tokens[i + 1] != "$end":
                raise PowerError("VCD: bad $upscope")
            scope.pop()
            i += 2
        elif token == "$var":
            end = _skip_to_end(tokens, i)
            fields = tokens[i + 1:end - 1]
            if len(fields) < 4 or not fields[1].isdigit() or not scope:
                raise PowerError(f"VCD: bad $var {' '.join(fields)}")
            kind, width, code, reference = fields[0], int(fields[1]), fields[2], fields[3]
            msb, lsb = width - 1, 0
            rest = "".join(fields[4:])
            if rest:
                match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", rest)
                if not match:
                    raise PowerError(f"VCD: bad range {rest}")
                msb = int(match.group(1))
                lsb = int(match.group(2)) if match.group(2) is not None else msb
                if abs(msb - lsb) + 1 != width:
                    raise PowerError(f"VCD: range {rest} against width {width}")
            if kind != "real":
                vcd.scopes["/".join(scope)][reference] = (code, width, msb, lsb)
                widths[code] = width
                vcd.changes.setdefault(code, [])
            i = end
        elif token == "$enddefinitions":
            i = _skip_to_end(tokens, i)
            break
        elif token in ("$date", "$version", "$comment"):
            i = _skip_to_end(tokens, i)
        else:
            raise PowerError(f"VCD: unexpected '{token[:20]}' in the header")

    if vcd.timescale is None:
        raise PowerError("VCD: no $timescale")
    if not widths:
        raise PowerError("VCD: no signals")

    # value changes
    time = None
    while i < len(tokens):
        token = tokens[i]
        i += 1
        if token[0] == "#":
            if not token[1:].isdigit():
                raise PowerError(f"VCD: bad time '{token[:20]}'")
            new_time = int(token[1:])
            if time is not None and new_time < time:
                raise PowerError("VCD: time goes backwards")
            time = new_time
            if vcd.first_time is None:
                vcd.first_time = time
            vcd.last_time = time
            continue
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            i = _skip_to_end(tokens, i)
            continue
        if token[0] in "bBrR":
            if i >= len(tokens):
                raise PowerError("VCD: vector value without a signal")
            value, code = token[1:].lower(), tokens[i]
            i += 1
            if token[0] in "rR":
                continue
            if not value or not re.fullmatch(r"[01xz]+", value):
                raise PowerError(f"VCD: bad vector value '{token[:20]}'")
        elif token[0] in "01xzXZ":
            value, code = token[0].lower(), token[1:]
        else:
            raise PowerError(f"VCD: bad value change '{token[:20]}'")
        if code not in widths:
            raise PowerError(f"VCD: undeclared signal '{code}'")
        width = widths[code]
        if len(value) > width:
            raise PowerError(f"VCD: {len(value)} bits for a {width}-bit signal")
        if len(value) < width:
            value = value.rjust(width, value[0] if value[0] in "xz" else "0")
        # values ahead of the first time stamp (Icarus's parameters) are initial
        vcd.changes[code].append((-1 if time is None else time, value))

    if vcd.first_time is None:
        raise PowerError("VCD: no time stamps")
    return vcd


def bit_activity(changes, position, start, stop):
    """Transitions between 0 and 1, and time high, of one bit in [start, stop]."""
    transitions = 0
    high = 0
    known = 0
    level = None
    since = start
    for time, value in changes:
        if time > stop:
            break
        bit = value[position]
        if time > since:
            if level == "1":
                high += time - since
            if level in ("0", "1"):
                known += time - since
            since = time
        if bit in "01":
            if level in ("0", "1") and bit != level and time >= start:
                transitions += 1
            level = bit
        elif level is None:
            level = bit
    if level == "1":
        high += stop - since
    if level in ("0", "1"):
        known += stop - since
    duty = high / known if known > 0 else 0.5
    return transitions, duty


def rising_edges(changes, start, stop):
    count = 0
    level = None
    for time, value in changes:
        if time > stop:
            break
        if value[0] in "01":
            if level == "0" and value[0] == "1" and time >= start:
                count += 1
            level = value[0]
    return count


def bit_names(reference, width, msb, lsb):
    """Signal bits as (name, position in the value string)."""
    if width == 1 and msb == lsb == 0:
        return [(reference, 0)]
    step = -1 if msb >= lsb else 1
    return [(f"{reference}[{index}]", position)
            for position, index in enumerate(range(msb, lsb + step, step))]


# ---------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------

def _block_end(text, brace):
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise PowerError("Liberty: unbalanced braces")


def liberty_defaults_fixed(text):
    """OpenSTA counts a pin's unconditional internal_power group in every
    state, on top of the conditional ones. In Liberty it is the default for
    the states that no when of that pin names, so give it that complement."""
    edits = []
    for pin in re.finditer(r'\bpin\s*\(\s*"?\w+"?\s*\)\s*\{', text):
        end = _block_end(text, pin.end() - 1)
        body = text[pin.end():end]
        if not re.search(r'direction\s*:\s*"?input', body):
            continue
        groups = []
        for group in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", body):
            group_end = _block_end(body, group.end() - 1)
            when = re.search(r'\bwhen\s*:\s*"([^"]*)"', body[group.end():group_end])
            groups.append((group.end(), when.group(1) if when else None))
        conditions = [when for _, when in groups if when]
        if not conditions or len(conditions) == len(groups):
            continue
        complement = "!(" + " + ".join(f"({when})" for when in conditions) + ")"
        for start, when in groups:
            if when is None:
                edits.append((pin.end() + start, f'\n        when : "{complement}";'))
    for position, insert in sorted(edits, reverse=True):
        text = text[:position] + insert + text[position:]
    return text, len(edits)


# ---------------------------------------------------------------------
# Netlist inputs
# ---------------------------------------------------------------------

def netlist_inputs(path, top):
    """Input ports of the top module as (name, msb, lsb), None for a scalar."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise PowerError(f"netlist not found: {path}")
    match = re.search(r"\bmodule\s+\\?" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise PowerError(f"no module {top} in {path}")
    ports = []
    for declaration in re.finditer(r"\binput\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]+);",
                                   match.group(1)):
        for name in declaration.group(3).split(","):
            name = name.strip()
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise PowerError(f"unsupported port name '{name}' in {top}")
            if declaration.group(1) is None:
                ports.append((name, None, None))
            else:
                ports.append((name, int(declaration.group(1)), int(declaration.group(2))))
    if not ports:
        raise PowerError(f"{top} has no inputs")
    return ports


def port_bits(ports):
    bits = []
    for name, msb, lsb in ports:
        if msb is None:
            bits.append(name)
        else:
            step = -1 if msb >= lsb else 1
            bits.extend(f"{name}[{index}]" for index in range(msb, lsb + step, step))
    return bits


# ---------------------------------------------------------------------
# Replay of the run's inputs on the netlist
# ---------------------------------------------------------------------

def find_scope(vcd, bits, wanted):
    if wanted:
        if wanted not in vcd.scopes:
            raise PowerError(f"VCD has no scope {wanted}")
        return wanted
    found = []
    for path, signals in vcd.scopes.items():
        names = set()
        for reference, (_, width, msb, lsb) in signals.items():
            names.update(name for name, _ in bit_names(reference, width, msb, lsb))
        if set(bits) <= names:
            found.append(path)
    if not found:
        raise PowerError("no VCD scope holds every input of the netlist")
    return min(found, key=len)


def input_waves(vcd, scope, bits, start, stop):
    """Changes of each input bit in [start, stop], times from start."""
    where = {}
    for reference, (code, width, msb, lsb) in vcd.scopes[scope].items():
        for name, position in bit_names(reference, width, msb, lsb):
            where[name] = (code, position)
    waves = {}
    for bit in bits:
        code, position = where[bit]
        wave = []
        for time, value in vcd.changes[code]:
            if time > stop:
                break
            level = value[position]
            if wave and wave[-1][1] == level:
                continue
            wave.append((max(time, start) - start, level))
        waves[bit] = wave
    return waves


def replay_bench(top, ports, waves, length, timescale, dump, skip=0):
    unit = next(f"{scale}{name}" for name, value in TIME_UNITS.items()
                for scale in (1, 10, 100) if math.isclose(scale * value, timescale))
    lines = [f"`timescale {unit} / {unit}", "module logic_power_replay;"]
    for name, msb, lsb in ports:
        lines.append(f"  reg {'' if msb is None else f'[{msb}:{lsb}] '}{name};")
    lines.append(f"  {top} dut ({', '.join(f'.{name}({name})' for name, _, _ in ports)});")
    # the netlist runs from the VCD's start, so its registers leave reset
    # as in the run, and only the window is dumped
    lines.append("  initial begin")
    lines.append(f'    $dumpfile("{dump}");')
    if skip > 0:
        lines.append(f"    #{skip};")
    lines.append("    $dumpvars(0, dut);")
    lines.append("  end")
    lines.append("  initial begin")
    events = {}
    for bit, wave in waves.items():
        for time, level in wave:
            events.setdefault(time, []).append((bit, level))
    now = 0
    for time in sorted(events):
        if time > now:
            lines.append(f"    #{time - now};")
            now = time
        for bit, level in events[time]:
            lines.append(f"    {bit} = 1'b{level};")
    lines.append(f"    #{max(skip + length - now, 1)};")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def rising_count(wave, start=0, stop=None):
    return sum(1 for (_, before), (time, after) in zip(wave, wave[1:])
               if before == "0" and after == "1" and time >= start and (stop is None or time <= stop))


# ---------------------------------------------------------------------
# OpenSTA report
# ---------------------------------------------------------------------

def total_power(report):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", report, re.M)
    if not match:
        raise PowerError("no Total row in the power report")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise PowerError(f"unreadable Total row: {match.group(0).strip()}")
    if not all(math.isfinite(value) and value >= 0.0 for value in (internal, switching, leakage, total)):
        raise PowerError(f"bad Total row: {match.group(0).strip()}")
    annotated = re.search(r"^Annotated (\d+) pin activities", report, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("no pin activity annotated from the replay")
    return total, leakage, int(annotated.group(1))


def run(command, environment=None, timeout=1800):
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise PowerError(f"{os.path.basename(command[0])} failed:\n" + (result.stdout + result.stderr)[-2000:])
    return result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description="Liberty power of the synthesised conversion logic")
    parser.add_argument("vcd")
    parser.add_argument("duration_ns", type=float)
    parser.add_argument("--skip-ns", type=float, default=0.0,
                        help="replayed but left out of the figure, from the VCD's start")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build/logic/conv_ctrl.syn.v"))
    parser.add_argument("--top", default="conv_ctrl")
    parser.add_argument("--scope", default=None)
    parser.add_argument("--clocks", default="rclk,div")
    args = parser.parse_args()

    try:
        if not (args.duration_ns > 0.0 and math.isfinite(args.duration_ns)):
            raise PowerError("duration must be positive")
        if not (args.skip_ns >= 0.0 and math.isfinite(args.skip_ns)):
            raise PowerError("skip must not be negative")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise PowerError("PDK_ROOT is not set")
        liberty = os.path.join(pdk, LIBERTY)
        models = [os.path.join(pdk, CELL_MODELS, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
        for path in [liberty] + models:
            if not os.path.isfile(path):
                raise PowerError(f"kit file not found: {path}")

        ports = netlist_inputs(args.netlist, args.top)
        bits = port_bits(ports)
        vcd = read_vcd(args.vcd)
        scope = find_scope(vcd, bits, args.scope)
        start = vcd.first_time
        length = round(args.duration_ns * 1e-9 / vcd.timescale)
        skip = round(args.skip_ns * 1e-9 / vcd.timescale)
        if length < 1:
            raise PowerError("duration shorter than the VCD's time unit")
        waves = input_waves(vcd, scope, bits, start, start + skip + length)

        # Clocks as in the run (mean period over the window), created virtual:
        # OpenSTA gives any pin of a real clock's network that clock's full
        # rate, gated or not, where the replay has every pin's own activity
        clocks = []
        for name in args.clocks.split(","):
            edges = rising_count(waves[name], skip, skip + length) if name in waves else 0
            if edges >= 2:
                period = args.duration_ns / edges
                clocks.append(f"create_clock -name {name} -period {period:.6f}")
        if not clocks:
            clocks.append("create_clock -name idle -period 4.0")

        with tempfile.TemporaryDirectory() as folder:
            bench = os.path.join(folder, "replay.v")
            dump = os.path.join(folder, "replay.vcd")
            image = os.path.join(folder, "replay.vvp")
            with open(bench, "w") as handle:
                handle.write(replay_bench(args.top, ports, waves, length, vcd.timescale, dump, skip))
            run(["iverilog", "-g2012", "-o", image, "-s", "logic_power_replay",
                 os.path.abspath(args.netlist), *models, bench])
            run(["vvp", "-n", image], timeout=3600)

            with open(liberty) as handle:
                fixed, _ = liberty_defaults_fixed(handle.read())
            liberty_copy = os.path.join(folder, os.path.basename(liberty))
            with open(liberty_copy, "w") as handle:
                handle.write(fixed)
            clock_file = os.path.join(folder, "clocks.tcl")
            with open(clock_file, "w") as handle:
                handle.write("\n".join(clocks) + "\n")
            environment = dict(os.environ,
                               LOGIC_POWER_LIB=liberty_copy,
                               LOGIC_POWER_NETLIST=os.path.abspath(args.netlist),
                               LOGIC_POWER_TOP=args.top,
                               LOGIC_POWER_CLOCKS=clock_file,
                               LOGIC_POWER_VCD=dump,
                               LOGIC_POWER_SCOPE="logic_power_replay/dut")
            report = run(["sta", "-no_init", "-exit", os.path.join(ROOT, "flow/logic_power.tcl")], environment)
        if re.search(r"^Error", report, re.M):
            raise PowerError("OpenSTA reported an error:\n" + report[-2000:])
        total, leakage, annotated = total_power(report)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"# {annotated} pins annotated over {args.duration_ns:g} ns of {os.path.basename(args.vcd)} ({scope})")
    print(f"logic_mw = {total * 1e3:.4f}")
    print(f"logic_leak_ua = {leakage / SUPPLY_V * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
