"""Short tests of the power bench's measurements (benches/gen_benches.py, power_deck): resistors
of known value stand for the supply current of each block group, and known Q waveforms for the
macro's outputs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_benches as gb  # noqa: E402
from spicerun import run_deck  # noqa: E402

VDD = 1.8
GROUPS = list(gb.SPLIT_SUPPLIES)
# power of each group's load, all different, so two groups swapped are caught
KNOWN_MW = {"registers": 0.05, "din": 0.25, "ctrl": 0.10, "predec": 0.15, "rowdrv": 0.20,
            "columns": 0.40, "dout": 0.30}
FIGS = ("avg_power_mw", "q_hold_errors", "split_sum_mw") + tuple(f"p_{g}_mw" for g in GROUPS)


def stand_in(group_mw=KNOWN_MW, outside_mw=0.0, flip=None, drop_bit=None, drop_group=None):
    """Each group's port loaded by a resistor drawing group_mw at 1.8 V through its ammeter, VDD
    itself by outside_mw; Q{b} shows the last word read from the middle of each read cycle on;
    flip = (cycle, bit) inverts Q in that non-read cycle; drop_group leaves out that group's
    ammeter."""
    def dut(s, reads):
        lines = []
        for group, rail in gb.SPLIT_SUPPLIES.items():
            if group != drop_group:
                lines.append(f"Vsup_{group} VDD {rail} 0")
            lines.append(f"Rload_{group} {rail} 0 {VDD ** 2 / group_mw[group]:.6g}k")
        if outside_mw:
            lines.append(f"Routside VDD 0 {VDD ** 2 / outside_mw:.6g}k")
        for b in range(gb.N_BITS):
            if b == drop_bit:
                continue
            pts, v = [(0.0, 0)], 0
            for k, c in enumerate(s.cycles):
                t = s.rise(k) + 2.0
                if c["read"] is not None:
                    v = [d for kk, _r, d in reads if kk == k][0][b]
                    pts += [(t, pts[-1][1]), (t + 0.05, v)]
                elif flip == (k, b):
                    pts += [(t, v), (t + 0.05, 1 - v), (s.rise(k + 1) + 0.5, 1 - v), (s.rise(k + 1) + 0.55, v)]
            lines.append(f"VQ{b} Q{b} 0 pwl(" + " ".join(f"{t:.3f}n {VDD if x else 0}" for t, x in pts) + ")")
        return lines
    return dut


def run(dut):
    return run_deck(gb.power_deck(dut), FIGS)


def test_known_power_and_holding_q():
    print("power: known group loads, total 1.45 mW")
    figs, out = run(stand_in())
    assert abs(figs["avg_power_mw"] - 1.45) < 0.01, out[-2000:]
    assert figs["q_hold_errors"] == 0


def test_split_names_each_group():
    print("power: each group's figure from its own ammeter, in both orders")
    swapped = dict(KNOWN_MW, columns=KNOWN_MW["dout"], dout=KNOWN_MW["columns"])
    for loads in (KNOWN_MW, swapped):
        figs, out = run(stand_in(group_mw=loads))
        for g in GROUPS:
            assert abs(figs[f"p_{g}_mw"] - loads[g]) < 0.002, (g, out[-2000:])
        assert abs(figs["split_sum_mw"] - sum(loads.values())) < 0.005
        assert abs(figs["split_sum_mw"] - figs["avg_power_mw"]) < 0.005


def test_current_outside_the_groups_shows_in_the_check():
    print("power: 0.5 mW drawn from VDD outside every group")
    figs, out = run(stand_in(outside_mw=0.5))
    assert abs(figs["avg_power_mw"] - 1.95) < 0.01, out[-2000:]
    assert abs(figs["split_sum_mw"] - 1.45) < 0.005


def test_missing_group_prints_no_split():
    print("power: the ctrl group's ammeter left out")
    figs, out = run(stand_in(drop_group="ctrl"))
    assert "split_sum_mw" not in figs, out[-2000:]
    assert "power: no split printed" in out, out[-2000:]
    assert not any(f"p_{g}_mw" in figs for g in GROUPS)
    # the total still comes from VDD's own source (ctrl's load is then unfed)
    assert abs(figs["avg_power_mw"] - 1.35) < 0.01


def test_q_changing_in_idle_or_write_cycle_counted():
    # cycle 12 is the idle cycle after the last read, cycle 2 a write after the first read
    for where in [(12, 3), (2, 15)]:
        print(f"power: Q flipped in cycle {where[0]}, bit {where[1]}")
        figs, out = run(stand_in(flip=where))
        assert figs["q_hold_errors"] == 1, (where, out[-2000:])


def test_missing_q_counts_every_check():
    print("power: Q7 missing")
    figs, _ = run(stand_in(drop_bit=7))
    assert figs["q_hold_errors"] == 7
