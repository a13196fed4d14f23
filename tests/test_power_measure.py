"""Short tests of the power bench's measurements (benches/gen_benches.py, power_deck): a resistor
of known value stands for the macro's supply current, and known Q waveforms for its outputs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_benches as gb  # noqa: E402
from spicerun import run_deck  # noqa: E402

VDD = 1.8


def stand_in(r_load="3.24k", flip=None, drop_bit=None):
    """VDD loaded by r_load (1.8 V / 3.24 kohm = 1.0 mW); Q{b} shows the last word read from the
    middle of each read cycle on; flip = (cycle, bit) inverts Q in that non-read cycle."""
    def dut(s, reads):
        lines = [f"Rload VDD 0 {r_load}"]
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
    return run_deck(gb.power_deck(dut), ("avg_power_mw", "q_hold_errors"))


def test_known_power_and_holding_q():
    figs, out = run(stand_in())
    assert abs(figs["avg_power_mw"] - 1.0) < 0.01, out[-2000:]
    figs, _ = run(stand_in(r_load="6.48k"))
    assert abs(figs["avg_power_mw"] - 0.5) < 0.01
    assert figs["q_hold_errors"] == 0


def test_q_changing_in_idle_or_write_cycle_counted():
    # cycle 12 is the idle cycle after the last read, cycle 2 a write after the first read
    for where in [(12, 3), (2, 15)]:
        figs, out = run(stand_in(flip=where))
        assert figs["q_hold_errors"] == 1, (where, out[-2000:])


def test_missing_q_counts_every_check():
    figs, _ = run(stand_in(drop_bit=7))
    assert figs["q_hold_errors"] == 7
