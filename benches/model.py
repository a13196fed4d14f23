"""model: the real-number model's read access against the extracted transistors' at one corner"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gen_benches  # noqa: E402
import phases as phases_bench  # noqa: E402
from measure import MeasureError, read_figure  # noqa: E402
from spice import (ROWS, cell_library, cell_states, crossing, fill, ngspice, read_columns,  # noqa: E402
                   template, with_includes)

# model parameters in the order the model declares them, with their units
PARAMS = [
    ("VDD", "V"), ("V_PRE", "V"), ("V_TRIP", "V"), ("V_REL", "V"), ("C_BL", "fF"),
    ("C_VG", "fF"), ("I_CELL", "uA"), ("V_EQ", "V"), ("V_MID", "V"), ("I_IDLE", "uA"), ("I_SEL", "uA"),
    ("I_ONE", "uA"), ("T_WL", "ns"), ("T_SENSE", "ns"), ("T_DOUT", "ns"), ("T_CLK_RWL", "ns"),
]
BEGIN, END = "// BEGIN typical", "// END typical"
T_SENSE_DECK_END = 14e-9  # s, where model_sense.sp ends its cell-current integral
T_CELL_START = 11.5e-9    # s, where it starts it
PARALLEL = 2              # ngspice runs at once, one of them the whole macro (4.5 GB at most)
T_LEAK_WINDOW = 100e-9    # s, model_leak.sp's charge window, as long as the hold bench's
T_HOLD_WINDOW = 100e-9    # s, model_hold.sp's RWL edge to its late means
T_HOT = 125               # C, where the hold bench's droop rate is compared
# bits whose waves the transistor read writes out, to split its access at V_TRIP
WAVE_BITS = (0, 1)
# phase lines (model_load.sp's charges) and the columns that model_sense.sp loads each with
PHASE_LINES = ("PRE", "PREB", "SEB", "PREX", "LAT")
COLUMNS_ELSEWHERE = 13
# model_dout.sp: the column lines carry all 16 columns, dout's lines the 15 other douts
DOUT_DECK_LOADS = {"PRE": 16, "PREB": 16, "SEB": 16, "PREX": 15, "LAT": 15}


# --- deck text ---------------------------------------------------------------------------------

def flat_probes(deck_text, netlist_text):
    """The deck with probes of the sense's nets (INSTANCE.xsense.NET) renamed as the extraction
    names them (INSTANCE.xsense_NET) when signoff's column is the flat extracted one."""
    body = re.search(r"^\.subckt\s+column\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no .subckt column in the netlist")
    if re.search(r"^\s*xsense\s", body.group(0), re.M | re.I):
        return deck_text
    if not re.search(r"\bxsense_\w+", body.group(0), re.I):
        raise MeasureError("the column has neither a sense instance nor its extracted nets")
    return re.sub(r"\b(\w+)\.xsense\.(\w+)", r"\1.xsense_\2", deck_text)


def wire_capacitance(netlist_text, net):
    """The capacitance (F) that the column's netlist hangs on one of its nets: every capacitor
    with a terminal on it, to any other net; none in a schematic column."""
    body = re.search(r"^\.subckt\s+column\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no .subckt column in the netlist")
    total = 0.0
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        if net.lower() not in (words[1].lower(), words[2].lower()):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise MeasureError("capacitor value not a number: %r" % line) from None
        if not value >= 0:
            raise MeasureError("negative capacitor: %r" % line)
        total += value
    return total


def read_case_prints(cases):
    """Control lines that print each discharging read's access, RWL 50% to Q 50%, in ns."""
    out = []
    for k, b in cases:
        out.append("let acc_%d_%d = (q%d_%d - tw%d)*1e9" % (k, b, k, b, k))
        out.append("print acc_%d_%d" % (k, b))
    return out


def with_case_prints(read_text, cases, waves=None):
    """The read deck printing each case's access and, when `waves` names a file, writing the
    word lines, bitlines and outputs of WAVE_BITS there."""
    head, sep, tail = read_text.rpartition("\n.endc")
    if not sep:
        raise MeasureError("read deck has no .endc")
    lines = read_case_prints(cases)
    if waves:
        lines.append("wrdata %s %s" % (waves, " ".join(wave_vectors())))
    return head + "\n" + "\n".join(lines) + sep + tail


