"""Short tests of the dout_read bench's measurement (benches/dout_read.sp): its own .save lines
and .control block run in ngspice on a stand-in whose supply, X and Q are known PWLs."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "dout_read.sp"
VDD = 1.8
# X falls through 50% at 5.6 ns in the read of 0; the read of 1 is sampled at 4.9 ns
T_X = 5.6


def measurement():
    """The deck's .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith(".save")]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def run(delay=0.12, x_one=VDD, q_one=0.0, with_q=True, x_falls=True):
    """X at x_one and Q at q_one until 5 ns; then X falls through 50% at T_X and Q rises through
    50% delay ns later (0.1 ns edges)."""
    x = [(0, x_one), (5.0, x_one), (5.1, VDD)]
    if x_falls:
        x += [(T_X - 0.05, VDD), (T_X + 0.05, 0.0)]
    tq = T_X + delay
    q = [(0, q_one), (5.0, q_one), (5.1, 0.0), (tq - 0.05, 0.0), (tq + 0.05, VDD)]
    lines = ["dout_read stand-in", "Vdd vdd 0 1.8", f"Vx x 0 {pwl(x)}"]
    if with_q:
        lines.append(f"Vq q 0 {pwl(q)}")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", ("t_x_q_ns",))


@pytest.mark.parametrize("delay", [0.06, 0.12, 0.24])
def test_known_delay(delay):
    print(f"dout_read: X to Q {delay} ns")
    figs, out = run(delay=delay)
    assert figs.get("t_x_q_ns") == pytest.approx(delay, abs=0.003), out[-2000:]


@pytest.mark.parametrize("x_one, q_one", [(0.0, 0.0), (VDD, VDD)])
def test_wrong_read_of_one_prints_no_delay(x_one, q_one):
    print(f"dout_read: read of 1 with X at {x_one} V and Q at {q_one} V")
    figs, out = run(x_one=x_one, q_one=q_one)
    assert re.search(r"^t_x_q_ns\s*=", out, re.M) is None, out[-2000:]
    assert "no t_x_q_ns" in out


def test_x_that_never_falls_prints_no_delay():
    print("dout_read: X stays high")
    figs, out = run(x_falls=False)
    assert re.search(r"^t_x_q_ns\s*=", out, re.M) is None, out[-2000:]


def test_missing_q_prints_no_figure():
    print("dout_read: Q missing")
    figs, out = run(with_q=False)
    assert re.search(r"^t_x_q_ns\s*=", out, re.M) is None, out[-2000:]
    assert not figs
