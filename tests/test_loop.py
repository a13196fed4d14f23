"""Tests of the loop bench's measurement: wrdata reading, gain crossing and phase margin."""
import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
_spec = importlib.util.spec_from_file_location("loop", os.path.join(HERE, "..", "benches", "loop.py"))
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

F = np.logspace(3, 11, 801)


def two_pole(a0, p1, p2):
    s = 1j * F
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_known_answer():
    # a0 = 100 (40 dB), poles at 1 MHz and 200 MHz: |T| = 1 at fu where
    # a0^2 = (1 + (fu/p1)^2)(1 + (fu/p2)^2); PM = 180 - atan(fu/p1) - atan(fu/p2)
    a0, p1, p2 = 100.0, 1e6, 2e8
    fu = 1e6
    for _ in range(200):  # fixed point on fu
        fu = p1 * math.sqrt(a0 ** 2 / (1 + (fu / p2) ** 2) - 1)
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    g, f, m = loop.loop_figures(F, two_pole(a0, p1, p2))
    assert g == pytest.approx(40.0, abs=0.01)
    assert f == pytest.approx(fu, rel=0.01)
    assert m == pytest.approx(pm, abs=0.5)
    assert 45 < m < 75  # a factor of 2 in p2 or a sign slip would leave this band


def test_phase_margin_falls_with_second_pole():
    _, _, m_far = loop.loop_figures(F, two_pole(100, 1e6, 4e8))
    _, _, m_near = loop.loop_figures(F, two_pole(100, 1e6, 1e8))
    assert m_far > m_near + 10


def shaped(ph1, ph2):
    # |T|: 40 dB at 1 kHz, falls through 1 at 1e7 Hz, down to 0.5 and up to 2, through 1 again at
    # 1e9 Hz; phase (deg) ph1 at the first crossing and ph2 at the second, 0 at 1 kHz
    lf = np.log10(F)
    lmag = np.interp(lf, [3, 7, 7.5, 8.5, 9, 11], [2, 0, -0.3, 0.3, 0, -2])
    ph = np.interp(lf, [3, 7, 9, 11], [0, ph1, ph2, ph2 - 20])
    return 10 ** lmag * np.exp(1j * np.radians(ph))


def test_worst_of_two_crossings_either_order():
    g, f, m = loop.loop_figures(F, shaped(-150, -100))   # worse margin at the first crossing
    assert m == pytest.approx(30, abs=0.5) and f == pytest.approx(1e7, rel=0.02)
    g, f, m = loop.loop_figures(F, shaped(-100, -150))   # worse margin at the second crossing
    assert m == pytest.approx(30, abs=0.5) and f == pytest.approx(1e9, rel=0.02)
    assert g == pytest.approx(40, abs=0.01)


def test_positive_feedback_fails():
    with pytest.raises(ValueError):
        loop.loop_figures(F, -two_pole(100, 1e6, 2e8))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.loop_figures(F, two_pole(0.5, 1e6, 2e8))


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        loop.loop_figures(F[:10], two_pole(100, 1e6, 2e8))
    t = two_pole(100, 1e6, 2e8)
    t[5] = np.nan
    with pytest.raises(ValueError):
        loop.loop_figures(F, t)
    with pytest.raises(ValueError):
        loop.read_wrdata(os.path.join(HERE, "cases", "loop_garbled.txt"), 2)
    with pytest.raises(FileNotFoundError):
        loop.read_wrdata(os.path.join(HERE, "cases", "loop_missing.txt"), 2)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 1e3 0.5 -0.25 1e3 1 0\n 1e4 0.25 -0.5 1e4 1 0\n")
    f, (a, b) = loop.read_wrdata(str(p), 2)
    assert list(f) == [1e3, 1e4]
    assert a[0] == 0.5 - 0.25j and a[1] == 0.25 - 0.5j and b[1] == 1


def test_sense_cut_moves_only_mp3_gate():
    net = (".subckt sense RBL RVG PRE PRE_B SE_B X VDD VSS\n"
           "XMP3_sense N1 U VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3\n"
           "XCC_u U RBL U U sky130_fd_pr__pfet_01v8 l=1 w=4\n.ends sense\n")
    out = loop.sense_broken(net)
    assert "XMP3_sense N1 UIN VDD VDD" in out
    assert "XMP3_load N1LD U VDD VDD" in out
    assert "XCC_u U RBL U U" in out
    with pytest.raises(ValueError):
        loop.sense_broken(net.replace("XMP3_sense", "XMP9_other"))


def test_without_subckt_takes_out_only_that_cell():
    text = (".subckt column a b\nC1 a b 1f\n.ends column\n"
            ".subckt column_wires a b\nC2 a b 2f\n.ends column_wires\n"
            ".subckt sense a\nR1 a 0 1\n.ends sense\n")
    out = loop.without_subckt(text, "column")
    assert ".subckt column a b" not in out and "C1 a b 1f" not in out
    assert ".subckt column_wires a b" in out and ".subckt sense a" in out
    assert loop.without_subckt(out, "column") == out