def wave_vectors():
    """The read deck's saved vectors that wave_split reads: the rows read, then RBL, X and Q of
    each of WAVE_BITS."""
    rows = sorted(set(gen_benches.READ_ROWS))
    return (["v(xdut.rwl%d)" % r for r in rows]
            + [v for b in WAVE_BITS for v in ("v(xdut.rbl%d)" % b, "v(xdut.x%d)" % b, "v(q%d)" % b)])


def split_access(rows, cases, v_trip, vdd):
    """The transistor read split as the model's terms, the worst of each over the cases on
    WAVE_BITS: bitline (RWL 50% to RBL at V_TRIP), sense (RBL at V_TRIP to X 50%) and dout (X 50%
    to Q 50%), from the rows of its wrdata file (time and value of each of wave_vectors())."""
    names = wave_vectors()
    if any(len(r) != 2 * len(names) for r in rows):
        raise MeasureError("wave rows must hold %d columns" % (2 * len(names)))
    t = [r[0] for r in rows]
    wave = {n: [r[2 * i + 1] for r in rows] for i, n in enumerate(names)}
    bitline, sense, dout = [], [], []
    for k, b in cases:
        if b not in WAVE_BITS:
            continue
        start = gen_benches.T_IDLE + 10.0 * k
        t_from, t_to = (start - 1.0) * 1e-9, (start + 5.0) * 1e-9
        row = gen_benches.READ_ROWS[k]
        t_rwl = crossing(t, wave["v(xdut.rwl%d)" % row], vdd / 2, True, t_from, t_to)
        t_trip = crossing(t, wave["v(xdut.rbl%d)" % b], v_trip, False, t_rwl, t_to)
        t_x = crossing(t, wave["v(xdut.x%d)" % b], vdd / 2, False, t_trip, t_to)
        t_q = crossing(t, wave["v(q%d)" % b], vdd / 2, True, t_x, t_to)
        bitline.append(t_trip - t_rwl)
        sense.append(t_x - t_trip)
        dout.append(t_q - t_x)
    if not bitline:
        raise MeasureError("no case on the bits %s" % (WAVE_BITS,))
    return max(bitline), max(sense), max(dout)


def access_cases():
    """(cycle, bit) of the read bench's access cases: a 1 after 0 on the stored-1 background."""
    return [(k, b) for k, b, case in gen_benches.read_cases()
            if case == "1a0" and gen_benches.background(b)]


# --- measurements ------------------------------------------------------------------------------

def effective_current(levels, currents):
    """The constant current that discharges a fixed capacitance over the same levels in the same
    time: (V_hi - V_lo) / integral of dV / I(V) (trapezoids). Raises on a current that is not
    positive or on levels that do not rise."""
    if len(levels) != len(currents) or len(levels) < 3:
        raise MeasureError("need at least 3 equal-length levels and currents")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("levels must rise")
    if any(i <= 0 for i in currents):
        raise MeasureError("read current not positive over the swing")
    time_per_farad = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2
                         for v0, v1, i0, i1 in zip(levels, levels[1:], currents, currents[1:]))
    return (levels[-1] - levels[0]) / time_per_farad


def cell_current(levels, i_on, i_off, v_lo, v_hi):
    """I_CELL and the idle column's current at v_hi, from the model_cell sweep: the RBL levels
    (falling from v_hi to v_lo after a hold at v_hi), the current into the reading column and the
    one into the idle column (ngspice's sign: into the column is positive). The idle column's 15
    cells storing 1 leak what the reading column's other 14 do, plus one. A current that jumps
    by more than 2x over the swing is a simulation gone wrong, not a read current."""
    if abs(max(levels) - v_hi) > 1e-3 or abs(min(levels) - v_lo) > 1e-3:
        raise MeasureError("sweep runs from %g to %g V, not %g to %g V"
                           % (max(levels), min(levels), v_hi, v_lo))
    points = sorted((v, on - off * 14 / 15) for v, on, off in zip(levels, i_on, i_off)
                    if v_lo < v < v_hi)
    if len(points) < 3:
        raise MeasureError("fewer than 3 points inside the swing")
    cell = [i for _, i in points]
    if min(cell) < 0.5 * max(cell):
        raise MeasureError("read current jumps from %g to %g A over the swing" % (min(cell), max(cell)))
    at_hi = [off for v, off in zip(levels, i_off) if abs(v - v_hi) < 1e-6]
    if not at_hi:
        raise MeasureError("no point at %g V" % v_hi)
    return effective_current([v for v, _ in points], cell), at_hi[-1]


