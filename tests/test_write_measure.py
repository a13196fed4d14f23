"""Short tests of the write bench's measurement (benches/write.sp): its own .save and .tran lines
and .control block run in ngspice on a stand-in whose wordline, phase line, write bitlines and
cell nodes are known PWLs."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "write.sp"
FIGS = ("t_write_ns", "write_errors", "wbl_recover_ns")
VDD = 1.8
# write k: CLK rise at 5, 15, 25 ns, WWL 50% 0.65 ns later, cell sampled at 10, 20, 30 ns
STARTS = (5.0, 15.0, 25.0)
WWL_50 = 0.65


def measurement():
    """The deck's .save and .tran lines and its .control block."""
    text = DECK.read_text()
    keep = [line for line in text.splitlines() if line.startswith((".save", ".tran"))]
    return keep + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in points) + ")"


def run(flips=(6.05, 16.15, 25.95), with_q5=True, wrong_cell=None):
    """Cell 5 crosses VDD/2 at flips[k] ns (rise, fall, rise; 0.1 ns edges), starting at 0; the
    other cells hold the deck's end states (even 1, odd 0) unless wrong_cell holds the other one.
    PREW_B falls at 10.35, 20.35, 30.35 ns (50%); WBL dips while each write drives it and comes
    back from 10.4 to 10.8 ns (90% at 10.76 ns, 0.41 ns after PREW_B)."""
    wwl, prew, wbl, q5 = [(0, 0)], [(0, 0)], [(0, VDD)], [(0, 0)]
    level = 0.0
    for start, flip in zip(STARTS, flips):
        t = start + WWL_50
        wwl += [(t - 0.05, 0), (t + 0.05, VDD), (start + 5.0, VDD), (start + 5.1, 0)]
        prew += [(start, 0), (start + 0.1, VDD), (start + 5.3, VDD), (start + 5.4, 0)]
        wbl += [(start + 0.8, VDD), (start + 1.0, 0), (start + 5.4, 0), (start + 5.8, VDD)]
        q5 += [(flip - 0.05, level), (flip + 0.05, VDD - level)]
        level = VDD - level
    lines = ["write stand-in", ".param vdd=1.8", "Vdd vdd 0 1.8",
             f"Vwwl wwl5 0 {pwl(wwl)}", f"Vprew prew_b 0 {pwl(prew)}",
             f"Vwbl wbl 0 {pwl(wbl)}", f"Vwblb wblb 0 {VDD}"]
    if with_q5:
        lines.append(f"Vq5 q5 0 {pwl(sorted(q5))}")
    for c in range(16):
        if c != 5:
            v = VDD if c % 2 == 0 else 0.0
            lines.append(f"Vq{c} q{c} 0 {VDD - v if c == wrong_cell else v}")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_known_writes():
    figs, out = run()
    assert set(figs) == set(FIGS), out[-2000:]
    # the slowest of 0.40, 0.50 and 0.30 ns after WWL 50%
    assert abs(figs["t_write_ns"] - 0.50) < 0.01
    assert figs["write_errors"] == 0
    assert abs(figs["wbl_recover_ns"] - 0.41) < 0.01


def test_slowest_write_first_or_last():
    for flips in [(6.05 + 0.5, 16.15, 25.95), (6.05, 16.15, 25.95 + 0.6)]:
        figs, out = run(flips)
        slowest = max(f - s - WWL_50 for f, s in zip(flips, STARTS))
        assert abs(figs["t_write_ns"] - slowest) < 0.01, (flips, out[-2000:])
        assert figs["write_errors"] == 0


def test_write_outside_its_phase_is_not_counted():
    # write 1 lands at 12 ns, after its phase's sample at 10 ns: an error, and no write time
    figs, out = run((12.0, 16.15, 25.95))
    assert figs["write_errors"] == 1, out[-2000:]
    assert re.search(r"^t_write_ns\s*=", out, re.M) is None
    assert "no t_write_ns" in out
    # write 3 lands at 24 ns, before its phase starts: no error at its sample, still no time
    figs, out = run((6.05, 16.15, 24.0))
    assert figs["write_errors"] == 0, out[-2000:]
    assert re.search(r"^t_write_ns\s*=", out, re.M) is None


def test_wrong_neighbour_counts():
    figs, _ = run(wrong_cell=6)
    assert figs["write_errors"] == 1
    assert abs(figs["t_write_ns"] - 0.50) < 0.01


def test_missing_cell_node_prints_no_figure():
    figs, out = run(with_q5=False)
    assert re.search(r"^(t_write_ns|write_errors)\s*=", out, re.M) is None, out[-2000:]
    assert "t_write_ns" not in figs and "write_errors" not in figs
    # the deck's own line, after a transient that ran
    assert transient_ran(out), out[-2000:]
    assert "write: a write did not complete" in out, out[-2000:]
    assert "q5" in failed_measures(out), out[-2000:]
