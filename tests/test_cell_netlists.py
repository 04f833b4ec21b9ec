# =====================================================================
# test_cell_netlists.py : each xschem leaf cell's netlist (build/cells,
# written by `make cells`) is the same circuit as its reference in
# tests/cases/cell_netlists: the same ports in the same order, the same
# devices with the same parameters and the same nets on the same pins.
# Nets xschem names itself (net1, net2, ...) are numbered in drawing
# order, so they are compared by the device pins they join.
#
# Run alone, `python3 tests/test_cell_netlists.py` prints each cell's
# differences.
# =====================================================================

import glob
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
REFS = os.path.join(ROOT, "tests", "cases", "cell_netlists")
BUILT = os.path.join(ROOT, "build", "cells")
AUTO_NET = re.compile(r"^net\d+$")
PARAM = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")


def parse(text, name):
    """The cell's ports and {device: (nets, model, params)}; anything
    else than comments, the .subckt line, devices and .ends fails."""
    ports, devices, ends = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        where = "%s line %d: %r" % (name, number, line)
        if words[0].lower() == ".subckt":
            if ports is not None or len(words) < 2:
                raise ValueError("second or empty .subckt, " + where)
            ports = (words[1], tuple(words[2:]))
        elif words[0].lower() == ".ends":
            ends = True
        elif ports is not None and not ends and words[0][0] in "XxMmCcRr":
            first = next((i for i, w in enumerate(words) if "=" in w), len(words))
            params = words[first:]
            if first < 3 or not all(PARAM.match(p) for p in params):
                raise ValueError("unparsed device, " + where)
            if words[0] in devices:
                raise ValueError("device named twice, " + where)
            devices[words[0]] = (tuple(words[1:first - 1]), words[first - 1],
                                 tuple(sorted(params)))
        else:
            raise ValueError("unparsed line, " + where)
    if ports is None or not ends or not devices:
        raise ValueError("%s: no .subckt, no .ends or no devices" % name)
    return ports, devices


def canonical(ports, devices):
    """Sorted lines 'device net net ... model params', each net xschem
    named itself replaced by the device pins it joins."""
    joins = {}
    for dev, (nets, _, _) in devices.items():
        for pin, net in enumerate(nets):
            if AUTO_NET.match(net):
                joins.setdefault(net, []).append("%s.%d" % (dev, pin))
    rename = {net: "{" + ",".join(sorted(pins)) + "}" for net, pins in joins.items()}
    lines = []
    for dev, (nets, model, params) in devices.items():
        named = [rename.get(n, n) for n in nets]
        lines.append(" ".join([dev] + named + [model] + list(params)))
    head = ".subckt %s %s" % (ports[0], " ".join(ports[1]))
    return [head] + sorted(lines)


def read(path):
    if not os.path.isfile(path):
        raise FileNotFoundError("no netlist " + path)
    with open(path) as f:
        return canonical(*parse(f.read(), os.path.basename(path)))


def differences(reference, built):
    """Lines only in the reference (-) and only in the built netlist (+)."""
    ref, new = read(reference), read(built)
    return (["- " + l for l in ref if l not in new]
            + ["+ " + l for l in new if l not in ref])


def cells():
    return sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(ROOT, "cells", "*.sch")))


# --- the cells -------------------------------------------------------

def test_every_cell_has_a_reference():
    refs = sorted(os.path.basename(p)[:-6] for p in glob.glob(os.path.join(REFS, "*.spice")))
    assert cells() and refs == cells()


@pytest.mark.parametrize("cell", cells())
def test_cell_is_the_reference_circuit(cell):
    diff = differences(os.path.join(REFS, cell + ".spice"), os.path.join(BUILT, cell + ".spice"))
    assert diff == [], "\n".join(diff)


# --- the check itself ------------------------------------------------

LATCH = os.path.join(REFS, "latch.spice")


def _variant(tmp_path, old, new, count=1):
    text = open(LATCH).read()
    assert text.count(old) >= count
    path = tmp_path / "latch.spice"
    path.write_text(text.replace(old, new, count))
    return str(path)


def test_the_reference_equals_itself():
    assert differences(LATCH, LATCH) == []


def test_device_order_and_auto_net_numbers_do_not_matter(tmp_path):
    lines = open(LATCH).read().splitlines()
    body = [l for l in lines if l.startswith("X")]
    other = [l for l in lines if not l.startswith("X")]
    text = "\n".join(other[:-1] + body[::-1] + other[-1:]).replace("net1", "net7")
    path = tmp_path / "latch.spice"
    path.write_text(text)
    assert differences(LATCH, str(path)) == []


def test_a_swapped_pin_fails():
    # the committed case: drain and source of the tail device exchanged
    path = os.path.join(ROOT, "tests", "cases", "cell_netlist_faults", "latch_swapped_tail.spice")
    diff = differences(LATCH, path)
    assert len(diff) == 2
    assert "- XMT t g vss vss sg13_lv_nmos l=0.13u m=1 ng=1 w=0.6u" in diff
    assert "+ XMT vss g t vss sg13_lv_nmos l=0.13u m=1 ng=1 w=0.6u" in diff


def test_a_swapped_gate_pair_fails(tmp_path):
    # the write pair's gates exchanged: the same nets, on other pins
    text = open(LATCH).read().replace("XMWp y an t", "XMWp y ap t").replace("XMWn yb ap t", "XMWn yb an t")
    path = tmp_path / "latch.spice"
    path.write_text(text)
    assert len(differences(LATCH, str(path))) == 4


def test_an_auto_net_moved_to_another_pin_fails(tmp_path):
    # the clocked output pull-up's source no longer on the gate device
    path = _variant(tmp_path, "XMOPp q y net1 vdda", "XMOPp q y net2 vdda")
    assert differences(LATCH, path) != []


def test_a_changed_parameter_fails(tmp_path):
    assert differences(LATCH, _variant(tmp_path, "w=0.6u l=0.13u", "w=0.6u l=0.14u")) != []


def test_a_missing_device_fails(tmp_path):
    assert differences(LATCH, _variant(tmp_path, "XC1 q vss cparasitic C=5f\n", "")) != []


def test_a_changed_port_order_fails(tmp_path):
    assert differences(LATCH, _variant(tmp_path, ".subckt latch dp dn", ".subckt latch dn dp")) != []


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        differences(LATCH, str(tmp_path / "latch.spice"))


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError):
        differences(LATCH, _variant(tmp_path, "XC1 q vss cparasitic C=5f", "XC1 q vss cparasitic C="))
    with pytest.raises(ValueError):
        differences(LATCH, _variant(tmp_path, ".ends", "+ w=1u\n.ends"))


def test_an_empty_file_fails(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text("")
    with pytest.raises(ValueError):
        differences(LATCH, str(path))


if __name__ == "__main__":
    status = 0
    for cell in cells():
        try:
            diff = differences(os.path.join(REFS, cell + ".spice"), os.path.join(BUILT, cell + ".spice"))
        except (OSError, ValueError) as err:
            diff = ["! %s" % err]
        print("%-8s %s" % (cell, "same circuit" if not diff else "DIFFERS"))
        for line in diff:
            print("    " + line)
        status |= bool(diff)
    sys.exit(status)
