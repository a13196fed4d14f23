"""Short tests of the holdlong bench's measurement (benches/holdlong.sp): its own .control block
runs in ngspice on a stand-in whose latch input XB and bitline are known PWLs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "holdlong.sp"


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(xb_rise_ns=None, with_xb=True):
    """XB (inside instance x2) rises at CLK rise (1 ns) + xb_rise_ns, or never; RBL droops
    50 mV over the first 100 ns after 2.1 ns."""
    lines = ["holdlong stand-in", ".csparam vh=0.9", "Vrbl rbl 0 pwl(0 1.2 2.1n 1.2 102.1n 1.15 2u 1.15)"]
    if with_xb:
        lines.append(".subckt fake p")
        pts = "0 0 2u 0" if xb_rise_ns is None else (
            f"0 0 {1 + xb_rise_ns - 0.5:.3f}n 0 {1 + xb_rise_ns + 0.5:.3f}n 1.8 2u 1.8")
        lines.append(f"V1 xb 0 pwl({pts})")
        lines.append("R1 xb p 1k")
        lines.append(".ends")
        lines.append("X2 xbtop fake")
    lines.append(".save v(rbl) v(x2.xb)")
    lines.append(control_block())
    lines.append(".end")
    return run_deck("\n".join(lines) + "\n", ("q_held_ns", "droop_mv_per_us"))


def test_flip_time_and_droop_rate():
    figs, out = run(700.0)
    assert abs(figs["q_held_ns"] - 700.0) < 1.0, out[-2000:]
    assert abs(figs["droop_mv_per_us"] - 500.0) < 5.0   # 50 mV in 0.1 us


def test_early_flip_not_taken_for_late():
    figs, _ = run(30.0)
    assert abs(figs["q_held_ns"] - 30.0) < 1.0


def test_no_flip_holds_the_whole_run():
    figs, _ = run(None)
    assert figs["q_held_ns"] == 1999


def test_missing_node_gives_no_figure():
    figs, out = run(with_xb=False)
    assert "q_held_ns" not in figs
    # the transient ran and the latch node's peak was not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert "xbmax" in failed_measures(out), out[-2000:]
