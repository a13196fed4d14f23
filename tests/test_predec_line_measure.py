"""Short tests of the predec_line bench's measurement (benches/predec_line.sp): its own .save
lines and .control block run in ngspice on a stand-in whose A0, P0_0 and P0_1 are known PWLs."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "predec_line.sp"
FIGS = ("t_addr_p_rise_ns", "t_addr_p_fall_ns", "t_addr_p_ns")
VDD = 1.8
# A0's 50% points: rises at 2.05 ns, falls at 6.05 ns
A_RISE, A_FALL = 2.05, 6.05


def measurement():
    """The deck's .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith(".save")]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def edge(t, v0, v1):
    """A 100 ps ramp from v0 to v1 whose 50% point is at t ns."""
    return f"{t - 0.05:.3f}n {v0} {t + 0.05:.3f}n {v1}"


def run(p1_rise, p0_fall, p0_rise, p1_fall, drop=None):
    """Delays (ns) from A0's edge: P0_1 rises and P0_0 falls after A0 rises, P0_0 rises and P0_1
    falls after A0 falls. `drop` leaves one source out."""
    src = {
        "a0": f"Va0 a0 0 pwl(0 0 {edge(A_RISE, 0, VDD)} {edge(A_FALL, VDD, 0)})",
        "p0_1": f"Vp1 p0_1 0 pwl(0 0 {edge(A_RISE + p1_rise, 0, VDD)} {edge(A_FALL + p1_fall, VDD, 0)})",
        "p0_0": f"Vp0 p0_0 0 pwl(0 {VDD} {edge(A_RISE + p0_fall, VDD, 0)} {edge(A_FALL + p0_rise, 0, VDD)})",
    }
    lines = ["predec_line stand-in", f"Vdd vdd 0 {VDD}"]
    lines += [v for k, v in src.items() if k != drop]
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_known_delays():
    figs, out = run(0.30, 0.46, 0.40, 0.25)
    assert figs["t_addr_p_rise_ns"] == pytest.approx(0.40, abs=0.003), out[-2000:]
    assert figs["t_addr_p_fall_ns"] == pytest.approx(0.46, abs=0.003)
    assert figs["t_addr_p_ns"] == pytest.approx(0.46, abs=0.003)


def test_each_worst_in_the_other_order():
    figs, out = run(0.60, 0.15, 0.20, 0.35)
    assert figs["t_addr_p_rise_ns"] == pytest.approx(0.60, abs=0.003), out[-2000:]
    assert figs["t_addr_p_fall_ns"] == pytest.approx(0.35, abs=0.003)
    assert figs["t_addr_p_ns"] == pytest.approx(0.60, abs=0.003)


@pytest.mark.parametrize("drop", ["a0", "p0_0", "p0_1"])
def test_missing_signal_prints_no_figure(drop):
    figs, out = run(0.30, 0.46, 0.40, 0.25, drop=drop)
    assert not figs, out[-2000:]
    assert re.search(r"^t_addr_p_ns\s*=", out, re.M) is None
