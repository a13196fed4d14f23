"""Short tests of the column_read bench's measurement (benches/column_read.sp): its own .csparam
and .save lines and .control block run in ngspice on a stand-in whose X is a known PWL."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "column_read.sp"
VDD = 1.8
# reads of 0, 1, 0, 1 (rows 1, 0, 15, 14): X high, low, high, low at the end of each access
# phase (6.2, 16.2, 26.2, 36.2 ns); X precharged high again from 6.8 ns into every cycle
EXPECTED = (1, 0, 1, 0)


def measurement():
    """The deck's .csparam and .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith((".csparam", ".save"))]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def run(wrong=(), with_x=True):
    """X of each read at its expected level, or the other one for the reads in `wrong`."""
    pts = [(0, VDD)]
    for k, high in enumerate(EXPECTED):
        t0 = 10 * k
        end = VDD if high ^ (k in wrong) else 0.0
        pts += [(t0 + 2.4, VDD), (t0 + 2.9, end), (t0 + 6.8, end), (t0 + 7.0, VDD)]
    lines = ["column_read stand-in", ".param vdd=1.8"]
    if with_x:
        lines.append("Vx x 0 pwl(" + " ".join(f"{t}n {v}" for t, v in pts) + ")")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", ("read_errors",))


def test_right_reads_give_no_error():
    figs, out = run()
    assert figs == {"read_errors": 0}, out[-2000:]


@pytest.mark.parametrize("k", range(4))
def test_one_wrong_x_counts_once(k):
    figs, out = run(wrong=(k,))
    assert figs == {"read_errors": 1}, out[-2000:]


def test_two_wrong_reads_count_twice():
    figs, _ = run(wrong=(0, 3))
    assert figs == {"read_errors": 2}


def test_missing_x_prints_no_figure():
    figs, out = run(with_x=False)
    assert re.search(r"^read_errors\s*=", out, re.M) is None, out[-2000:]
    assert not figs
    # the transient ran and X's levels were not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert {"xa", "xb", "xc", "xd"} <= failed_measures(out), out[-2000:]
