# =====================================================================
# spice.py : ngspice runs and netlists for the model
# =====================================================================
"""Runs the model's decks through ngspice with sign-off's header and cell netlist."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import ModelError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_post  # noqa: E402  (the ring bench's own wave reader and state decoder)

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find|no such command", re.I | re.M)


class Setting:
    """What sign-off hands a command bench: header, cell netlists, run folder, corner."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set; the model runs as a sign-off command bench") from None
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ.get("SIGNOFF_VDD", "nan"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.cells = cell_names(self.netlist.read_text())

    def deck(self, name, body):
        """Writes a deck that takes the corner's models and the listed cells."""
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        return path

    def start(self, name, body):
        path = self.deck(name, body)
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        return Run(self, name, process, log)

    def run_all(self, decks, at_once=2):
        """Runs (name, body) decks, at most two ngspice at a time; returns their logs by name."""
        waiting, running, logs = list(decks), [], {}
        while waiting or running:
            while waiting and len(running) < at_once:
                running.append(self.start(*waiting.pop(0)))
            for run in list(running):
                if run.done():
                    logs[run.name] = run.finish()
                    running.remove(run)
            time.sleep(0.05)
        return logs


class Run:
    def __init__(self, setting, name, process, log):
        self.setting, self.name, self.process, self.log = setting, name, process, log

    def done(self):
        return self.process.poll() is not None

    def finish(self):
        self.log.close()
        text = (self.setting.folder / f"{self.name}.log").read_text(errors="replace")
        found = ERROR.search(text)
        if self.process.returncode != 0 or found:
            reason = found.group(0) if found else f"exit code {self.process.returncode}"
            raise ModelError(f"ngspice failed on {self.name}: {reason} (see {self.name}.log)")
        return text


def cpu_seconds():
    """CPU time of this process and every ngspice it waited for."""
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def cell_names(text):
    return [match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)]


def values(text, names):
    """The 'name = number' lines of an ngspice log, for every name asked; all must be there."""
    found = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
        try:
            found[name] = float(match[-1])
        except (IndexError, ValueError):
            raise ModelError(f"no value of {name} in the log") from None
    return found


def read_waves(path):
    try:
        return ring_post.read_waves(str(path))
    except ring_post.WaveError as error:
        raise ModelError(str(error)) from error


# ---------------------------------------------------------------------
# wiring of an extracted ring core
# ---------------------------------------------------------------------
CAPACITOR = re.compile(r"^\s*c\S*\s+(\S+)\s+(\S+)\s+(?:c\s*=\s*)?([0-9.eE+-]+[a-zA-Z]*)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def subckt_body(text, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    return match.group(1) if match else None


def number(word):
    """A SPICE value such as 1.2f, 3e-15 or 0.5fF, in farads."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[afpnum])?f?", word.lower())
    if not match:
        raise ModelError(f"unparsed capacitance {word}")
    scale = {"meg": 1e6, **SCALE}.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def net_capacitance(body):
    """Capacitance on each net from the plain capacitors of a netlist body (a coupling
    capacitor counts on both of its nets, as if the other side were still)."""
    total = {}
    for line in body.splitlines():
        match = CAPACITOR.match(line)
        if match:
            value = number(match.group(3))
            for net in (match.group(1).lower(), match.group(2).lower()):
                total[net] = total.get(net, 0.0) + value
    return total
