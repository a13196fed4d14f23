"""Short tests of the margin bench's measurement (benches/margin.sp): its own .control block runs
in ngspice on a stand-in whose RBL, RWL1 and y are known PWLs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import run_deck, transient_ran  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "margin.sp"
FIGS = ("margin_mv", "v_pre_v", "v_start_v", "v_settled_v", "v_trip_v", "i_div_ua", "i_trip_ua",
        "i_mn12_trip_ua", "i_mn8_trip_ua")
SLOPE = 0.012   # V/ns, the ramp from 32.5 ns
T_RWL = 12.05   # ns, RWL1 at 50%
# probe currents (A), the keeper's rising by I_MN8_SLOPE (A/ns) along the ramp
I_DIV, I_MN12, I_MN8_SLOPE = 12e-6, 8e-6, 0.1e-6
# the deck's own line when it prints no figure
NO_FIGURE = "margin: no figure printed"


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(v_pre, v_start, v_trip=None, dips=(), rwl=True, y_node="y"):
    """RBL is pulled to 0.2 V by a discharging read from 2 to 6 ns, holds v_pre from 10 ns to the
    end of precharge (11.3 ns), lands on v_start at RWL 50% and ramps down from 32.5 ns; each dip
    (t_ns, v) pulls it to v at t_ns for 0.2 ns. y rises where the ramp passes v_trip (never when
    v_trip is None). rwl=False keeps RWL1 low; y_node names the probe's node. The probes' ammeters
    carry I_DIV until 11.5 ns and none after it, I_MN12 throughout and a ramp from 0 at 32.5 ns
    by I_MN8_SLOPE."""
    pts = [(0, 1.8), (2.0, 1.8), (3.0, 0.2), (6.0, 0.2), (10.0, v_pre), (11.3, v_pre),
           (T_RWL, v_start)]
    for t, v in dips:
        pts += [(t - 0.2, v_start), (t, v), (t + 0.2, v_start)]
    pts += [(32.5, v_start), (95.0, v_start - SLOPE * 62.5)]
    lines = ["margin stand-in", ".csparam vh=0.9",
             "Vrbl rbl 0 pwl(" + " ".join(f"{t}n {v:.4f}" for t, v in sorted(pts)) + ")",
             "Vrwl rwl1 0 pwl(0 0 12.0n 0 12.1n 1.8 95n 1.8)" if rwl else "Vrwl rwl1 0 0",
             # PRE_B rises at both CLK rises, the second ending precharge at 11.3 ns
             "Vpreb preb 0 pwl(0 0 1.25n 0 1.35n 1.8 7.0n 1.8 7.1n 0 11.25n 0 11.35n 1.8)",
             ".subckt probe"]
    if v_trip is None:
        lines.append(f"Vy {y_node} 0 0")
    else:
        t = 32.5 + (v_start - v_trip) / SLOPE
        lines.append(f"Vy {y_node} 0 pwl(0 0 {t - 0.1:.4f}n 0 {t + 0.1:.4f}n 1.8 95n 1.8)")
    lines += [".ends", ".subckt col", "Xsense probe", ".ends", "X1 col",
              "Vi6 a6 0 0", f"I6 0 a6 pwl(0 {I_DIV} 11.5n {I_DIV} 11.6n 0)",
              "Vi12 a12 0 0", f"I12 0 a12 {I_MN12}",
              "Vi8 a8 0 0", f"I8 0 a8 pwl(0 0 32.5n 0 95n {I_MN8_SLOPE * 62.5:.4g})",
              ".save v(rbl) v(rwl1) v(preb) v(x1.xsense.y) i(vi6) i(vi12) i(vi8)", control_block(), ".end"]
    return run_deck("\n".join(lines) + "\n", FIGS)


def test_margin_from_the_settled_level():
    print("margin: RBL 1.20 V at the end of precharge, 1.15 V after the hand-over, trip 1.00 V")
    figs, out = run(1.20, 1.15, 1.00)
    assert abs(figs["margin_mv"] - 150.0) < 2.0, out[-2000:]
    assert abs(figs["v_pre_v"] - 1.20) < 1e-3 and abs(figs["v_start_v"] - 1.15) < 2e-3
    assert abs(figs["v_settled_v"] - 1.15) < 1e-3
    assert abs(figs["v_trip_v"] - 1.00) < 2e-3


def test_currents_at_the_end_of_precharge_and_at_the_trip():
    print("margin: divider 12 uA in precharge; at the trip (12.5 ns into the ramp) 8 + 1.25 uA")
    for v_trip in (1.00, 0.94):
        figs, out = run(1.20, 1.15, v_trip)
        t_ramp = (1.15 - v_trip) / SLOPE
        assert abs(figs["i_div_ua"] - 12.0) < 0.01, out[-2000:]
        assert abs(figs["i_mn12_trip_ua"] - 8.0) < 0.01
        assert abs(figs["i_mn8_trip_ua"] - 0.1 * t_ramp) < 0.02
        assert abs(figs["i_trip_ua"] - (8.0 + 0.1 * t_ramp)) < 0.02


def test_dip_inside_the_settling_window_is_the_level():
    print("margin: a dip to 1.08 V 19 ns after RWL, beside one to 1.10 V at 20 ns")
    for dips in ([(T_RWL + 19.0, 1.08), (T_RWL + 10.0, 1.10)], [(T_RWL + 10.0, 1.08), (T_RWL + 19.0, 1.10)]):
        figs, out = run(1.20, 1.15, 1.00, dips=dips)
        assert abs(figs["margin_mv"] - 80.0) < 2.0, (dips, out[-2000:])
        assert abs(figs["v_settled_v"] - 1.08) < 1e-3


def test_dip_after_the_window_is_not_counted():
    print("margin: a dip to 1.05 V 20.3 ns after RWL, after the window and before the ramp")
    figs, out = run(1.20, 1.15, 1.00, dips=[(T_RWL + 20.3, 1.05)])
    assert abs(figs["margin_mv"] - 150.0) < 2.0, out[-2000:]


def test_margin_from_the_precharge_level_when_that_is_lower():
    print("margin: RBL 1.12 V at the end of precharge, 1.25 V after the hand-over")
    figs, out = run(1.12, 1.25, 1.00)
    assert abs(figs["margin_mv"] - 120.0) < 2.0, out[-2000:]
    assert abs(figs["v_settled_v"] - 1.12) < 1e-3


def test_no_trip_prints_no_figure():
    print("margin: y never trips")
    figs, out = run(1.20, 1.15, None)
    assert not figs, out[-2000:]
    assert transient_ran(out) and NO_FIGURE in out, out[-2000:]


def test_missing_node_prints_no_figure():
    print("margin: RWL1 never rises, then y under another name")
    figs, out = run(1.20, 1.15, 1.00, rwl=False)
    assert not figs, out[-2000:]
    assert transient_ran(out) and NO_FIGURE in out, out[-2000:]
    figs, out = run(1.20, 1.15, 1.00, y_node="yy")
    assert not figs, out[-2000:]
    assert transient_ran(out) and NO_FIGURE in out, out[-2000:]
