"""Short tests of the top's generator: every block is fed from its group's supply."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "cells"))
import gen_nailrf as gen  # noqa: E402

RAILS = list(gen.SPLIT_SUPPLIES.values())


def test_split_top_feeds_every_block_from_a_group():
    print("split top: each instance's supply is a group's rail")
    text = gen.netlist("nailrf_split", gen.SPLIT_SUPPLIES)
    blocks = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(blocks) == 10 + 1 + 2 + 16 + 3 * 16
    assert {words[-3] for words in blocks} == set(RAILS)


def test_block_in_no_group_is_refused():
    print("a block placed with an unknown group stops the generator")
    top = gen.Top(gen.SPLIT_SUPPLIES)
    with pytest.raises(SystemExit):
        top.block("XSPARE", "A B", "dout", "spare")


def test_literal_supply_is_refused():
    print("a block written with a literal VDD in the split top stops the generator")
    good = "XDO0 X0 PREX_B LAT Q0 VDD_DOUT VSS dout"
    gen.check_supplies([good], RAILS)
    with pytest.raises(SystemExit):
        gen.check_supplies([good, "XDO1 X1 PREX_B LAT Q1 VDD VSS dout"], RAILS)


def test_wires_reach_the_macro_nets():
    print("the straps' instance names the macro's nets under the bench's instance")
    line = gen.wires_instance()
    words = line.split()
    assert words[0] == "XWIRES" and words[-1] == "nailrf_wires" and words[-2] == "0"
    assert "CLK" in words and "xdut.RBL15" in words and "xdut.WP1_3" in words
    assert len(words) - 3 == len(gen.wire_nets())