def phase_loads(charges, vdd, n_columns):
    """{LINE: capacitance in F} that n_columns columns and douts put on each phase line, from one
    column's charges over each full edge; the sign of each charge is the edge's, so only its
    magnitude counts, and a zero or missing line fails."""
    if sorted(charges) != sorted(PHASE_LINES):
        raise MeasureError("phase charges for %s, expected %s" % (sorted(charges), sorted(PHASE_LINES)))
    out = {}
    for line, q in charges.items():
        if not math.isfinite(q) or q == 0:
            raise MeasureError("%s: charge %r is not a load" % (line, q))
        out[line] = n_columns * abs(q) / vdd
    return out


def capacitance(charge, swing):
    """C = Q / dV, both signed; raises unless the result is positive."""
    if swing == 0:
        raise MeasureError("zero swing")
    c = charge / swing
    if not c > 0:
        raise MeasureError("charge %g C over %g V is not a positive capacitance" % (charge, swing))
    return c


def word_line_delay(t_rwl, t_end, q_cell, i_end):
    """T_WL: RWL 50% to the step of current that delivers the cell's charge by t_end."""
    if not i_end > 0:
        raise MeasureError("cell current %g A at the end is not positive" % i_end)
    return (t_end - t_rwl) - q_cell / i_end


def sense_delay(t_rwl, t_trip, t_x):
    """T_SENSE (s): RBL through V_TRIP to X at 50%, from model_sense.sp's second cycle, whose
    word line, trip and X must come in that order."""
    if not t_rwl < t_trip < t_x:
        raise MeasureError("model_sense: RWL %.4g, trip %.4g and X %.4g s out of order"
                           % (t_rwl, t_trip, t_x))
    return t_x - t_trip


def dout_delay(t_x, t_q):
    """T_DOUT (s): X at 50% to Q at 50%, from model_dout.sp; Q must follow X."""
    if not t_x < t_q:
        raise MeasureError("model_dout: X at %.4g s, Q at %.4g s" % (t_x, t_q))
    return t_q - t_x


def y_edge(t20, t50, t80, vdd):
    """PWL points (text, after a first point at 0 V) of the stand-in's gate: through y's 20, 50
    and 80% crossings, and on to 0 V and VDD at the slopes of the outer segments."""
    if not 0 < t20 < t50 < t80:
        raise MeasureError("y's 20, 50 and 80%% points %.4g, %.4g and %.4g s out of order"
                           % (t20, t50, t80))
    t_start = t20 - (t50 - t20) * 2 / 3
    t_end = t80 + (t80 - t50) * 2 / 3
    if not t_start > 0:
        raise MeasureError("y's edge would start at %.4g s" % t_start)
    points = [(t_start, 0.0), (t20, 0.2 * vdd), (t50, 0.5 * vdd), (t80, 0.8 * vdd), (t_end, vdd)]
    return " ".join("%.6gn %.6g" % (t * 1e9, v) for t, v in points)


def leak_terms(q_idle, q_sel, q_one, window):
    """(I_IDLE, I_SEL, I_ONE) in A from model_leak's charges over the window: the idle column's
    own, the read cell's addition and each of the other 15 cells' addition when they store 1."""
    if not window > 0:
        raise MeasureError("leak window %g s is not positive" % window)
    for name, q in (("q_idle", q_idle), ("q_sel", q_sel), ("q_one", q_one)):
        if not math.isfinite(q):
            raise MeasureError("%s = %r is not a charge" % (name, q))
    return q_idle / window, (q_sel - q_idle) / window, (q_one - q_sel) / window / 15


def midpoint_step(drop_one, drop_zero, i_one, window, c_bl):
    """V_MID (V): RBL's rise a cell storing 1 gives it as its stack's midpoint returns the charge
    left from precharge. From the two free columns' falls from RWL's edge to the window's end
    (rows 1 to 15 storing 1 against storing 0), with the 15 cells' extra leakage over the window
    added back."""
    if not c_bl > 0 or not window > 0:
        raise MeasureError("C_BL %g F over %g s" % (c_bl, window))
    for name, v in (("drop_one", drop_one), ("drop_zero", drop_zero), ("i_one", i_one)):
        if not math.isfinite(v):
            raise MeasureError("%s = %r is not a number" % (name, v))
    return (drop_zero - drop_one) / 15 + i_one * window / c_bl


