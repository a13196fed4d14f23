"""Tests of the d_cosim deck generator: the self-test's port order read from its RTL."""
import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
_spec = importlib.util.spec_from_file_location("gen_bist_spice", os.path.join(BENCHES, "gen_bist_spice.py"))
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def read_case(name):
    with open(os.path.join(HERE, "cases", name)) as f:
        return f.read()


def test_ports_known_answer():
    ports = gen.rtl_ports(read_case("bist_ports.sv"))
    assert ports == [("input", "CLK", 1), ("input", "RA_I", 4), ("input", "WE_I", 1),
                     ("output", "D", 16), ("output", "DONE", 1)]


def test_nodes_most_significant_bit_first():
    ports = gen.rtl_ports(read_case("bist_ports.sv"))
    assert gen.cosim_nodes(ports, "input") == ["d_clk", "d_ra_i3", "d_ra_i2", "d_ra_i1", "d_ra_i0", "d_we_i"]
    outputs = gen.cosim_nodes(ports, "output")
    assert outputs[0] == "d_d15" and outputs[15] == "d_d0" and outputs[16] == "d_done"


def test_order_follows_the_header():
    # the same ports declared in another order give another node order
    text = read_case("bist_ports.sv").replace(
        "    input  logic [3:0]  RA_I,\n    input  logic        WE_I,\n",
        "    input  logic        WE_I,\n    input  logic [3:0]  RA_I,\n")
    assert gen.cosim_nodes(gen.rtl_ports(text), "input")[:3] == ["d_clk", "d_we_i", "d_ra_i3"]


def test_garbled_header_fails():
    with pytest.raises(ValueError):
        gen.rtl_ports(read_case("bist_ports_garbled.sv"))


def test_missing_module_fails():
    with pytest.raises(ValueError):
        gen.rtl_ports("module other (input logic A);\nendmodule\n")


def test_real_rtl_counts():
    # 45 input bits (CLK, RST_N, TEST_EN, the user's port, Q) and 36 output bits
    assert len(gen.BIST_INPUTS) == 45 and len(gen.BIST_OUTPUTS) == 36
    assert gen.BIST_INPUTS[:3] == ["d_clk", "d_rst_n", "d_test_en"]


def test_deck_is_current():
    with open(os.path.join(BENCHES, "bist_spice.sp")) as f:
        assert f.read() == gen.deck()
