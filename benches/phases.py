"""phases: ctrl's phase order, gating and wordlines, each phase line loaded as the drawn column loads it"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import MeasureError, read_figure  # noqa: E402
from spice import (cell_library, cell_states, crossing, fill, ngspice, read_columns,  # noqa: E402
                   template, with_includes)

# columns on each phase line
COLUMNS = 16
# lines that phases_load.sp measures, with the direction of each edge's charge (into the line on a
# rise, out of it on a fall)
LOAD_LINES = ("PRE", "PRE_B", "SE_B", "PREX_B", "LAT", "WDEN", "PREW_B")
EDGES = (("rise", 1), ("fall", -1))

# cycle plan from the first CLK rise: read enable and row, write enable and row. Read and write
# (0 to 5, 8, 10), write only (6), read only (7), idle (9); rows step 7 to 8 and 15 to 0 on all bits
RE = (1, 1, 1, 1, 1, 1, 0, 1, 1, 0, 1)
RA = (7, 8, 15, 0, 7, 8, 15, 0, 15, 15, 8)
WE = (1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 1)
WA = (8, 7, 0, 15, 0, 7, 8, 15, 0, 0, 7)
T_FIRST = 10e-9       # s, first CLK rise
T_CYCLE = 10e-9       # s
T_HIGH = 5e-9         # s, CLK rise to CLK fall (50% points)
T_LAUNCH = 0.3e-9     # s, inputs change this long after the rise before their cycle
# address settling on the all-bit steps: (cycle, high predecode line that falls, write decoder)
ADDRESS_STEPS = ((1, 1, False), (5, 1, False), (3, 3, False), (7, 3, False),
                 (2, 1, True), (6, 1, True), (4, 3, True), (8, 3, True))
# a line that is still in a cycle stays within this fraction of VDD of its idle level
STILL = 0.1
# gated lines: (node, idle level high, used in read cycles, used in write cycles)
GATED = (("se_b", True, "re"), ("prex_b", False, "re"), ("ren", False, "re"), ("lat", False, "re"),
         ("prew_b", False, "we"), ("wen", False, "we"), ("wden", False, "we"))

LINES = ("clk", "pre", "pre_b", "se_b", "prex_b", "lat", "ren", "wen", "wden", "prew_b")
# the registered enables and the term they gate in ctrl
GATING = ("req", "weq", "xctrl.tso")
PREDECODE = ("rp0_3", "rp1_1", "rp1_3", "wp0_3", "wp1_1", "wp1_3")


def wave_names():
    """Nodes that the phases deck writes, in wrdata's column order after time."""
    return (list(LINES) + ["rwlf%d" % j for j in range(16)] + ["wwlf%d" % j for j in range(16)]
            + list(GATING) + list(PREDECODE))


# --- loads -------------------------------------------------------------------------------------

def load_charges(log):
    """{(LINE, edge): charge in C} from phases_load's log; every edge of every line once, with
    the sign of its direction (a rise draws charge into the line)."""
    out = {}
    for line in LOAD_LINES:
        for edge, sign in EDGES:
            q = read_figure(log, "q_%s_%s" % (line.lower(), edge))
            if not q * sign > 0:
                raise MeasureError("%s %s: charge %g C has the wrong sign or is zero" % (line, edge, q))
            out[(line, edge)] = q
    return out


def line_loads(charges, vdd, n_columns=COLUMNS):
    """{LINE: capacitance in F} that n_columns columns put on each line: n x |Q| / VDD of the
    larger of its two edges, so the slower edge of each driver is the one run."""
    if not vdd > 0 or n_columns < 1:
        raise MeasureError("VDD %g V over %d columns" % (vdd, n_columns))
    out = {}
    for line in LOAD_LINES:
        q = [abs(charges[(line, edge)]) for edge, _ in EDGES]
        out[line] = n_columns * max(q) / vdd
    return out


# --- stimulus ----------------------------------------------------------------------------------

