"""Short tests of the coupling bench's measurement (benches/coupling.sp): its own .control block
runs in ngspice on stand-in RBL, RWL and Q waveforms with known dips."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "coupling.sp"
FIGS = ("coupling_mv", "rbl_low_v", "read_errors")


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(dips, q_high_in=None, with_rwl=True, drift=0.0):
    """RBL sits at 1.20 V and dips by dips[k] volts (k = 0, 1, 2) 1 ns after RWL rises in cycle k;
    Q is low, or high at the end of cycle q_high_in."""
    rbl = [(0, 1.2)]
    rwl = [(0, 0.0)]
    q = [(0, 0.0)]
    for k, dip in enumerate(dips):
        t0 = 11 + 10 * k
        rwl += [(t0 + 1.0, 0.0), (t0 + 1.1, 1.8), (t0 + 5.3, 1.8), (t0 + 5.4, 0.0)]
        v = 1.2 - drift * k
        rbl += [(t0 - 2.0, v), (t0 + 2.0, v), (t0 + 2.5, v - dip), (t0 + 3.0, v)]
        if k == q_high_in:
            q += [(t0 + 4.0, 0.0), (t0 + 4.1, 1.8), (t0 + 6.0, 1.8), (t0 + 6.1, 0.0)]
    pwl = lambda pts: " ".join(f"{t}n {v}" for t, v in pts)
    lines = ["coupling stand-in", ".csparam vh=0.9", f"Vrbl rbl 0 pwl({pwl(rbl)})", f"Vq q 0 pwl({pwl(q)})"]
    if with_rwl:
        lines.append(f"Vrwl rwl1 0 pwl({pwl(rwl)})")
    lines += [".save v(rbl) v(q) v(rwl1)", control_block(), ".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_known_dip_either_write_cycle():
    for dips in ([0.010, 0.040, 0.020], [0.010, 0.020, 0.040]):
        figs, out = run(dips)
        assert abs(figs["coupling_mv"] - 30.0) < 0.5, (dips, out[-2000:])
        assert abs(figs["rbl_low_v"] - 1.16) < 0.001, out[-2000:]
        assert figs["read_errors"] == 0


def test_no_extra_dip_reads_zero():
    figs, _ = run([0.020, 0.020, 0.020])
    assert abs(figs["coupling_mv"]) < 0.5


def test_drifting_precharge_level_is_not_coupling():
    # each cycle starts 30 mV lower with the same 20 mV fall: no write effect
    figs, out = run([0.020, 0.020, 0.020], drift=0.030)
    assert abs(figs["coupling_mv"]) < 0.5, out[-2000:]
    figs, _ = run([0.020, 0.050, 0.020], drift=0.030)
    assert abs(figs["coupling_mv"] - 30.0) < 0.5


def test_wrong_q_counted():
    figs, _ = run([0.01, 0.01, 0.01], q_high_in=1)
    assert figs["read_errors"] == 1


def test_missing_wordline_gives_no_figure():
    figs, out = run([0.01, 0.04, 0.02], with_rwl=False)
    assert "coupling_mv" not in figs
    # the transient ran and RWL's edges were not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert {"tw1", "tw2", "tw3"} <= failed_measures(out), out[-2000:]
