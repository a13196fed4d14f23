"""Short tests of the phases bench's measurement (benches/phases.py): stand-in waves with known
edges over the bench's own cycle plan, the line loads from phases_load's charges, and the command
failing without a figure on a garbled load log or a missing node."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import phases  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import LEAF_CELLS  # noqa: E402

VDD = 1.8
EDGE = 0.1  # ns, 0% to 100% of every stand-in edge


def cycle_edges(k, **shift):
    """{node: [(t50 in ns, rising)]} of cycle k, times from the cycle's CLK rise; `shift` moves a
    named edge (node_rise or node_fall) by ns."""
    read, write = phases.RE[k], phases.WE[k]
    tr = phases.rise_time(k) * 1e9

    def at(name, t):
        return tr + t + shift.get(name, 0.0)

    e = {"clk": [(at("clk_rise", 0.05), True), (at("clk_fall", 5.05), False)],
         "pre": [(at("pre_fall", 0.15), False), (at("pre_rise", 6.00), True)],
         "pre_b": [(at("pre_b_rise", 0.20), True), (at("pre_b_fall", 6.20), False)],
         "xctrl.tso": [(at("tso_rise", 0.30), True), (at("tso_fall", 6.00), False)]}
    if read:
        e["se_b"] = [(at("se_b_fall", 0.40), False), (at("se_b_rise", 6.06), True)]
        e["prex_b"] = [(at("prex_b_rise", 0.65), True), (at("prex_b_fall", 6.30), False)]
        e["ren"] = [(at("ren_rise", 0.95), True), (at("ren_fall", 5.20), False)]
        e["lat"] = [(at("lat_rise", 0.97), True), (at("lat_fall", 5.75), False)]
        e["rwlf%d" % phases.RA[k]] = [(at("rwl_rise", 1.05), True), (at("rwl_fall", 5.50), False)]
    if write:
        e["prew_b"] = [(at("prew_b_rise", 0.35), True), (at("prew_b_fall", 6.05), False)]
        e["wen"] = [(at("wen_rise", 0.96), True), (at("wen_fall", 5.20), False)]
        e["wden"] = [(at("wden_rise", 1.00), True), (at("wden_fall", 5.80), False)]
        e["wwlf%d" % phases.WA[k]] = [(at("wwl_rise", 1.10), True), (at("wwl_fall", 5.52), False)]
    return e


def ramp_points(edges, idle_high):
    """PWL points (ns, V) of a line with linear edges centred on each t50, EDGE ns long unless
    an edge carries its own length as a third item."""
    v = VDD if idle_high else 0.0
    points = [(0.0, v)]
    for edge in sorted(edges):
        t50, rising = edge[:2]
        width = edge[2] if len(edge) > 2 else EDGE
        points.append((t50 - width / 2, v))
        v = VDD if rising else 0.0
        points.append((t50 + width / 2, v))
    return points


def standin(shifts=None, glitches=(), drop=(), widths=None, predecode=None):
    """(t in s, {node: values}) of the whole plan on the union of all breakpoints, so that linear
    interpolation between samples is exact. shifts = {cycle: {edge: ns}}; glitches are
    (node, t0 ns, level V) triangles 0.2 ns wide; nodes in `drop` are left out; widths =
    {cycle: {node: ns}} lengthens that node's edges in the cycle; predecode = {(cycle, "p0" or
    "p1"): ns} delays that predecode line's fall on an address step."""
    shifts, widths, predecode = shifts or {}, widths or {}, predecode or {}
    lines = {n: [] for n in phases.wave_names()}
    for k in range(len(phases.RE)):
        for node, edges in cycle_edges(k, **shifts.get(k, {})).items():
            if node in widths.get(k, {}):
                edges = [(t50, rising, widths[k][node]) for t50, rising in edges]
            lines[node] += edges
    # registered enables settle 0.2 ns after each CLK rise; the predecode lines fall there too
    for node, plan in (("req", phases.RE), ("weq", phases.WE)):
        for k in range(1, len(plan)):
            if plan[k] != plan[k - 1]:
                lines[node].append((phases.rise_time(k) * 1e9 + 0.2, bool(plan[k])))
    for k, hi, write in phases.ADDRESS_STEPS:
        dec = "wp" if write else "rp"
        t_fall = phases.rise_time(k) * 1e9 + 0.5
        for line, node in (("p0", "%s0_3" % dec), ("p1", "%s1_%d" % (dec, hi))):
            t = t_fall + predecode.get((k, line), 0.0)
            lines[node] += [(t, False), (t + 2.0, True)]
    idle_high = {"pre", "se_b", "req", "weq"} | {n for n in lines if n in phases.PREDECODE}
    pts = {}
    for node, edges in lines.items():
        high = node in idle_high and not (node in ("req", "weq"))
        if node == "req":
            high = bool(phases.RE[0])
        if node == "weq":
            high = bool(phases.WE[0])
        pts[node] = ramp_points(edges, high)
    for node, t0, v in glitches:
        old = pts[node]
        level_before = [p for p in old if p[0] <= t0][-1][1]
        pts[node] = sorted(old + [(t0, level_before), (t0 + 0.1, v), (t0 + 0.2, level_before)])
    grid = sorted({round(t, 6) for p in pts.values() for t, _ in p}
                  | {phases.rise_time(len(phases.RE)) * 1e9})
    waves = {}
    for node, p in pts.items():
        if node in drop:
            continue
        xs = [a for a, _ in p]
        ys = [b for _, b in p]
        waves[node] = [interp(x, xs, ys) for x in grid]
    return [x * 1e-9 for x in grid], waves