def rise_time(k):
    return T_FIRST + k * T_CYCLE


def pwl(values):
    """PWL text of a registered input holding values[k] for the rise of cycle k, changed
    T_LAUNCH after the rise before it, 0.1 ns edges."""
    points = ["0 %s" % values[0]]
    for k in range(1, len(values)):
        t = rise_time(k - 1) + T_LAUNCH
        points.append("%.4gn %s %.4gn %s" % (t * 1e9, values[k - 1], t * 1e9 + 0.1, values[k]))
    return "PWL(%s)" % " ".join(points)


def level(bit):
    return "{vdd}" if bit else "0"


def stimulus():
    """Sources of the registered inputs for the cycle plan, each through 1 kohm."""
    n = len(RE)
    if not all(len(p) == n for p in (RA, WE, WA)):
        raise MeasureError("cycle plan of unequal lengths")
    lines = []
    for name, bits in (("re", RE), ("we", WE)):
        lines.append("V%s %s_s 0 %s" % (name, name, pwl([level(b) for b in bits])))
        lines.append("R%s %s_s %s 1k" % (name, name, name))
    for name, rows in (("ra", RA), ("wa", WA)):
        for i in range(4):
            lines.append("V%s%d %s%d_s 0 %s" % (name, i, name, i,
                                                pwl([level(r >> i & 1) for r in rows])))
            lines.append("R%s%d %s%d_s %s%d 1k" % (name, i, name, i, name, i))
    # data: even bits 1010..., odd bits 0101... by cycle
    even = [level((k + 1) % 2) for k in range(n)]
    odd = [level(k % 2) for k in range(n)]
    lines.append("Vdev dev_s 0 %s" % pwl(even))
    lines.append("Vdod dod_s 0 %s" % pwl(odd))
    for b in range(16):
        lines.append("Rd%d %s d%d 1k" % (b, "dev_s" if b % 2 == 0 else "dod_s", b))
    return "\n".join(lines)


def load_lines(loads):
    """Capacitors that stand for the 16 columns, douts and write drivers on each line."""
    return "\n".join("Cl_%s %s vss %.4gf" % (line.lower(), line.lower(), loads[line] * 1e15)
                     for line in LOAD_LINES)


# --- measurement -------------------------------------------------------------------------------

