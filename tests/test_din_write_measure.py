"""Short tests of the din_write bench's measurement (benches/din_write.sp): its own .save lines
and .control block run in ngspice on a stand-in whose supply, WDEN and write lines are known PWLs."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "din_write.sp"
VDD = 1.8
# WDEN 50% at 2.2 and 12.2 ns; the write of 1 pulls WBLB low in the first, the write of 0 WBL
# in the second
WDEN_50 = (2.2, 12.2)


def measurement():
    """The deck's .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith(".save")]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def line(t0, t10):
    """A write line at VDD that falls linearly from t0 and crosses 10% of VDD at t10 (ns)."""
    t_end = t0 + (t10 - t0) / 0.9
    return [(0, VDD), (t0, VDD), (t_end, 0.0)]


def run(delay_one=0.25, delay_zero=0.30, with_wbl=True, wden=True):
    """The write of 1 brings WBLB to 10% delay_one ns after WDEN 50%, the write of 0 brings WBL
    there delay_zero ns after; each line starts to fall 50 ps after WDEN 50%."""
    wden_pts = [(0, 0)]
    for t in WDEN_50:
        wden_pts += [(t - 0.05, 0), (t + 0.05, VDD), (t + 4.0, VDD), (t + 4.1, 0)]
    wblb = line(WDEN_50[0] + 0.05, WDEN_50[0] + delay_one) + [(8.0, 0.0), (8.4, VDD)]
    wbl = line(WDEN_50[1] + 0.05, WDEN_50[1] + delay_zero)
    lines = ["din_write stand-in", "Vdd vdd 0 1.8", f"Vwblb wblb 0 {pwl(wblb)}"]
    if wden:
        lines.append(f"Vwden wden 0 {pwl(wden_pts)}")
    if with_wbl:
        lines.append(f"Vwbl wbl 0 {pwl(wbl)}")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", ("t_line_ns",))


def test_known_falls_give_the_slower():
    print("din_write: writes of 1 and 0 at 0.25 and 0.30 ns")
    figs, out = run()
    assert "t_line_ns" in figs, out[-2000:]
    assert figs["t_line_ns"] == pytest.approx(0.30, abs=0.005)


@pytest.mark.parametrize("one, zero", [(0.40, 0.20), (0.20, 0.40)])
def test_worst_in_either_order(one, zero):
    print(f"din_write: writes of 1 and 0 at {one} and {zero} ns")
    figs, out = run(delay_one=one, delay_zero=zero)
    assert figs.get("t_line_ns") == pytest.approx(0.40, abs=0.005), out[-2000:]


def test_missing_line_prints_no_figure():
    print("din_write: WBL never driven")
    figs, out = run(with_wbl=False)
    assert re.search(r"^t_line_ns\s*=", out, re.M) is None, out[-2000:]
    assert not figs


def test_missing_wden_prints_no_figure():
    print("din_write: no WDEN edge")
    figs, out = run(wden=False)
    assert re.search(r"^t_line_ns\s*=", out, re.M) is None, out[-2000:]
    assert not figs
