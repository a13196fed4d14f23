"""Short tests of the rowdrv_wl bench's measurement (benches/rowdrv_wl.sp): its own .save lines
and .control block run in ngspice on a stand-in whose RSELB and far-end RWL are known PWLs."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "rowdrv_wl.sp"
FIGS = ("t_selb_rwl_rise_ns", "t_selb_rwl_fall_ns", "t_selb_rwl_ns")
VDD = 1.8
# RSELB 50% points: falls at 2.2 ns (REN high), rises at 6.4 ns (REN low)
SELB_FALL, SELB_RISE = 2.2, 6.4


def measurement():
    """The deck's .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith(".save")]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def edge(t, v0, v1):
    """A 100 ps ramp from v0 to v1 whose 50% point is at t ns."""
    return f"{t - 0.05:.3f}n {v0} {t + 0.05:.3f}n {v1}"


def run(rise_delay, fall_delay, with_rwl=True, with_selb=True):
    """RWL rises rise_delay after RSELB falls and falls fall_delay after RSELB rises (ns)."""
    lines = ["rowdrv_wl stand-in", f"Vdd vdd 0 {VDD}"]
    if with_selb:
        lines += [".subckt selb_stand_in",
                  f"Vs rselb 0 pwl(0 {VDD} {edge(SELB_FALL, VDD, 0)} {edge(SELB_RISE, 0, VDD)})",
                  ".ends", "Xdut selb_stand_in"]
    if with_rwl:
        lines.append(f"Vw rwl15 0 pwl(0 0 {edge(SELB_FALL + rise_delay, 0, VDD)} "
                     f"{edge(SELB_RISE + fall_delay, VDD, 0)})")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_known_delays():
    figs, out = run(0.10, 0.13)
    assert figs["t_selb_rwl_rise_ns"] == pytest.approx(0.10, abs=0.003), out[-2000:]
    assert figs["t_selb_rwl_fall_ns"] == pytest.approx(0.13, abs=0.003)
    assert figs["t_selb_rwl_ns"] == pytest.approx(0.13, abs=0.003)


def test_worst_is_the_rise_when_it_is_slower():
    figs, out = run(0.24, 0.06)
    assert figs["t_selb_rwl_ns"] == pytest.approx(0.24, abs=0.003), out[-2000:]
    assert figs["t_selb_rwl_fall_ns"] == pytest.approx(0.06, abs=0.003)


@pytest.mark.parametrize("missing", ["rwl", "selb"])
def test_missing_signal_prints_no_figure(missing):
    figs, out = run(0.10, 0.13, with_rwl=missing != "rwl", with_selb=missing != "selb")
    assert not figs, out[-2000:]
    assert re.search(r"^t_selb_rwl_ns\s*=", out, re.M) is None


def test_wordline_that_never_falls_prints_no_figure():
    lines = ["rowdrv_wl stand-in", f"Vdd vdd 0 {VDD}", ".subckt selb_stand_in",
             f"Vs rselb 0 pwl(0 {VDD} {edge(SELB_FALL, VDD, 0)} {edge(SELB_RISE, 0, VDD)})",
             ".ends", "Xdut selb_stand_in", f"Vw rwl15 0 pwl(0 0 {edge(2.3, 0, VDD)})"]
    figs, out = run_deck("\n".join(lines + measurement() + [".end"]) + "\n", FIGS)
    assert not figs, out[-2000:]
