"""Short tests of the colread bench's measurement (benches/colread.sp): its own .control block
runs in ngspice on a stand-in of the two columns (others storing 1, others storing 0) whose RBL,
RVG, RWL0, MN10's gate and Q are known PWLs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "colread.sp"
FIGS = ("swing_v", "swing_one_v", "swing_zero_v", "v_rel_v", "v_pre_v", "t_rwl_q_ns",
        "read_errors")
V_PRE = 1.2


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def column(suffix, instance, low, q_delay=0.45, q_end_wrong=False):
    """One column: reads of 1 with RWL0 50% at 12.05 and 22.05 ns; RBL falls from V_PRE to `low`
    in 0.6 ns and is precharged back after CLK fall; MN10's gate falls 0.3 ns after RWL (RBL then
    halfway down); Q rises q_delay after RWL and, with q_end_wrong, is low from 15.1 to 22.5 ns
    (wrong at the end of the first read of 1 only)."""
    rbl, rwl, g10 = ["0 %g" % V_PRE], ["0 0"], ["0 1.8"]
    for t0 in (12.05, 22.05):
        rbl += [f"{t0}n {V_PRE}", f"{t0 + 0.6:.2f}n {low}", f"{t0 + 4.7:.2f}n {low}",
                f"{t0 + 5.5:.2f}n {V_PRE}"]
        rwl += [f"{t0 - 0.05:.2f}n 0", f"{t0 + 0.05:.2f}n 1.8", f"{t0 + 4.25:.2f}n 1.8",
                f"{t0 + 4.35:.2f}n 0"]
        g10 += [f"{t0 + 0.25:.2f}n 1.8", f"{t0 + 0.35:.2f}n 0", f"{t0 + 4.8:.2f}n 0",
                f"{t0 + 4.9:.2f}n 1.8"]
    tq = 12.05 + q_delay
    q = ["0 0", f"{tq - 0.05:.3f}n 0", f"{tq + 0.05:.3f}n 1.8"]
    q += ["15n 1.8", "15.1n 0", "22.5n 0", "22.6n 1.8", "30n 1.8"] if q_end_wrong else ["30n 1.8"]
    return [f"Vrbl{suffix} rbl{suffix} 0 pwl({' '.join(rbl)})",
            f"Vrvg{suffix} rvg{suffix} 0 pwl(0 0 12.35n 0 13n 0.2 30n 0.2)",
            f"Vrwl{suffix} rwl0{suffix} 0 pwl({' '.join(rwl)})",
            f"Vq{suffix} q{suffix} 0 pwl({' '.join(q)})",
            f".subckt probe{suffix}", f"Vg g10 0 pwl({' '.join(g10)})", ".ends",
            f".subckt col{suffix}", f"Xsense probe{suffix}", ".ends", f"{instance} col{suffix}"]


def run(low_one, low_zero, **zero_kw):
    lines = ["colread stand-in", ".csparam vh=0.9"]
    lines += column("", "X1", low_one) + column("_z", "X3", low_zero, **zero_kw)
    lines += [control_block(), ".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_swing_is_the_worse_background_in_either_order():
    figs, out = run(0.60, 0.45)
    assert abs(figs["swing_v"] - 0.75) < 2e-3, out[-2000:]
    assert abs(figs["swing_one_v"] - 0.60) < 2e-3 and abs(figs["swing_zero_v"] - 0.75) < 2e-3
    figs, _ = run(0.45, 0.60)
    assert abs(figs["swing_v"] - 0.75) < 2e-3 and abs(figs["swing_one_v"] - 0.75) < 2e-3


def test_access_on_the_background_of_ones_and_no_errors():
    figs, out = run(0.60, 0.45, q_delay=0.90)
    assert abs(figs["t_rwl_q_ns"] - 0.45) < 5e-3, out[-2000:]
    assert figs["read_errors"] == 0
    # MN10's gate falls halfway down the bitline
    assert abs(figs["v_pre_v"] - V_PRE) < 1e-3
    assert abs(figs["v_rel_v"] - (V_PRE + 0.45) / 2) < 0.02


def test_wrong_q_on_the_background_of_zeros_counts():
    figs, out = run(0.60, 0.45, q_end_wrong=True)
    assert figs["read_errors"] == 1, out[-2000:]