def measure(t, w, vdd):
    """Figures of the phases deck from its waves: t (s) and {node: values}. Every step is taken
    in the cycles that use its lines; a missing crossing or node raises."""
    missing = [n for n in wave_names() if n not in w]
    if missing:
        raise MeasureError("no wave for %s" % ", ".join(missing))
    vh = vdd / 2

    def cross(node, frac, rising, t0, t1):
        return crossing(t, w[node], frac * vdd, rising, t0, t1)

    def wordline(node, t_rise, t_fall, t_end):
        """The addressed wordline's rise in the access phase (t_rise to CLK fall at t_fall) and
        its fall after it (to t_end), or None when either edge is missing: missed_wl counts
        that."""
        try:
            return cross(node, 0.5, True, t_rise, t_fall), cross(node, 0.5, False, t_fall, t_end)
        except MeasureError:
            return None

    def extreme(node, t0, t1, fn):
        values = [v for x, v in zip(t, w[node]) if t0 <= x <= t1]
        if not values:
            raise MeasureError("no points of %s between %g and %g s" % (node, t0, t1))
        return fn(values)

    worst = {}
    missed = 0

    def keep(name, value, fn=min):
        worst[name] = fn(worst[name], value) if name in worst else value

    for k in range(len(RE)):
        read, write = RE[k], WE[k]
        tr = rise_time(k)
        r0, r1 = tr - 0.1e-9, tr + 4.5e-9
        f0, f1 = tr + T_HIGH - 0.1e-9, tr + T_CYCLE - 0.5e-9

        # addressed wordlines: both edges in their phases, or missed
        t_clk_fall = cross("clk", 0.5, False, f0, f1)
        rwl = wordline("rwlf%d" % RA[k], r0, t_clk_fall, f1) if read else None
        wwl = wordline("wwlf%d" % WA[k], r0, t_clk_fall, f1) if write else None
        missed += (read and rwl is None) + (write and wwl is None)

        # CLK rise: precharge off, then sense enable, X released, enables
        t_clk = cross("clk", 0.5, True, r0, r1)
        step1 = max(cross("pre_b", 0.5, True, r0, r1), cross("pre", 0.5, False, r0, r1))
        enables = []
        if read:
            t_seb = cross("se_b", 0.5, False, r0, r1)
            t_prexb = cross("prex_b", 0.5, True, r0, r1)
            keep("gap_pre_seb_ps", (t_seb - step1) * 1e12)
            keep("gap_seb_prexb_ps", (t_prexb - t_seb) * 1e12)
            enables += [cross("ren", 0.5, True, r0, r1), cross("lat", 0.5, True, r0, r1)]
            if rwl is not None:
                keep("t_clk_rwl_ns", (rwl[0] - t_clk) * 1e9, max)
        if write:
            t_wden = cross("wden", 0.5, True, r0, r1)
            keep("gap_prewb_wden_ps", (t_wden - cross("prew_b", 0.5, True, r0, r1)) * 1e12)
            enables += [cross("wen", 0.5, True, r0, r1), t_wden]
            if wwl is not None:
                keep("t_clk_wwl_ns", (wwl[0] - t_clk) * 1e9, max)
        if read:
            keep("gap_prexb_en_ps", (min(enables) - t_prexb) * 1e12)

        # CLK fall: wordlines, then LAT and WDEN, then the precharge lines
        t_preb = cross("pre_b", 0.5, False, f0, f1)
        precharge = [t_preb, cross("pre", 0.5, True, f0, f1)]
        closes = []
        if read:
            t_lat = cross("lat", 0.5, False, f0, f1)
            if rwl is not None:
                keep("gap_rwl_lat_fall_ps", (t_lat - rwl[1]) * 1e12)
            closes.append(t_lat)
            seb_10 = cross("se_b", 0.1, True, f0, f1)
            seb_50 = cross("se_b", 0.5, True, f0, f1)
            seb_90 = cross("se_b", 0.9, True, f0, f1)
            t_prexb = cross("prex_b", 0.5, False, f0, f1)
            keep("gap_seb_prexb_fall_ps", (t_prexb - seb_90) * 1e12)
            keep("gap_seb_preb_fall_ps", (t_preb - seb_90) * 1e12)
            keep("seb_rise_ps", (seb_90 - seb_10) * 1e12, max)
            precharge += [seb_50, t_prexb]
        if write:
            t_wden = cross("wden", 0.5, False, f0, f1)
            if wwl is not None:
                keep("gap_wwl_wden_fall_ps", (t_wden - wwl[1]) * 1e12)
            closes.append(t_wden)
            precharge.append(cross("prew_b", 0.5, False, f0, f1))
        if closes:
            keep("gap_en_pre_fall_ps", (min(precharge) - max(closes)) * 1e12)
        keep("t_fall_seq_ns", (max(precharge) - t_clk_fall) * 1e9, max)

    # registered enable settled (50%) ahead of the gated term's rise, where the enable changes
    for k in range(1, len(RE)):
        r0, r1 = rise_time(k) - 0.1e-9, rise_time(k) + 4.5e-9
        for node, plan in (("req", RE), ("weq", WE)):
            if plan[k] != plan[k - 1]:
                t_en = cross(node, 0.5, bool(plan[k]), r0, r1)
                keep("gate_setup_ps", (cross("xctrl.tso", 0.5, True, r0, r1) - t_en) * 1e12)

    # wordlines other than the addressed one above VDD/2 in a cycle
    wrong = 0
    for k in range(len(RE)):
        t0 = rise_time(k)
        t1 = t0 + T_CYCLE - 0.1e-9
        for j in range(16):
            for prefix, used, row in (("rwlf", RE[k], RA[k]), ("wwlf", WE[k], WA[k])):
                if not (used and j == row):
                    wrong += extreme("%s%d" % (prefix, j), t0, t1, max) > vh

    # gated lines that move in cycles that do not use them
    stray = 0
    for k in range(len(RE)):
        t0 = rise_time(k)
        t1 = t0 + T_CYCLE - 0.1e-9
        for node, idle_high, enable in GATED:
            if (RE if enable == "re" else WE)[k]:
                continue
            if idle_high:
                stray += extreme(node, t0, t1, min) < (1 - STILL) * vdd
            else:
                stray += extreme(node, t0, t1, max) > STILL * vdd

    # address settling: old predecode line below VDD/2 to the enable above it, all-bit steps
    slack = None
    for k, hi, write in ADDRESS_STEPS:
        t0 = rise_time(k) - 0.1e-9
        t1 = t0 + 4.6e-9
        dec, en = ("wp", "wen") if write else ("rp", "ren")
        t_en = cross(en, 0.5, True, t0, t1)
        s = t_en - max(cross("%s0_3" % dec, 0.5, False, t0, t1),
                       cross("%s1_%d" % (dec, hi), 0.5, False, t0, t1))
        slack = s if slack is None else min(slack, s)

    fig = dict(worst)
    fig.update({"wrong_wl": wrong, "missed_wl": missed, "stray_switching": stray,
                "addr_slack_ps": slack * 1e12})
    return fig


