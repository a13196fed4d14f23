"""Short tests of the standby bench's measurements (benches/gen_benches.py, standby_deck): known
currents stand for each block group's supply current."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_benches as gb  # noqa: E402
from spicerun import run_deck, transient_ran  # noqa: E402

GROUPS = list(gb.SPLIT_SUPPLIES)
# each group's current in uA, all different, so two groups swapped are caught
KNOWN_UA = {"registers": 1.0, "din": 2.0, "ctrl": 3.0, "predec": 4.0, "rowdrv": 5.0,
            "columns": 204.8, "dout": 7.0}
FIGS = ("standby_ua", "standby_drift_pct", "standby_column_ua") + tuple(f"standby_{g}_ua" for g in GROUPS)


def stand_in(group_ua=KNOWN_UA, step_ua=0.0, drop_group=None):
    """Each group's port draws group_ua through its ammeter; the columns draw step_ua more from
    250 ns on, inside the first averaging window; drop_group leaves out that group's ammeter."""
    def dut():
        lines = []
        for group, rail in gb.SPLIT_SUPPLIES.items():
            lines.append(f"Vsup_{group} VDD {rail} 0" if group != drop_group else f"Rshort_{group} VDD {rail} 0.001")
            if group == "columns":
                ua = group_ua[group]
                lines.append(f"Iload_{group} {rail} 0 pwl(0 {ua}u 250n {ua}u 250.1n {ua + step_ua}u)")
            else:
                lines.append(f"Iload_{group} {rail} 0 {group_ua[group]}u")
        return lines
    return dut


def run(dut):
    return run_deck(gb.standby_deck(dut), FIGS)


def test_known_standby_and_split():
    print("standby: known group currents, total 226.8 uA, 12.8 uA a column")
    figs, out = run(stand_in())
    assert abs(figs["standby_ua"] - 226.8) < 0.05, out[-2000:]
    assert abs(figs["standby_column_ua"] - 12.8) < 0.005
    for g in GROUPS:
        assert abs(figs[f"standby_{g}_ua"] - KNOWN_UA[g]) < 0.005, g
    assert abs(figs["standby_drift_pct"]) < 0.01


def test_current_still_moving_shows_as_drift():
    print("standby: the columns draw 10 uA more from 250 ns, half of the first window")
    figs, out = run(stand_in(step_ua=10.0))
    # late window 236.8 uA, early 231.8 uA: 5 / 236.8 of the late one
    assert abs(figs["standby_ua"] - 236.8) < 0.05, out[-2000:]
    assert abs(figs["standby_drift_pct"] - 100 * 5.0 / 236.8) < 0.02


def test_missing_group_prints_no_split():
    print("standby: the ctrl group's ammeter left out")
    figs, out = run(stand_in(drop_group="ctrl"))
    assert transient_ran(out), out[-2000:]
    assert "standby: no split printed" in out, out[-2000:]
    assert not any(f"standby_{g}_ua" in figs for g in GROUPS) and "standby_column_ua" not in figs
    assert abs(figs["standby_ua"] - 226.8) < 0.05
