"""Short tests of the sense and dout decks' measurements (benches/model_sense.sp and
model_dout.sp): each deck's own .control block runs in ngspice on stand-in waves with known
crossings."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
SENSE_FIGS = ("t_rwl", "t_trip", "t_x", "t_q", "t_rel", "v_rel", "q_first", "t_y20", "t_y50",
              "t_y80", "i_end", "q_cell")
DOUT_FIGS = ("q_first", "t_prex", "t_lat", "t_x", "t_q")


def measures(name, fields):
    """The deck's .csparam lines and .control block, its fields filled in."""
    text = (BENCHES / name).read_text()
    block = "\n".join(re.findall(r"^\.csparam .*$", text, re.M)) + "\n"
    block += text[text.index(".control"):text.index(".endc") + len(".endc")]
    for key, value in fields.items():
        block = block.replace("@%s@" % key, value)
    return block


def pwl(name, node, points):
    return "V%s %s 0 pwl(%s)" % (name, node, " ".join("%gn %g" % p for p in points))


def sense_stand_in(y_points, x_fall=12.50):
    """RWL0 at 50% at 11.50 ns, RBL from 1.1 V through 0.9 V at 11.80 ns, MN10's gate falls at
    12.20 ns, X falls at x_fall and Q rises at 12.80 ns; y follows y_points."""
    lines = ["model_sense stand-in", ".param vdd=1.8",
             pwl("rwl", "rwl0", [(0, 0), (11.45, 0), (11.55, 1.8)]),
             pwl("rbl", "rbl", [(0, 1.1), (11.7, 1.1), (11.9, 0.7), (16.5, 0.7)]),
             pwl("x", "x", [(0, 1.8), (x_fall - 0.05, 1.8), (x_fall + 0.05, 0)]),
             pwl("q", "q", [(0, 0), (12.75, 0), (12.85, 1.8)]),
             "Iw 0 nw pwl(0 0 11.5n 0 11.6n 50u)", "Vm_wl nw 0 0",
             "Ir 0 nr 0", "Vm_ref nr 0 0",
             ".subckt probe", pwl("y", "y", y_points),
             pwl("g", "g10", [(0, 1.8), (12.15, 1.8), (12.25, 0)]), ".ends",
             ".subckt col", "Xsense probe", ".ends", "Xrd col",
             measures("model_sense.sp", {"V_TRIP": "0.9"}), ".end"]
    return "\n".join(lines) + "\n"


def test_sense_deck_reads_x_and_y_after_a_bump():
    # y lifted to 0.5 V and back as SE_B falls, then its rise from 0.1 V at 12.0 to 1.8 V at
    # 12.4 ns: 20, 50 and 80% at 12.0612, 12.1882 and 12.3153 ns
    y = [(0, 0), (11.3, 0), (11.4, 0.5), (11.6, 0.1), (12.0, 0.1), (12.4, 1.8)]
    figs, out = run_deck(sense_stand_in(y), SENSE_FIGS)
    assert figs["t_trip"] == pytest.approx(11.80e-9, abs=1e-12), out[-2000:]
    assert figs["t_x"] == pytest.approx(12.50e-9, abs=1e-12)
    assert figs["t_q"] == pytest.approx(12.80e-9, abs=1e-12)
    assert figs["t_y20"] == pytest.approx(12.0612e-9, abs=1e-12)
    assert figs["t_y50"] == pytest.approx(12.1882e-9, abs=1e-12)
    assert figs["t_y80"] == pytest.approx(12.3153e-9, abs=1e-12)


def test_sense_deck_prints_no_y_figure_when_y_stays_low():
    y = [(0, 0), (11.3, 0), (11.4, 0.5), (11.6, 0.1), (16.5, 0.1)]
    figs, out = run_deck(sense_stand_in(y), SENSE_FIGS)
    assert "t_y50" not in figs and "t_y80" not in figs
    # the transient ran and y's crossings were not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert {"t_y50", "t_y80"} <= failed_measures(out), out[-2000:]


def dout_stand_in(x_fall, q_rise):
    """PREX_B rises at 11.30 ns, LAT at 11.50 ns; X falls and Q rises at the given times (ns)."""
    lines = ["model_dout stand-in", ".param vdd=1.8",
             pwl("prex", "prex", [(0, 0), (11.25, 0), (11.35, 1.8)]),
             pwl("lat", "lat", [(0, 0), (11.45, 0), (11.55, 1.8)]),
             pwl("x", "x", [(0, 1.8), (x_fall - 0.05, 1.8), (x_fall + 0.05, 0)]),
             pwl("q", "q", [(0, 0), (q_rise - 0.05, 0), (q_rise + 0.05, 1.8)]),
             measures("model_dout.sp", {}), ".end"]
    return "\n".join(lines) + "\n"


def test_dout_deck_known_crossings():
    figs, out = run_deck(dout_stand_in(12.05, 12.35), DOUT_FIGS)
    assert figs["t_x"] == pytest.approx(12.05e-9, abs=1e-12), out[-2000:]
    assert figs["t_q"] == pytest.approx(12.35e-9, abs=1e-12)
    assert figs["t_lat"] == pytest.approx(11.50e-9, abs=1e-12)
    assert figs["t_prex"] == pytest.approx(11.30e-9, abs=1e-12)
    assert figs["q_first"] == pytest.approx(0.0, abs=1e-6)


def test_dout_deck_prints_no_q_when_q_stays_low():
    figs, out = run_deck(dout_stand_in(12.05, 20.0), DOUT_FIGS)
    assert "t_q" not in figs
    assert transient_ran(out), out[-2000:]
    assert "t_q" in failed_measures(out), out[-2000:]