def hold_droop(params, n_one, window_ns):
    """RBL's droop in mV/us over the first window_ns of a held read of 0 with n_one other cells
    storing 1, by the model's terms: u's equalisation step less the midpoints' return, then the
    leakage into C_BL."""
    if not window_ns > 0 or not 0 <= n_one <= ROWS - 1:
        raise MeasureError("window %g ns with %d cells storing 1" % (window_ns, n_one))
    i_hold = params["I_IDLE"] + params["I_SEL"] + n_one * params["I_ONE"]      # uA
    step = params["V_EQ"] - n_one * params["V_MID"]                           # V
    droop = step + i_hold * window_ns / params["C_BL"]                        # V
    return droop / window_ns * 1e6


def parse_cases(text, prefix, cases):
    """{(cycle, bit): value} from lines `PREFIX_k_b = value`; every case must be there once."""
    out = {}
    for k, b in cases:
        out[(k, b)] = read_figure(text, "%s_%d_%d" % (prefix, k, b))
    return out


def agreement(model, spice):
    """(worst absolute error in %, worst model access, worst transistor access) over the cases;
    both maps must hold the same cases."""
    if not spice or set(model) != set(spice):
        raise MeasureError("model cases %s and transistor cases %s differ"
                           % (sorted(model), sorted(spice)))
    errors = []
    for case in spice:
        if not spice[case] > 0 or not model[case] > 0:
            raise MeasureError("access time not positive in case %s" % (case,))
        errors.append(abs(model[case] - spice[case]) / spice[case] * 100)
    return max(errors), max(model.values()), max(spice.values())


# --- the model's parameters --------------------------------------------------------------------

def params_text(params, corner):
    """The model's parameter list at a corner, as named overrides for an instance of nailrf."""
    missing = [n for n, _ in PARAMS if n not in params]
    if missing:
        raise MeasureError("parameters missing: %s" % missing)
    lines = ["// nailrf model parameters at %s: generated by benches/model.py from its block" % corner,
             "// simulations (make model-params copies them here); do not edit"]
    for n, (name, unit) in enumerate(PARAMS):
        comma = "," if n < len(PARAMS) - 1 else ""
        lines.append(".%-10s%s// %s" % (name, ("(%.6g)%s" % (params[name], comma)).ljust(16), unit))
    return "\n".join(lines) + "\n"


def parse_params(text):
    """{NAME: value} from a parameter file written by params_text."""
    found = dict((m.group(1), float(m.group(2))) for m in
                 re.finditer(r"^\.(\w+)\s*\(([-+0-9.eE]+)\)", text, re.M))
    names = [n for n, _ in PARAMS]
    if sorted(found) != sorted(names):
        raise MeasureError("parameter file names %s, expected %s" % (sorted(found), sorted(names)))
    return found


def with_defaults(sv_text, params):
    """The model's source with its typical block holding these values, comments aligned."""
    start, end = sv_text.find(BEGIN), sv_text.find(END)
    if start < 0 or end < start:
        raise MeasureError("model has no %s ... %s block" % (BEGIN, END))
    block = sv_text[start:end]
    for name, _ in PARAMS:
        pattern = re.compile(r"^(\s*parameter real %s\s*=\s*)[-+0-9.eE]+(,?)\s*(//.*)$" % name, re.M)
        if len(pattern.findall(block)) != 1:
            raise MeasureError("typical block does not declare %s once" % name)
        block = pattern.sub(lambda m: m.group(1) + ("%.6g" % params[name] + m.group(2)).ljust(13)
                            + m.group(3), block)
    return sv_text[:start] + block + sv_text[end:]


# --- the model in Icarus -----------------------------------------------------------------------

