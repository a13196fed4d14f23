"""Short tests of the startup bench's measurement (benches/startup.sp): its own .save lines and
.control block run in ngspice on a stand-in whose RBL and sense node u are known PWLs."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import failed_measures, run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "startup.sp"
FIGS = ("settle_ns", "v_final_v", "v_5ns_v", "u_5ns_v", "u_40ns_v")


def measurement():
    """The deck's .save lines and .control block."""
    text = DECK.read_text()
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    return saves + [text[text.index(".control"):text.index(".endc") + len(".endc")]]


def run(rbl, with_rbl=True):
    """RBL through the PWL points `rbl` (ns, V); u (inside x1.xsense) 0.4 V throughout."""
    lines = ["startup stand-in", ".param vdd=1.8",
             ".subckt sense_standin", "Vu u 0 0.4", ".ends",
             ".subckt column_standin", "Xsense sense_standin", ".ends",
             "X1 column_standin"]
    if with_rbl:
        lines.append("Vrbl rbl 0 pwl(" + " ".join(f"{t}n {v}" for t, v in rbl) + ")")
    lines += measurement() + [".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


# RBL rings above its final 1.10 V, comes back, then creeps up through 1.09 V (within 10 mV of
# 1.10 V) at 6 ns: 1.08 V at 5 ns, 1.10 V at 7 ns
SETTLES_AT_6 = [(0, 0), (2, 1.2), (3.5, 1.0), (5, 1.08), (7, 1.10), (40, 1.10)]


def test_settle_is_the_last_crossing_into_the_band():
    figs, out = run(SETTLES_AT_6)
    assert set(figs) == set(FIGS), out[-2000:]
    assert abs(figs["settle_ns"] - 6.0) < 0.02
    assert abs(figs["v_final_v"] - 1.10) < 1e-3
    assert abs(figs["v_5ns_v"] - 1.08) < 1e-3
    assert abs(figs["u_5ns_v"] - 0.4) < 1e-3 and abs(figs["u_40ns_v"] - 0.4) < 1e-3


def test_late_settle():
    # the same approach moved 12 ns later: settles at 18 ns, three times as late
    late = [(0, 0), (2, 1.2), (3.5, 1.0), (17, 1.08), (19, 1.10), (40, 1.10)]
    figs, out = run(late)
    assert abs(figs["settle_ns"] - 18.0) < 0.02, out[-2000:]


def test_missing_rbl_prints_no_settle():
    figs, out = run(SETTLES_AT_6, with_rbl=False)
    assert re.search(r"^settle_ns\s*=", out, re.M) is None, out[-2000:]
    assert "settle_ns" not in figs
    # the transient ran and RBL's levels were not found: not a deck that failed to load
    assert transient_ran(out), out[-2000:]
    assert {"vfin", "tlast"} <= failed_measures(out), out[-2000:]