def interp(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


# --- the phase order ---------------------------------------------------------------------------

def test_known_steps_of_the_plan():
    f = phases.measure(*standin(), VDD)
    # CLK rise: PRE_B at 0.20 after PRE at 0.15, SE_B 0.40, PREX_B 0.65, REN 0.95
    assert f["gap_pre_seb_ps"] == pytest.approx(200, abs=0.5)
    assert f["gap_seb_prexb_ps"] == pytest.approx(250, abs=0.5)
    assert f["gap_prexb_en_ps"] == pytest.approx(300, abs=0.5)
    assert f["gap_prewb_wden_ps"] == pytest.approx(650, abs=0.5)
    assert f["t_clk_rwl_ns"] == pytest.approx(1.00, abs=1e-3)
    assert f["t_clk_wwl_ns"] == pytest.approx(1.05, abs=1e-3)
    # CLK fall: RWL 5.50 to LAT 5.75, WWL 5.52 to WDEN 5.80, WDEN to PRE rise at 6.00
    assert f["gap_rwl_lat_fall_ps"] == pytest.approx(250, abs=0.5)
    assert f["gap_wwl_wden_fall_ps"] == pytest.approx(280, abs=0.5)
    assert f["gap_en_pre_fall_ps"] == pytest.approx(200, abs=0.5)
    # SE_B 50% at 6.06, so 90% at 6.10 and 10% at 6.02; PRE_B falls at 6.20, PREX_B at 6.30
    assert f["gap_seb_preb_fall_ps"] == pytest.approx(100, abs=0.5)
    assert f["gap_seb_prexb_fall_ps"] == pytest.approx(200, abs=0.5)
    assert f["seb_rise_ps"] == pytest.approx(80, abs=0.5)
    # last precharge line PREX_B at 6.30 after CLK fall at 5.05
    assert f["t_fall_seq_ns"] == pytest.approx(1.25, abs=1e-3)
    assert f["gate_setup_ps"] == pytest.approx(100, abs=0.5)
    assert f["addr_slack_ps"] == pytest.approx(450, abs=0.5)
    assert f["wrong_wl"] == 0 and f["missed_wl"] == 0 and f["stray_switching"] == 0


@pytest.mark.parametrize("early, late", [(1, 8), (8, 1)])
def test_fall_order_is_the_worst_cycle_in_either_order(early, late):
    # PRE_B 60 ps after SE_B's 90% in one read cycle, PREX_B 120 ps after it in the other
    shifts = {early: {"pre_b_fall": -0.04}, late: {"prex_b_fall": -0.08}}
    f = phases.measure(*standin(shifts), VDD)
    assert f["gap_seb_preb_fall_ps"] == pytest.approx(60, abs=0.5)
    assert f["gap_seb_prexb_fall_ps"] == pytest.approx(120, abs=0.5)


def test_swapped_fall_order_is_negative():
    # PREX_B falls before SE_B has risen: 6.00 against SE_B's 90% at 6.10
    f = phases.measure(*standin({7: {"prex_b_fall": -0.30}}), VDD)
    assert f["gap_seb_prexb_fall_ps"] == pytest.approx(-100, abs=0.5)


@pytest.mark.parametrize("early, late", [(0, 10), (10, 0)])
def test_rise_steps_are_the_worst_cycle_in_either_order(early, late):
    shifts = {early: {"se_b_fall": -0.05}, late: {"ren_rise": -0.10}}
    f = phases.measure(*standin(shifts), VDD)
    # cycle `early`: PRE_B to SE_B 150, SE_B to PREX_B 300; cycle `late`: PREX_B to REN 200
    assert f["gap_pre_seb_ps"] == pytest.approx(150, abs=0.5)
    assert f["gap_seb_prexb_ps"] == pytest.approx(250, abs=0.5)
    assert f["gap_prexb_en_ps"] == pytest.approx(200, abs=0.5)


def test_write_only_cycle_takes_no_read_step():
    # cycle 6 writes only: its late WDEN fall sets the CLK-fall step to the precharge lines
    f = phases.measure(*standin({6: {"wden_fall": 0.10}}), VDD)
    assert f["gap_wwl_wden_fall_ps"] == pytest.approx(280, abs=0.5)
    assert f["gap_en_pre_fall_ps"] == pytest.approx(100, abs=0.5)


# each worst-of figure with unequal values in two cycles, the worse one first or last; where
# lines compete in a cycle, the competing line sets the worse value in one of the two cycles.
# (figure, cycles, {edge: ns} giving the worse value, {edge: ns} giving the lesser, worse value)
WORST_OF = [
    ("gap_pre_seb_ps", (1, 8), {"se_b_fall": -0.08}, {"se_b_fall": -0.03}, 120),
    # PRE falls after PRE_B rises (0.27 against 0.20), so PRE sets the step
    ("gap_pre_seb_ps", (1, 8), {"pre_fall": 0.12}, {"pre_b_rise": 0.05}, 130),
    ("gap_seb_prexb_ps", (1, 8), {"prex_b_rise": -0.08}, {"prex_b_rise": -0.03}, 170),
    ("gap_prexb_en_ps", (1, 8), {"ren_rise": -0.10}, {"ren_rise": -0.05}, 200),
    # the earliest of REN, LAT, WEN and WDEN
    ("gap_prexb_en_ps", (1, 8), {"lat_rise": -0.10}, {"wen_rise": -0.05}, 220),
    ("gap_prexb_en_ps", (1, 8), {"wden_rise": -0.20}, {"ren_rise": -0.10}, 150),
    ("t_clk_rwl_ns", (1, 8), {"rwl_rise": 0.20}, {"rwl_rise": 0.10}, 1.20),
    ("gap_prewb_wden_ps", (1, 8), {"prew_b_rise": 0.20}, {"prew_b_rise": 0.10}, 450),
    ("t_clk_wwl_ns", (1, 8), {"wwl_rise": 0.30}, {"wwl_rise": 0.10}, 1.35),
    ("gap_rwl_lat_fall_ps", (1, 8), {"lat_fall": -0.10}, {"lat_fall": -0.05}, 150),
    ("gap_wwl_wden_fall_ps", (1, 8), {"wden_fall": -0.10}, {"wden_fall": -0.05}, 180),
    ("gap_seb_prexb_fall_ps", (1, 8), {"prex_b_fall": -0.08}, {"prex_b_fall": -0.04}, 120),
    ("gap_seb_preb_fall_ps", (1, 8), {"pre_b_fall": -0.06}, {"pre_b_fall": -0.03}, 40),
    # the latest of LAT and WDEN against the earliest precharge line
    ("gap_en_pre_fall_ps", (1, 8), {"lat_fall": 0.15}, {"prew_b_fall": -0.10}, 100),
    ("gap_en_pre_fall_ps", (1, 8), {"pre_rise": -0.12}, {"wden_fall": 0.05}, 80),
    # the latest of the precharge lines after CLK fall
    ("t_fall_seq_ns", (1, 8), {"prex_b_fall": 0.20}, {"pre_b_fall": 0.15}, 1.45),
    ("t_fall_seq_ns", (1, 8), {"pre_b_fall": 0.35}, {"prex_b_fall": 0.10}, 1.50),
    # TSO against the enables' change, in cycles where RE or WE change
    ("gate_setup_ps", (7, 10), {"tso_rise": -0.06}, {"tso_rise": -0.03}, 40),
    ("gate_setup_ps", (6, 9), {"tso_rise": -0.07}, {"tso_rise": -0.02}, 30),
]


@pytest.mark.parametrize("figure, cycles, worse, lesser, value", WORST_OF)
@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_of_every_figure_in_either_order(figure, cycles, worse, lesser, value, order):
    first, last = cycles
    shifts = {first: worse, last: lesser} if order == "worse first" else {first: lesser, last: worse}
    f = phases.measure(*standin(shifts), VDD)
    tol = 1e-3 if figure.endswith("_ns") else 0.5
    assert f[figure] == pytest.approx(value, abs=tol)


@pytest.mark.parametrize("first, last", [(1, 8), (8, 1)])
def test_slowest_se_b_rise_in_either_order(first, last):
    # 10% to 90% of a linear edge is 0.8 of its length
    f = phases.measure(*standin(widths={first: {"se_b": 0.30}, last: {"se_b": 0.20}}), VDD)
    assert f["seb_rise_ps"] == pytest.approx(240, abs=0.5)


@pytest.mark.parametrize("worse, lesser", [((1, "p0"), (8, "p1")), ((8, "p1"), (1, "p0")),
                                           ((5, "p1"), (2, "p0")), ((2, "p0"), (5, "p1"))])
def test_address_slack_is_the_later_predecode_line_of_the_worst_step(worse, lesser):
    # REN 0.95 and WEN 0.96 after CLK; the predecode lines fall at 0.5, one of them later here
    f = phases.measure(*standin(predecode={worse: 0.25, lesser: 0.10}), VDD)
    is_write = [w for k, _hi, w in phases.ADDRESS_STEPS if k == worse[0]][0]
    enable = 0.96 if is_write else 0.95
    assert f["addr_slack_ps"] == pytest.approx((enable - 0.75) * 1e3, abs=0.5)


# --- the gating --------------------------------------------------------------------------------

def test_line_that_moves_in_a_cycle_that_does_not_use_it_counts():
    t9 = phases.rise_time(9) * 1e9
    t7 = phases.rise_time(7) * 1e9
    glitches = [("se_b", t9 + 0.4, 1.2),     # idle cycle: SE_B dips to 2/3 VDD
                ("prew_b", t7 + 0.3, 0.5),   # read-only cycle: PREW_B lifts 0.5 V
                ("prex_b", t9 + 0.7, 0.1)]   # 0.1 V, within 10% of VDD: still
    f = phases.measure(*standin(glitches=glitches), VDD)
    assert f["stray_switching"] == 2


def test_stray_wordline_and_missed_wordline_count():
    t3 = phases.rise_time(3) * 1e9
    f = phases.measure(*standin(glitches=[("rwlf5", t3 + 1.0, 1.5)]), VDD)
    assert f["wrong_wl"] == 1 and f["missed_wl"] == 0
    t, w = standin()
    t_lo, t_hi = phases.rise_time(3), phases.rise_time(4)
    node = "rwlf%d" % phases.RA[3]
    w[node] = [0.0 if t_lo < x < t_hi else v for x, v in zip(t, w[node])]
    f = phases.measure(t, w, VDD)
    assert f["missed_wl"] == 1


# addressed wordlines need both edges: a late rise, a rise that never falls, a normal one
@pytest.mark.parametrize("cycle, shift, missed", [
    (3, {"rwl_rise": 4.60, "rwl_fall": 0.60}, 1),   # read of row 0 rises 0.6 ns after CLK fall
    (10, {"rwl_fall": 20.0}, 1),                   # read of row 8 never falls
    (4, {"wwl_rise": 4.50, "wwl_fall": 0.50}, 1),  # write of row 0 rises 0.55 ns after CLK fall
    (6, {"wwl_fall": 20.0}, 1),                    # write of row 8 stays high, a stray in cycle 7
    (3, {"rwl_rise": 0.30, "rwl_fall": 0.30}, 0),  # late but inside the phases
])
def test_addressed_wordline_needs_both_edges(cycle, shift, missed):
    f = phases.measure(*standin({cycle: shift}), VDD)
    assert f["missed_wl"] == missed
    # the late edge sets no timing figure: the other cycles' 1.00 and 1.05 ns stand
    if missed:
        assert f["t_clk_rwl_ns"] == pytest.approx(1.00, abs=1e-3)
        assert f["t_clk_wwl_ns"] == pytest.approx(1.05, abs=1e-3)


def test_missing_node_gives_no_figure():
    with pytest.raises(MeasureError, match="prex_b"):
        phases.measure(*standin(drop=("prex_b",)), VDD)


def test_missing_edge_gives_no_figure():
    t, w = standin()
    k = 7
    t_lo, t_hi = phases.rise_time(k), phases.rise_time(k + 1)
    w["se_b"] = [VDD if t_lo < x < t_hi else v for x, v in zip(t, w["se_b"])]
    with pytest.raises(MeasureError):
        phases.measure(t, w, VDD)


def test_garbled_waves_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    n = 1 + len(phases.wave_names())
    path.write_text("\n".join(" ".join(["1e-9"] * n) for _ in range(3)) + "\n1e-9 2e-9\n")
    with pytest.raises(MeasureError):
        phases.waves_from(str(path))


# --- the loads ---------------------------------------------------------------------------------

def test_load_is_sixteen_times_the_larger_edge_charge():
    charges = phases.load_charges((CASES / "phases_load_ok.log").read_text())
    loads = phases.line_loads(charges, VDD)
    # SE_B: rise 11.7 fC against fall 10.8 fC; PRE_B: rise 7.2 against fall 6.3 (either order)
    assert loads["SE_B"] == pytest.approx(16 * 11.7e-15 / VDD, rel=1e-6)
    assert loads["PRE_B"] == pytest.approx(16 * 7.2e-15 / VDD, rel=1e-6)
    assert loads["PRE"] == pytest.approx(16 * 2.88e-15 / VDD, rel=1e-6)
    assert loads["WDEN"] == pytest.approx(16 * 4.5e-15 / VDD, rel=1e-6)
    assert loads["PREW_B"] == pytest.approx(16 * 3.96e-15 / VDD, rel=1e-6)
    assert phases.line_loads(charges, VDD, 8)["SE_B"] == pytest.approx(8 * 11.7e-15 / VDD, rel=1e-6)
    assert "Cl_se_b se_b vss 104f" in phases.load_lines(loads)


@pytest.mark.parametrize("case", ["phases_load_garbled.log", "phases_load_sign.log"])
def test_garbled_or_wrong_signed_load_log_fails(case):
    with pytest.raises(MeasureError):
        phases.load_charges((CASES / case).read_text())


def test_missing_edge_charge_fails():
    text = "\n".join(l for l in (CASES / "phases_load_ok.log").read_text().splitlines()
                     if not l.startswith("q_lat_fall"))
    with pytest.raises(MeasureError, match="q_lat_fall"):
        phases.load_charges(text)


# --- the command -------------------------------------------------------------------------------

def _command(tmp_path, load_case, run_case):
    out = tmp_path / "out"
    out.mkdir()
    (out / "header.spice").write_text("* header\n")
    cells = "".join(".subckt %s a b\n.ends\n" % c for c in ["column"] + LEAF_CELLS)
    (out / "cells.spice").write_text(cells)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    shim = bindir / "ngspice"
    shim.write_text("#!/bin/sh\nexec %s %s \"$@\"\n" % (sys.executable,
                                                      CASES / "phases_fake_ngspice.py"))
    shim.chmod(0o755)
    env = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_HEADER=str(out / "header.spice"),
               SIGNOFF_NETLIST=str(out / "cells.spice"), SIGNOFF_CORNER="tt",
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
               PHASES_FAKE_LOAD=str(CASES / load_case), PHASES_FAKE_RUN=str(CASES / run_case),
               PATH="%s%s%s" % (bindir, os.pathsep, os.environ["PATH"]))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "phases.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


# the command's own message names the fault, so a crash of the script does not pass
@pytest.mark.parametrize("load_case, run_case, message", [
    ("phases_load_garbled.log", "phases_run_no_node.log", "q_se_b_rise is not a number"),
    ("phases_load_ok.log", "phases_run_no_node.log", "no such vector v(prex_b)")])
def test_command_fails_with_no_figure(tmp_path, load_case, run_case, message):
    proc = _command(tmp_path, load_case, run_case)
    assert proc.returncode != 0
    assert not [l for l in proc.stdout.splitlines() if "=" in l], proc.stdout
    assert proc.stderr.startswith("phases: ") and message in proc.stderr, proc.stderr
    assert "Traceback" not in proc.stderr
