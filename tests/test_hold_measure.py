"""Short tests of the hold bench's measurement (benches/hold.sp): its own .csparam and .save lines
and .control block run in ngspice on a stand-in whose RBL and Q are known PWLs."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "hold.sp"
FIGS = ("output_errors", "droop_mv", "v_pre_v", "handover_mv")


def measurement():
    """The deck's .csparam and .save lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith((".csparam", ".save"))]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def run(q_rise_ns=None, q_peak=1.8, rbl_low=1.05, with_q=True):
    """RBL at 1.12 V, handed over to 1.10 V by RWL rise (2.05 ns), drooping to rbl_low at 6 ns and
    back by 6.3 ns; Q low throughout, or rising to q_peak at q_rise_ns and staying there."""
    rbl = f"0 1.12 1.3n 1.12 2.0n 1.10 2.1n 1.10 6n {rbl_low} 6.3n 1.10 7.5n 1.10"
    lines = ["hold stand-in", ".param vdd=1.8", f"Vrbl rbl 0 pwl({rbl})"]
    if with_q:
        q = "0 0" if q_rise_ns is None else (
            f"0 0 {q_rise_ns - 0.05:.3f}n 0 {q_rise_ns + 0.05:.3f}n {q_peak}")
        lines.append(f"Vq q 0 pwl({q})")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_held_q_and_known_droop():
    figs, out = run()
    assert set(figs) == set(FIGS), out[-2000:]
    assert figs["output_errors"] == 0
    assert abs(figs["droop_mv"] - 50.0) < 0.5
    assert abs(figs["v_pre_v"] - 1.12) < 1e-3
    assert abs(figs["handover_mv"] - 20.0) < 0.5


def test_deeper_droop():
    figs, _ = run(rbl_low=0.95)
    assert abs(figs["droop_mv"] - 150.0) < 0.5


def test_flipped_q_counts():
    # Q through VDD/2 in the access phase, or only at the end of the run's steps
    for t in (3.0, 7.0):
        figs, out = run(q_rise_ns=t)
        assert figs["output_errors"] == 1, (t, out[-2000:])
    # a rise to 0.8 V stays under VDD/2
    figs, _ = run(q_rise_ns=3.0, q_peak=0.8)
    assert figs["output_errors"] == 0


def test_missing_q_prints_no_figure():
    figs, out = run(with_q=False)
    assert re.search(r"^output_errors\s*=", out, re.M) is None, out[-2000:]
    assert not figs
    # the transient ran and Q's peak was not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert "qmax" in failed_measures(out), out[-2000:]