def waves_from(path):
    """(t, {node: values}) from the phases deck's wrdata file (one time column)."""
    names = wave_names()
    rows = read_columns(path, 1 + len(names))
    t = [r[0] for r in rows]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("%s: time does not rise" % path)
    return t, {n: [r[i + 1] for r in rows] for i, n in enumerate(names)}


# --- runs --------------------------------------------------------------------------------------

def measured_loads(folder, includes, vdd):
    """{LINE: F} for COLUMNS columns, from phases_load.sp on signoff's column."""
    ones = set(range(15))
    log = ngspice(folder, "phases_load", fill(template("phases_load.sp"), {
        "INCLUDES": includes, "CELLS": cell_states("x1", ones)}))
    return line_loads(load_charges(log), vdd)


def run_phases(folder, includes, root, vdd):
    """The line loads and the phases deck's figures at one corner."""
    loads = measured_loads(os.path.join(folder, "load"), includes, vdd)
    waves = os.path.join(folder, "phases", "waves.txt")
    deck = fill(template("phases.sp"), {
        "STIMULUS": stimulus(), "LOADS": load_lines(loads), "WAVES": waves,
        "SAVE": " ".join("v(%s)" % n for n in wave_names()),
        "TSTOP": "%.4gn" % ((rise_time(len(RE))) * 1e9)})
    ngspice(os.path.join(folder, "phases"), "phases", with_includes(deck, includes, root))
    t, w = waves_from(waves)
    fig = measure(t, w, vdd)
    for line in LOAD_LINES:
        fig["c_%s_ff" % line.lower()] = loads[line] * 1e15
    return fig


def main():
    root = os.getcwd()
    d = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("phases: %s (%s V, %s C)" % (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"],
                                       os.environ["SIGNOFF_TEMP"]), flush=True)
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    library = os.path.join(d, "library.spice")
    with open(library, "w") as f:
        f.write(cell_library(netlist_text, root))
    includes = ".include %s\n.include %s" % (os.environ["SIGNOFF_HEADER"], library)
    fig = run_phases(d, includes, root, vdd)
    for name in sorted(fig):
        print("%s = %.6g" % (name, fig[name]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as e:
        sys.stderr.write("phases: %s\n" % e)
        sys.exit(1)
