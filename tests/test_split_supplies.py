# =====================================================================
# test_split_supplies.py : tests of the per-block supply copy of the core
# =====================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import split_supplies  # noqa: E402

CORE = """.subckt core en a b
+ vdda vss
xring   b_p0 b_n0 pd rst rstb vdda vss ring
xla0    b_p0 b_n0 ga qa0 pd vdda vss latch
xlb0    b_p0 b_n0
+ gb qb0 pd vdda vss latch
xwpd    pd    vss cparasitic C=12f
.ends core
"""


def test_each_block_gets_its_own_supply():
    text, used = split_supplies.split(CORE)
    assert used == ["v_ring", "v_latch_a", "v_latch_b"]
    assert "xring b_p0" not in text  # lines are rewritten, not copied
    assert "rstb v_ring vss ring" in text
    assert "pd v_latch_a vss latch" in text
    assert "gb qb0 pd v_latch_b vss latch" in text  # continuation joined
    assert ".subckt core en a b vdda vss v_ring v_latch_a v_latch_b" in text
    assert "xwpd    pd    vss cparasitic" in text


def test_the_real_core_splits_into_every_block():
    path = os.path.join(os.path.dirname(__file__), "..", "spice", "core.sp")
    _, used = split_supplies.split(open(path).read())
    assert len(used) == len(set(s for _, s in split_supplies.BLOCKS))


def test_a_block_without_vdda_fails():
    with pytest.raises(ValueError):
        split_supplies.split(CORE.replace("ga qa0 pd vdda vss", "ga qa0 pd vss"))


def test_no_core_fails():
    with pytest.raises(ValueError):
        split_supplies.split("* nothing here\n")
