"""Short tests of the margin bench's measurement (benches/margin.sp): its own .control block runs
in ngspice on a stand-in whose RBL, RWL1 and y are known PWLs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "margin.sp"
FIGS = ("margin_mv", "v_pre_v", "v_start_v", "v_trip_v")
SLOPE = 0.03   # V/ns, the ramp from 12.5 ns


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(v_pre, v_start, v_trip=None):
    """RBL holds v_pre to 11.3 ns, lands on v_start by 11.5 ns, ramps down from 12.5 ns; y rises
    where the ramp passes v_trip (never when v_trip is None)."""
    lines = ["margin stand-in", ".csparam vh=0.9",
             f"Vrbl rbl 0 pwl(0 {v_pre} 11.3n {v_pre} 11.5n {v_start} 12.5n {v_start} "
             f"40n {v_start - SLOPE * 27.5:.4f})",
             "Vrwl rwl1 0 pwl(0 0 12.0n 0 12.1n 1.8 40n 1.8)",
             ".subckt probe", "Vy y 0 pwl(%s)", ".ends", ".subckt col", "Xsense probe", ".ends",
             "X1 col"]
    if v_trip is None:
        lines[lines.index("Vy y 0 pwl(%s)")] = "Vy y 0 pwl(0 0 40n 0)"
    else:
        t = 12.5 + (v_start - v_trip) / SLOPE
        lines[lines.index("Vy y 0 pwl(%s)")] = f"Vy y 0 pwl(0 0 {t - 0.1:.4f}n 0 {t + 0.1:.4f}n 1.8 40n 1.8)"
    lines += [".save v(rbl) v(rwl1) v(x1.xsense.y)", control_block(), ".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_margin_from_the_level_after_the_hand_over():
    figs, out = run(1.20, 1.15, 1.00)
    assert abs(figs["margin_mv"] - 150.0) < 2.0, out[-2000:]
    assert abs(figs["v_pre_v"] - 1.20) < 1e-3 and abs(figs["v_start_v"] - 1.15) < 1e-3
    assert abs(figs["v_trip_v"] - 1.00) < 2e-3


def test_margin_from_the_precharge_level_when_that_is_lower():
    figs, out = run(1.20, 1.25, 1.00)
    assert abs(figs["margin_mv"] - 200.0) < 2.0, out[-2000:]


def test_no_trip_prints_no_margin():
    figs, out = run(1.20, 1.15, None)
    assert "margin_mv" not in figs and "v_trip_v" not in figs
