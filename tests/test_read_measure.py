"""Short tests of the read bench's measurements (benches/gen_benches.py, read_deck): the deck's
own measurement lines run in ngspice on a stand-in `nailrf` whose inner lines are known PWLs."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_benches as gb  # noqa: E402
from spicerun import run_deck  # noqa: E402

VDD = 1.8
FIGS = ["t_access_ns", "swing_v", "v_pre_v", "t_clk_rwl_ns", "read_errors", "x_1a1_over_1a0",
        "t_clk_q_min_ns", "addr_slack_ps", "gap_seb_mp4_ps", "vtref_v"]
# MP4's turn-on level that the stand-in gives
VTREF = 1.3


def ramp(t_mid, v_from, v_to, fraction=0.5, width=0.1):
    """PWL points of a 0.1 ns linear edge that passes `fraction` of its swing at t_mid (ns)."""
    t0 = t_mid - fraction * width
    return [(t0, v_from), (t0 + width, v_to)]


def control_lines(s, p_delay=None, ren_delay=None, seb_delay=None, preb_delay=None, no_ren=None,
                  no_seb=None):
    """REN, the read P lines, SE_B and PRE_B of the stand-in, in ns after the CLK edge:
    p_delay[k] the P lines' edges after CLK rise (default 0.5), ren_delay[k] REN's rise at 50%
    (default 0.8), seb_delay[k] SE_B's rise at 90% after CLK fall (default 0.2), preb_delay[k]
    PRE_B's fall through VTREF after CLK fall (default 0.3); no_ren: a cycle without REN; no_seb:
    a cycle from whose access phase SE_B never returns."""
    p_delay, ren_delay = p_delay or {}, ren_delay or {}
    seb_delay, preb_delay = seb_delay or {}, preb_delay or {}
    out = []
    for g in range(2):
        for v in range(4):
            name = f"rp{g}_{v}"
            level = VDD if name in gb.row_plines(gb.READ_ROWS[0]) else 0.0
            pts = [(0.0, level)]
            for k in range(1, len(gb.READ_ROWS)):
                want = VDD if name in gb.row_plines(gb.READ_ROWS[k]) else 0.0
                if want != level:
                    pts += ramp(s.rise(k) + p_delay.get(k, 0.5), level, want)
                    level = want
            out.append(f"V{name} {name} VSS pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in pts) + ")")
    ren, seb, preb = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    for k in range(len(gb.READ_ROWS)):
        if k != no_ren:
            ren += ramp(s.rise(k) + ren_delay.get(k, 0.8), 0.0, VDD) + ramp(s.fall(k) + 0.1, VDD, 0.0)
        if no_seb is None or k < no_seb:
            seb += ramp(s.rise(k) + 0.3, VDD, 0.0) + ramp(s.fall(k) + seb_delay.get(k, 0.2), 0.0, VDD, 0.9)
        elif k == no_seb:
            seb += ramp(s.rise(k) + 0.3, VDD, 0.0)
        preb += ramp(s.rise(k) + 0.1, 0.0, VDD)
        preb += ramp(s.fall(k) + preb_delay.get(k, 0.3), VDD, 0.0, (VDD - VTREF) / VDD)
    for name, pts in (("ren", ren), ("se_b", seb), ("pre_b", preb)):
        out.append(f"V{name} {name} VSS pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in pts) + ")")
    return out


def stand_in(q_delay=None, rwl_delay=None, rbl_min=None, wrong=None, no_rise=None, dip=None,
             stuck=None, **control):
    """q_delay[(k, b)]: RWL-to-Q delay of a 1-after-0 read (default 0.40 ns); rwl_delay[k]: CLK to
    RWL 50% (default 1.05 ns); rbl_min[(k, b)]: lowest RBL of a discharging read (default 0.60 V,
    from a precharge level of 1.10 V); wrong: a (k, b), not a 1 after 0, whose Q ends wrong;
    no_rise: a 1-after-0 (k, b) whose Q never rises in its access phase; dip[(k, b)]: CLK to the
    50% point of a 0.3 ns dip of Q to the other level, ahead of RWL; stuck: a bit whose Q stays
    at its starting value."""
    q_delay, rwl_delay, rbl_min, dip = q_delay or {}, rwl_delay or {}, rbl_min or {}, dip or {}
    contents = gb.read_contents()
    cases = {(k, b): c for k, b, c in gb.read_cases()}

    def dut(s):
        ports = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
                 + [f"D{b}" for b in range(16)] + [f"Q{b}" for b in range(16)] + ["VDD", "VSS"])
        sub = [".subckt nailrf " + " ".join(ports)]
        tw = {k: s.rise(k) + rwl_delay.get(k, 1.05) for k in range(len(gb.READ_ROWS))}
        for r in sorted(set(gb.READ_ROWS)):
            pts = [(0.0, 0.0)]
            for k, rr in enumerate(gb.READ_ROWS):
                if rr == r:
                    pts += [(tw[k] - 0.05, 0.0), (tw[k] + 0.05, VDD), (s.fall(k), VDD), (s.fall(k) + 0.1, 0.0)]
            sub.append(f"Vrwl{r} rwl{r} VSS pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in pts) + ")")
        for b in range(16):
            q_pts, rbl_pts, x_pts = [(0.0, 0.0)], [(0.0, 1.1)], [(0.0, VDD)]
            qv = 0.0
            for k, r in enumerate(gb.READ_ROWS):
                case = cases[(k, b)]
                want = contents[r][b] ^ int((k, b) == wrong)
                if (k, b) in dip:
                    td = s.rise(k) + dip[(k, b)]
                    q_pts += [(td - 0.05, qv), (td + 0.05, VDD - qv), (td + 0.25, VDD - qv),
                              (td + 0.35, qv)]
                if case in ("1a0", "1a1"):
                    lo = rbl_min.get((k, b), 0.6)
                    t1 = tw[k] + 0.5
                    rbl_pts += [(tw[k] + 0.05, 1.1), (t1, lo), (s.fall(k) + 0.2, lo), (s.fall(k) + 2.0, 1.1)]
                    tx = tw[k] + (0.30 if case == "1a0" else 0.36)
                    x_pts += [(tx - 0.05, VDD), (tx + 0.05, 0.0), (s.fall(k) + 0.3, 0.0), (s.fall(k) + 0.5, VDD)]
                if case == "1a0":
                    if (k, b) != no_rise:
                        tq = tw[k] + q_delay.get((k, b), 0.40)
                        q_pts += [(tq - 0.05, qv), (tq + 0.05, VDD)]
                        qv = VDD
                else:
                    t = tw[k] + 0.5
                    v = VDD if want else 0.0
                    q_pts += [(t, qv), (t + 0.1, v)]
                    qv = v
            if b == stuck:
                q_pts = [(0.0, 0.0)]
            sub.append(f"Vq{b} Q{b} VSS pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in q_pts) + ")")
            sub.append(f"Vrbl{b} rbl{b} VSS pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in rbl_pts) + ")")
            sub.append(f"Vx{b} x{b} VSS pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in x_pts) + ")")
        sub += control_lines(s, **control)
        sub.append(".ends nailrf")
        ports_top = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
                     + [f"D{b}" for b in range(16)] + [f"Q{b}" for b in range(16)] + ["VDD", "0"])
        return sub + ["XDUT " + " ".join(ports_top) + " nailrf", f"Vvtref vtref 0 {VTREF}"]
    return dut


def run(dut):
    return run_deck(gb.read_deck(dut), FIGS)


def test_known_waveforms():
    figs, out = run(stand_in())
    assert set(figs) == set(FIGS), out[-3000:]
    assert abs(figs["t_access_ns"] - 0.40) < 0.01
    assert abs(figs["swing_v"] - 0.50) < 0.01
    assert abs(figs["v_pre_v"] - 1.10) < 0.01
    assert abs(figs["t_clk_rwl_ns"] - 1.05) < 0.02
    assert figs["read_errors"] == 0
    assert abs(figs["x_1a1_over_1a0"] - 1.2) < 0.03
    # the earliest Q crossing: a 1-after-0 read's rise, RWL 1.05 ns plus 0.40 ns after CLK
    assert abs(figs["t_clk_q_min_ns"] - 1.45) < 0.01
    assert abs(figs["addr_slack_ps"] - 300) < 3
    assert abs(figs["gap_seb_mp4_ps"] - 100) < 3
    assert abs(figs["vtref_v"] - VTREF) < 0.001
    # reads that leave Q still fail no measure: signoff voids a run on one
    assert "failed" not in out and "Error" not in out, out[-2000:]


def test_worst_access_and_swing_early_or_late():
    # first discharging 1-after-0 read on the stored-1 background (cycle 1, bit 1) or the last one
    # (cycle 5, bit 12)
    for where in [(1, 1), (5, 12)]:
        figs, out = run(stand_in(q_delay={where: 0.9}, rbl_min={where: 0.2}))
        assert abs(figs["t_access_ns"] - 0.9) < 0.01, (where, out[-2000:])
        assert abs(figs["swing_v"] - 0.9) < 0.01, where
    for k in (1, 5):
        figs, _ = run(stand_in(rwl_delay={k: 1.35}))
        assert abs(figs["t_clk_rwl_ns"] - 1.35) < 0.02, k


def test_access_on_stored_one_background_only_swing_on_both():
    # cycle 2, bit 2 is a 1 after 0 in a column whose other cells store 0: its slow Q is not an
    # access case, but its deep RBL sets the swing
    figs, out = run(stand_in(q_delay={(2, 2): 0.9}, rbl_min={(2, 2): 0.3}))
    assert abs(figs["t_access_ns"] - 0.40) < 0.01, out[-2000:]
    assert abs(figs["swing_v"] - 0.80) < 0.01
    figs, _ = run(stand_in(q_delay={(2, 0): 0.9}))
    assert abs(figs["t_access_ns"] - 0.9) < 0.01


def test_wrong_word_counted():
    figs, _ = run(stand_in(wrong=(3, 4)))   # the 1-after-1 read of bit 4 in cycle 3 ends at 0
    assert figs["read_errors"] == 1


def test_missing_rise_prints_no_figure():
    figs, out = run(stand_in(no_rise=(2, 0)))
    assert "t_access_ns" not in figs and "swing_v" not in figs
    assert "measurements missing" in out


def test_earliest_q_is_a_dip_of_a_held_one():
    # cycle 3 bit 4 and cycle 4 bit 9 are reads of 1 after 1: Q dips before RWL, unequal in both
    # orders; the least CLK to Q crossing is the earlier dip
    for early, late in [((3, 4), (4, 9)), ((4, 9), (3, 4))]:
        figs, out = run(stand_in(dip={early: 0.60, late: 0.80}))
        assert abs(figs["t_clk_q_min_ns"] - 0.60) < 0.01, (early, out[-2000:])
        assert abs(figs["t_access_ns"] - 0.40) < 0.01


def test_earliest_q_of_a_read_of_zero_after_one():
    # cycle 2 bit 1: a 0 after 1 whose Q falls 0.9 ns after CLK, ahead of every other edge
    figs, _ = run(stand_in(dip={(2, 1): 0.9}))
    assert abs(figs["t_clk_q_min_ns"] - 0.90) < 0.01


def test_stuck_q_prints_no_earliest_q():
    figs, out = run(stand_in(stuck=6))
    assert "t_clk_q_min_ns" not in figs
    assert "no t_clk_q_min_ns printed" in out


def test_least_address_slack_early_or_late():
    print("read: a late P-line fall on the first or the last address step sets the slack")
    for k in (1, 5):
        figs, out = run(stand_in(p_delay={k: 0.72}))
        assert abs(figs["addr_slack_ps"] - 80) < 3, (k, out[-2000:])
    figs, _ = run(stand_in(ren_delay={4: 0.6}, p_delay={2: 0.65}))
    assert abs(figs["addr_slack_ps"] - 100) < 3


def test_least_fall_order_gap_early_or_late():
    print("read: PRE_B reaching MP4's turn-on soon after SE_B, in the first or the last cycle")
    for k, other in ((0, 5), (5, 0)):
        figs, out = run(stand_in(preb_delay={k: 0.24, other: 0.27}))
        assert abs(figs["gap_seb_mp4_ps"] - 40) < 3, (k, out[-2000:])
    # SE_B late: PRE_B ahead of it gives a negative gap, kept with its sign
    figs, _ = run(stand_in(seb_delay={3: 0.45}))
    assert abs(figs["gap_seb_mp4_ps"] + 150) < 3


def test_missing_enable_prints_no_slack():
    print("read: REN missing in a cycle with an address step prints no slack")
    figs, out = run(stand_in(no_ren=3))
    assert "addr_slack_ps" not in figs
    assert "no addr_slack_ps printed" in out


def test_missing_se_b_edge_prints_no_gap():
    print("read: SE_B stuck low after cycle 4 prints no fall-order gap")
    figs, out = run(stand_in(no_seb=4))
    assert "gap_seb_mp4_ps" not in figs
    assert "no gap_seb_mp4_ps printed" in out