def model_bench(contents, rows_read, cases):
    """An Icarus bench that reads the rows in order, one a 10 ns cycle as the read bench does,
    and prints each case's access (CLK rise + T_CLK_RWL to Q) and Q at each access phase's end."""
    lines = ["`timescale 1ns/1ps", "module model_read;",
             "  logic CLK = 0, RE = 0, WE = 0;",
             "  logic [3:0] RA = 0, WA = 0;",
             "  logic [15:0] D = 0, Q;",
             "  int cycle = -1;",
             "  real t_rise;",
             "  nailrf #(", '`include "params.svh"', "  ) u_macro (.*);", "",
             "  initial begin"]
    for r in range(ROWS):
        word = "".join(str(contents[r][b]) for b in reversed(range(16)))
        lines.append("    u_macro.mem[%d] = 16'b%s;" % (r, word))
    for k, r in enumerate(rows_read):
        lines += ["    #5 RE = 1; RA = %d;" % r,
                  "    #5 CLK = 1; cycle = %d; t_rise = $realtime;" % k,
                  "    #4.95 $display(\"q_%d = %%b\", Q);" % k,
                  "    #0.05 CLK = 0;"]
    lines += ["    $display(\"swing_v = %f\", u_macro.swing);", "    $finish;", "  end", ""]
    for b in sorted({b for _, b in cases}):
        lines.append("  always @(posedge Q[%d]) $display(\"acc_%%0d_%d = %%.6f\", cycle, "
                     "$realtime - t_rise - u_macro.T_CLK_RWL);" % (b, b))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def model_words(text, rows_read):
    """{cycle: word string, bit 15 first} from the model bench's q_k lines."""
    out = {}
    for k in range(len(rows_read)):
        m = re.findall(r"^q_%d = ([01xz]{16})\s*$" % k, text, re.M)
        if len(m) != 1:
            raise MeasureError("model bench printed q_%d %d times" % (k, len(m)))
        out[k] = m[0]
    return out


def read_errors(words, contents, rows_read):
    """Bits the model read wrong (an unknown bit is wrong)."""
    n = 0
    for k, r in enumerate(rows_read):
        expect = "".join(str(contents[r][b]) for b in reversed(range(16)))
        n += sum(a != e for a, e in zip(words[k], expect))
    return n


# --- runs --------------------------------------------------------------------------------------

def icarus(folder, model_path, bench_text):
    path = os.path.join(folder, "model_read.sv")
    with open(path, "w") as f:
        f.write(bench_text)
    print("model: iverilog and vvp", flush=True)
    out = os.path.join(folder, "model_read.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", out, path, model_path],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", out], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_read.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"error|warning", run.stderr, re.I):
        raise MeasureError("vvp failed:\n" + run.stdout + run.stderr)
    return run.stdout


def hold_params(folder, includes, temp_line, c_bl):
    """V_EQ, V_MID (V) and I_IDLE, I_SEL, I_ONE (uA) from model_hold.sp and model_leak.sp, at the
    corner's temperature or at the one that temp_line sets; c_bl in F."""
    log = ngspice(folder, "model_hold", fill(template("model_hold.sp"), {
        "INCLUDES": includes, "TEMP": temp_line, "CELLS_ZERO": cell_states("xz", set()),
        "CELLS_ONE": cell_states("xo", set(range(1, ROWS)))}))
    log_hold = log
    v_start, v_hold = read_figure(log, "v_start"), read_figure(log, "v_hold")
    log = ngspice(folder, "model_leak", fill(template("model_leak.sp"), {
        "INCLUDES": includes, "TEMP": temp_line, "V_HOLD": "%.4f" % v_hold,
        "CELLS_IDLE": cell_states("xidle", set()), "CELLS_SEL": cell_states("xsel", set()),
        "CELLS_ONE": cell_states("xone", set(range(1, ROWS)))}))
    i_idle, i_sel, i_one = leak_terms(read_figure(log, "q_idle"), read_figure(log, "q_sel"),
                                      read_figure(log, "q_one"), T_LEAK_WINDOW)
    drop_one = read_figure(log_hold, "v_one_start") - read_figure(log_hold, "v_one_end")
    drop_zero = v_start - read_figure(log_hold, "v_zero_end")
    v_mid = midpoint_step(drop_one, drop_zero, i_one, T_HOLD_WINDOW, c_bl)
    return {"V_EQ": v_start - v_hold, "V_MID": v_mid, "I_IDLE": i_idle * 1e6,
            "I_SEL": i_sel * 1e6, "I_ONE": i_one * 1e6}


