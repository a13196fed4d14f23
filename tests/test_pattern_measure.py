"""Short tests of the pattern bench's bit-error count (benches/gen_benches.py): the deck's own
measurement lines run in ngspice on known Q waveforms in place of the macro."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_benches as gb  # noqa: E402
from spicerun import run_deck  # noqa: E402

VDD = 1.8


def fake_q(flips_acc=(), flips_hold=(), invert=False, drop_bit=None):
    """A DUT whose Q{b} shows the expected read data from mid-access to the next rise, with the
    listed (read index, bit) samples flipped at the access or the hold sample."""
    def dut(s, reads):
        lines = []
        for b in range(gb.N_BITS):
            if b == drop_bit:
                continue
            pts = [(0.0, 0)]
            for n, (k, _row, data) in enumerate(reads):
                t_acc, t_hold = gb.sample_times(s, k)
                v = data[b] ^ int(invert)
                va = v ^ int((n, b) in flips_acc)
                vh = v ^ int((n, b) in flips_hold)
                t0 = s.rise(k) + 1.0
                pts += [(t0, pts[-1][1]), (t0 + 0.05, va), (t_acc + 0.2, va), (t_acc + 0.25, vh)]
            pwl = " ".join(f"{t:.3f}n {VDD if v else 0}" for t, v in pts)
            lines.append(f"VQ{b} Q{b} 0 pwl({pwl})")
        return lines
    return dut


def run(deck_text):
    figs, out = run_deck(deck_text, ("bit_errors", "bits_read"))
    return figs.get("bit_errors"), figs.get("bits_read"), out


def test_clean_pattern_counts_no_error_and_768_bits():
    errs, bits, out = run(gb.pattern_deck(10.0, "t", dut=fake_q()))
    assert errs == 0, out[-2000:]
    assert bits == 768


def test_planted_errors_counted_once_per_bit():
    acc = {(0, 0), (5, 7), (47, 15)}
    hold = {(3, 2), (20, 9), (5, 7)}   # (5, 7) is wrong at both samples: one wrong bit
    errs, _, out = run(gb.pattern_deck(10.0, "t", dut=fake_q(acc, hold)))
    assert errs == 5, out[-2000:]


def test_inverted_output_is_all_wrong():
    errs, bits, _ = run(gb.pattern_deck(10.0, "t", dut=fake_q(invert=True)))
    assert errs == bits == 768


def test_missing_output_counts_as_wrong():
    errs, _, out = run(gb.pattern_deck(10.0, "t", dut=fake_q(drop_bit=4)))
    assert errs == 48, out[-2000:]   # every read of bit 4 could not be sampled


def test_read_of_row_being_written_is_refused():
    s = gb.Stimulus(10.0)
    s.add(write=(3, gb.checkerboard(3)), read=3)
    with pytest.raises(ValueError):
        s.expected_reads([gb.checkerboard(r) for r in range(16)])


def test_pattern_reads_see_the_old_word_and_catch_an_alias():
    s = gb.pattern_stimulus(10.0)
    reads = s.expected_reads([gb.checkerboard(r, True) for r in range(16)])
    assert len(reads) == 48
    # second pass: row j still holds the checkerboard when read, before its inverse is written
    k, row, data = reads[16 + 9]
    assert row == 9 and data == gb.checkerboard(9)
    # last pass reads the inverse everywhere
    assert all(d == gb.checkerboard(r, True) for _, r, d in reads[32:])