def hold_at_hot(d, includes, root, c_bl):
    """The model's hold terms and the hold bench's droop rate (mV/us), both at T_HOT."""
    temp_line = ".temp %d" % T_HOT
    terms = hold_params(os.path.join(d, "hold_hot"), includes, temp_line, c_bl)
    deck = with_includes(template("holdlong.sp"), includes + "\n" + temp_line, root)
    log = ngspice(os.path.join(d, "holdlong_hot"), "holdlong", deck)
    return terms, read_figure(log, "droop_mv_per_us")


def block_params(d, includes, netlist_text, root):
    """The model's parameters from the block simulations, in its units, with further figures."""
    ones = set(range(ROWS - 1))
    fig = {}

    # precharge and trip levels: the margin bench's own deck
    log = ngspice(os.path.join(d, "margin"), "margin",
                  flat_probes(with_includes(template("margin.sp"), includes, root), netlist_text))
    v_pre = round(min(read_figure(log, "v_pre_v"), read_figure(log, "v_start_v")), 4)
    v_trip = round(read_figure(log, "v_trip_v"), 4)
    if not v_pre > v_trip:
        raise MeasureError("no margin: V_PRE %.4f V at or below V_TRIP %.4f V" % (v_pre, v_trip))

    # read current over the swing, and leakage at V_PRE
    folder = os.path.join(d, "cell")
    out = os.path.join(folder, "sweep.txt")
    ngspice(folder, "model_cell", fill(template("model_cell.sp"), {
        "INCLUDES": includes, "V_PRE": "%.4f" % v_pre, "V_TRIP": "%.4f" % v_trip,
        "OUT": out,
        "CELLS_ON": cell_states("xon", ones), "CELLS_OFF": cell_states("xoff", ones)}))
    rows = read_columns(out, 6)
    i_cell, _ = cell_current([r[1] for r in rows], [r[3] for r in rows],
                             [r[5] for r in rows], v_trip, v_pre)

    # capacitances by charge: RBL ramped over the swing in about the read's time
    folder = os.path.join(d, "cap")
    c_guess = 100e-15
    t_ramp = c_guess * (v_pre - v_trip) / i_cell
    log = ngspice(folder, "model_cap", fill(template("model_cap.sp"), {
        "INCLUDES": includes, "V_PRE": "%.4f" % v_pre, "V_TRIP": "%.4f" % v_trip,
        "T_RAMP_END": "%.4gn" % (1 + t_ramp * 1e9), "T_STOP": "%.4gn" % (2.5 + t_ramp * 1e9),
        "V_VG": "%.4f" % (v_pre / 2),
        "CELLS_BL": cell_states("xbl", ones), "CELLS_VG": cell_states("xvg", ones),
        "CELLS_WL": cell_states("xwl", ones)}))
    c_bl = capacitance(read_figure(log, "q_bl"), v_trip - v_pre)
    c_vg = capacitance(read_figure(log, "q_vg"), v_pre / 2)
    c_rwl = capacitance(read_figure(log, "q_wl"), float(os.environ["SIGNOFF_VDD"]))
    fig["t_ramp_ns"] = t_ramp * 1e9

    # hold of a read of 0: u's equalisation step, the midpoints' return and the leakage terms
    hold = hold_params(os.path.join(d, "hold"), includes, "* at the corner's temperature", c_bl)

    # phase-line loads of the columns that the sense deck leaves out
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = ngspice(os.path.join(d, "load"), "model_load", fill(template("model_load.sp"), {
        "INCLUDES": includes, "CELLS": cell_states("x1", ones)}))
    loads = phase_loads({line: read_figure(log, "q_" + line.lower()) for line in PHASE_LINES},
                        vdd, COLUMNS_ELSEWHERE)
    for line in PHASE_LINES:
        fig["c_%s_column_ff" % line.lower()] = loads[line] / COLUMNS_ELSEWHERE * 1e15

    # sense delay, y's edge, release level and word-line edge, the phases and word line from
    # ctrl, the predecoder and the row drivers
    folder = os.path.join(d, "sense")
    fields = {"C_%s13" % line: "%.4gf" % (loads[line] * 1e15) for line in PHASE_LINES}
    log = ngspice(folder, "model_sense", flat_probes(fill(template("model_sense.sp"), dict(fields, **{
        "INCLUDES": includes, "V_TRIP": "%.4f" % v_trip, "V_MID": "%.4f" % ((v_pre + v_trip) / 2),
        "C_RWL14": "%.4gf" % (14 * c_rwl * 1e15), "C_RWL16": "%.4gf" % (16 * c_rwl * 1e15),
        "CELLS_RD": cell_states("xrd", ones), "CELLS_WL": cell_states("xwl", ones),
        "CELLS_REF": cell_states("xref", ones)})), netlist_text))
    if read_figure(log, "q_first") > vdd / 2:
        raise MeasureError("model_sense: the read of 0 returned 1")
    t_rwl, t_trip, t_x, t_q = (read_figure(log, n) for n in ("t_rwl", "t_trip", "t_x", "t_q"))
    t_sense = sense_delay(t_rwl, t_trip, t_x)
    t_wl = word_line_delay(t_rwl, T_SENSE_DECK_END, read_figure(log, "q_cell"),
                           read_figure(log, "i_end"))
    fig["column_access_ns"] = (t_q - t_rwl) * 1e9
    fig["column_t_dout_ns"] = dout_delay(t_x, t_q) * 1e9
    edge = y_edge(*(read_figure(log, n) for n in ("t_y20", "t_y50", "t_y80")), vdd)
    fig["y_rise_20_80_ps"] = (read_figure(log, "t_y80") - read_figure(log, "t_y20")) * 1e12

    # dout alone: X pulled down by a stand-in of MN9 on y's edge, LAT and PREX_B from ctrl
    fields = {"C_%s%d" % (line, n): "%.4gf" % (loads[line] / COLUMNS_ELSEWHERE * n * 1e15)
              for line, n in DOUT_DECK_LOADS.items()}
    c_x = wire_capacitance(netlist_text, "X")
    fig["c_x_wire_ff"] = c_x * 1e15
    log_dout = ngspice(os.path.join(d, "dout"), "model_dout", fill(template("model_dout.sp"), dict(
        fields, INCLUDES=includes, Y_EDGE=edge, C_X_WIRE="%.4gf" % (c_x * 1e15))))
    if read_figure(log_dout, "q_first") > vdd / 2:
        raise MeasureError("model_dout: the read of 0 returned 1")
    t_dout = dout_delay(read_figure(log_dout, "t_x"), read_figure(log_dout, "t_q"))
    fig["dout_x_after_lat_ns"] = (read_figure(log_dout, "t_x") - read_figure(log_dout, "t_lat")) * 1e9
    fig["dout_x_after_prex_ns"] = (read_figure(log_dout, "t_x") - read_figure(log_dout, "t_prex")) * 1e9

    params = {"VDD": float(os.environ["SIGNOFF_VDD"]), "V_PRE": v_pre, "V_TRIP": v_trip,
              "V_REL": read_figure(log, "v_rel"), "C_BL": c_bl * 1e15, "C_VG": c_vg * 1e15,
              "I_CELL": i_cell * 1e6, "T_WL": t_wl * 1e9, "T_SENSE": t_sense * 1e9,
              "T_DOUT": t_dout * 1e9}
    params.update(hold)
    fig["c_rwl_ff"] = c_rwl * 1e15
    return params, fig


def main():
    root = os.getcwd()
    d = os.environ["SIGNOFF_DIR"]
    corner = "%s (%s V, %s C)" % (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"],
                                  os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    # signoff's netlist holds the column; the macro's other leaf cells are their schematics
    library = os.path.join(d, "library.spice")
    with open(library, "w") as f:
        f.write(cell_library(netlist_text, root))
    includes = ".include %s\n.include %s" % (header, library)
    cases = access_cases()
    print("model: %s, %d access cases" % (corner, len(cases)), flush=True)

    # the transistor read and the word-line path beside the block runs
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        waves = os.path.join(d, "read", "waves.txt")
        read = pool.submit(ngspice, os.path.join(d, "read"), "read",
                           with_case_prints(with_includes(template("read.sp"), includes, root),
                                            cases, waves))
        # the phases bench, with its line loads from the extracted column, gives T_CLK_RWL
        phases = pool.submit(phases_bench.run_phases, os.path.join(d, "phases"), includes, root,
                             float(os.environ["SIGNOFF_VDD"]))
        blocks = pool.submit(block_params, d, includes, netlist_text, root)
        params, fig = blocks.result()
        hot = pool.submit(hold_at_hot, d, includes, root, params["C_BL"] * 1e-15)
        hot_terms, spice_droop = hot.result()
        params["T_CLK_RWL"] = phases.result()["t_clk_rwl_ns"]
        read_log = read.result()

    with open(os.path.join(d, "params.svh"), "w") as f:
        f.write(params_text(params, corner))

    spice = parse_cases(read_log, "acc", cases)
    spice_bitline, spice_sense, spice_dout = split_access(read_columns(waves, 2 * len(wave_vectors())), cases,
                                              params["V_TRIP"], params["VDD"])
    contents, rows_read = gen_benches.read_contents(), gen_benches.READ_ROWS
    text = icarus(d, os.path.join(root, "model", "nailrf.sv"), model_bench(contents, rows_read, cases))
    model = parse_cases(text, "acc", cases)
    n_wrong = read_errors(model_words(text, rows_read), contents, rows_read)
    if n_wrong:
        raise MeasureError("the model read %d bits wrong" % n_wrong)
    error, model_worst, spice_worst = agreement(model, spice)

    print("access_error_pct = %.3f" % error)
    print("model_access_ns = %.4f" % model_worst)
    print("spice_access_ns = %.4f" % spice_worst)
    print("read_t_access_ns = %.4f" % read_figure(read_log, "t_access_ns"))
    print("model_swing_v = %.4f" % read_figure(text, "swing_v"))
    print("spice_swing_v = %.4f" % read_figure(read_log, "swing_v"))
    print("spice_t_clk_rwl_ns = %.4f" % read_figure(read_log, "t_clk_rwl_ns"))
    print("spice_t_bitline_ns = %.4f" % (spice_bitline * 1e9))
    print("spice_t_sense_ns = %.4f" % (spice_sense * 1e9))
    print("spice_t_dout_ns = %.4f" % (spice_dout * 1e9))
    model_bitline = params["T_WL"] + params["C_BL"] * (params["V_PRE"] - params["V_TRIP"]) / params["I_CELL"]
    print("model_t_bitline_ns = %.4f" % model_bitline)
    print("v_pre_v = %.4f" % params["V_PRE"])
    print("v_trip_v = %.4f" % params["V_TRIP"])
    print("v_rel_v = %.4f" % params["V_REL"])
    print("c_bl_ff = %.3f" % params["C_BL"])
    print("c_vg_ff = %.3f" % params["C_VG"])
    print("i_cell_ua = %.3f" % params["I_CELL"])
    print("v_eq_mv = %.3f" % (params["V_EQ"] * 1e3))
    print("v_mid_mv = %.4f" % (params["V_MID"] * 1e3))
    print("i_idle_pa = %.4g" % (params["I_IDLE"] * 1e6))
    print("i_sel_pa = %.4g" % (params["I_SEL"] * 1e6))
    print("i_one_pa = %.4g" % (params["I_ONE"] * 1e6))
    # the hold bench's condition at T_HOT: the other 15 cells store 1, over its 100 ns
    window_ns = T_LEAK_WINDOW * 1e9
    print("model_droop_hot_mv_per_us = %.3f" % hold_droop(dict(params, **hot_terms), ROWS - 1, window_ns))
    print("spice_droop_hot_mv_per_us = %.3f" % spice_droop)
    print("t_wl_ns = %.4f" % params["T_WL"])
    print("t_sense_ns = %.4f" % params["T_SENSE"])
    print("t_dout_ns = %.4f" % params["T_DOUT"])
    print("t_clk_rwl_ns = %.4f" % params["T_CLK_RWL"])
    for name, value in sorted(fig.items()):
        print("%s = %.4f" % (name, value))


def write_defaults(params_path, model_path):
    """Writes the typical block of the model from a parameter file (make model-params)."""
    with open(params_path) as f:
        params = parse_params(f.read())
    with open(model_path) as f:
        source = f.read()
    with open(model_path, "w") as f:
        f.write(with_defaults(source, params))
    print("model: %s defaults from %s" % (model_path, params_path))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--defaults"] and len(sys.argv) == 3:
            write_defaults(sys.argv[2], os.path.join(os.path.dirname(HERE), "model", "nailrf.sv"))
        elif len(sys.argv) > 1:
            raise MeasureError("usage: model.py [--defaults model/params/tt.svh]")
        else:
            main()
    except (MeasureError, OSError, KeyError, concurrent.futures.CancelledError) as e:
        sys.stderr.write("model: %s\n" % e)
        sys.exit(1)
