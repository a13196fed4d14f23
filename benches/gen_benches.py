#!/usr/bin/env python3
"""Types out the macro benches benches/read.sp, pattern.sp, pattern200.sp and power.sp, whose
stimulus is regular but long (one PWL point pair per input change, one sample per bit read).
Run: python3 benches/gen_benches.py (writes the decks; --check compares them).
The decks are generated: edit this script, not them.

Stimulus: CLK through 50 ohm with 100 ps edges; each input changes T_LAUNCH after the CLK rise that
launches it, with a 100 ps edge, through R_SRC. T_LAUNCH is below the fastest clock-to-Q of
sky130_fd_sc_hd__dfxtp_1 in the kit's Liberty (0.166 ns at ff_n40C_1v95, smallest load), so the
registers' hold is exercised at every corner. In the read bench each Q drives the D pin of a
kit sky130_fd_sc_hd__dfxtp_1 plus 5 fF; the other decks load it with C_Q, that pin's 1.68 fF
(tt_025C_1v80) plus 5 fF.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "cells"))
from gen_nailrf import SPLIT_SUPPLIES, wires_instance  # noqa: E402

N_ROWS, N_BITS = 16, 16
T_EDGE = 0.1      # ns, clock and input edges
T_LAUNCH = 0.15   # ns after CLK rise
R_SRC = "1k"      # input source resistance
C_Q = "6.7f"      # Q load
C_Q_WIRE = "5f"   # Q load beside the read bench's flip-flop
T_IDLE = 10.0     # ns of CLK low before the first rising edge: first precharge from power-up


def checkerboard(row, inverse=False):
    """Row data of the checkerboard: bit b of row r is (r + b) mod 2; inverse flips every bit."""
    return [((row + b) % 2) ^ int(inverse) for b in range(N_BITS)]


class Stimulus:
    """Cycle-by-cycle operations on the macro: a write (row, data) and/or a read (row)."""

    def __init__(self, period_ns):
        self.period = period_ns
        self.cycles = []   # list of dict(write=(row, data) or None, read=row or None)

    def add(self, write=None, read=None):
        self.cycles.append({"write": write, "read": read})

    def rise(self, k):
        return T_IDLE + k * self.period

    def fall(self, k):
        return self.rise(k) + self.period / 2

    def levels(self):
        """Per input pin, its level in each cycle (what the register captures at that rise)."""
        pins = {p: [] for p in ["RE", "WE"] + [f"RA{i}" for i in range(4)]
                + [f"WA{i}" for i in range(4)] + [f"D{b}" for b in range(N_BITS)]}
        last = {p: 0 for p in pins}
        for c in self.cycles:
            now = dict(last)
            now["RE"] = int(c["read"] is not None)
            now["WE"] = int(c["write"] is not None)
            if c["read"] is not None:
                for i in range(4):
                    now[f"RA{i}"] = (c["read"] >> i) & 1
            if c["write"] is not None:
                row, data = c["write"]
                for i in range(4):
                    now[f"WA{i}"] = (row >> i) & 1
                for b in range(N_BITS):
                    now[f"D{b}"] = data[b]
            for p in pins:
                pins[p].append(now[p])
            last = now
        return pins

    def expected_reads(self, initial):
        """(cycle, row, data) for every read, from a memory model starting at `initial` (rows x
        bits); a write lands at the end of its cycle, so a read of another row in the same cycle
        sees the old contents."""
        mem = [list(r) for r in initial]
        reads = []
        for k, c in enumerate(self.cycles):
            if c["read"] is not None:
                if c["write"] is not None and c["write"][0] == c["read"]:
                    raise ValueError(f"cycle {k}: read of the row being written is undefined")
                reads.append((k, c["read"], list(mem[c["read"]])))
            if c["write"] is not None:
                row, data = c["write"]
                mem[row] = list(data)
        return reads

    def sources(self):
        lines = []
        per = self.period
        lines.append(f"VCLK clk_src 0 pulse(0 {{vdd}} {T_IDLE - T_EDGE / 2:.3f}n {T_EDGE}n {T_EDGE}n "
                     f"{per / 2 - T_EDGE:.3f}n {per:.3f}n)")
        lines.append("RCLK clk_src CLK 50")
        for pin, lv in self.levels().items():
            pts = [(0.0, lv[0])]
            for k in range(1, len(lv)):
                if lv[k] != lv[k - 1]:
                    t = self.rise(k - 1) + T_LAUNCH
                    pts.append((t, lv[k - 1]))
                    pts.append((t + T_EDGE, lv[k]))
            pwl = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in pts)
            lines.append(f"V{pin} {pin.lower()}_src 0 pwl({pwl})")
            lines.append(f"R{pin} {pin.lower()}_src {pin} {R_SRC}")
        return lines

    def t_end(self):
        return self.rise(len(self.cycles))


def cell_node(bit, row, node):
    """A cell's storage node: the column brings each cell's Q and QB out as Q<row>, QB<row>."""
    return f"xdut.xcol{bit}.{node}{row}"


def dut_lines():
    ports = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
             + [f"D{b}" for b in range(N_BITS)] + [f"Q{b}" for b in range(N_BITS)] + ["VDD", "0"])
    lines = ["XDUT " + " ".join(ports) + " nailrf", "* straps between the blocks", wires_instance()]
    lines += [f"CQ{b} Q{b} 0 {C_Q}" for b in range(N_BITS)]
    return lines


def read_dut_lines():
    """The macro with each Q on the D pin of a kit flip-flop plus C_Q_WIRE. The flip-flops take
    the clock source through their own 50 ohm, so the macro's CLK pin carries only its own load."""
    ports = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
             + [f"D{b}" for b in range(N_BITS)] + [f"Q{b}" for b in range(N_BITS)] + ["VDD", "0"])
    lines = [".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "XDUT " + " ".join(ports) + " nailrf", "* straps between the blocks", wires_instance(),
             "* the next stage: a flip-flop's D pin and 5 fF of wire on each Q",
             "RCLK_NEXT clk_src clk_next 50"]
    for b in range(N_BITS):
        lines.append(f"XNEXT{b} clk_next Q{b} 0 0 VDD VDD qnext{b} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"CQ{b} Q{b} 0 {C_Q_WIRE}")
    return lines


def split_dut_lines():
    """The macro with one supply port a block group (cells/nailrf_split.sp), each fed from VDD
    through its own 0 V ammeter Vsup_GROUP."""
    rails = list(SPLIT_SUPPLIES.values())
    ports = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
             + [f"D{b}" for b in range(N_BITS)] + [f"Q{b}" for b in range(N_BITS)] + rails + ["0"])
    lines = ["XDUT " + " ".join(ports) + " nailrf_split", "* straps between the blocks", wires_instance()]
    lines += [f"Vsup_{group} VDD {rail} 0" for group, rail in SPLIT_SUPPLIES.items()]
    lines += [f"CQ{b} Q{b} 0 {C_Q}" for b in range(N_BITS)]
    return lines


def row_plines(row):
    """The read predecoder's two lines that select a row (cells/gen_nailrf.py's row drivers)."""
    return (f"rp0_{row & 3}", f"rp1_{row >> 2}")


def threshold_lines():
    """vtref at VDD - |Vtp| of MP4: a copy of MP4 (3/0.15, body on VDD) as a diode from VDD,
    carrying the constant-current threshold's 100 nA x W/L."""
    return ["* MP4's turn-on level, VDD - |Vtp|: a copy of MP4 as a diode carrying 100 nA x W/L",
            "XMP4_copy vtref vtref VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58",
            "Ivtref vtref 0 2u"]


def ic_lines(contents):
    out = []
    for r in range(N_ROWS):
        for b in range(N_BITS):
            q = contents[r][b]
            out.append(f".ic v({cell_node(b, r, 'q')})={'{vdd}' if q else '0'} "
                       f"v({cell_node(b, r, 'qb')})={'0' if q else '{vdd}'}")
    return out


def header(title, top="nailrf"):
    return [f"{title} (typed out by benches/gen_benches.py)",
            "* cells start from .ic, every other node from 0 V (uic); KLU and device bypass gave the",
            "* read bench's figures within 0.3 % of the plain solver",
            ".option klu bypass=1",
            f".include $ROOT/cells/{top}.sp",
            ".include $ROOT/cells/nailrf_wires.sp",
            "",
            "* supply",
            "Vdd VDD 0 {vdd}",
            "",
            "* clock and registered inputs, first CLK rise after 10 ns of precharge from power-up"]


def pattern_stimulus(period):
    """Checkerboard written to row i while row i-1 is read (17 cycles); then row i read while the
    inverse is written to row i-1 (17 cycles), so a write that also lands in a row not yet read
    (a row i+8 alias, a glitching wordline) is read back wrong; then all 16 rows read."""
    s = Stimulus(period)
    for i in range(N_ROWS + 1):
        s.add(write=(i, checkerboard(i)) if i < N_ROWS else None, read=i - 1 if i > 0 else None)
    for i in range(N_ROWS + 1):
        s.add(write=(i - 1, checkerboard(i - 1, True)) if i > 0 else None, read=i if i < N_ROWS else None)
    for i in range(N_ROWS):
        s.add(read=i)
    return s


def sample_times(s, k):
    """Q of a read in cycle k is sampled 50 ps before the CLK fall that ends its access phase,
    and 50 ps before the next CLK rise (held through the precharge phase)."""
    return s.fall(k) - 0.05, s.rise(k + 1) - 0.05


def pattern_deck(period, title, dut=None):
    """dut(stimulus, reads) gives the lines of the circuit under test and its initial state; the
    default is the nailrf macro. The tests put known Q waveforms in its place."""
    s = pattern_stimulus(period)
    initial = [checkerboard(r, True) for r in range(N_ROWS)]   # every first write flips the cell
    reads = s.expected_reads(initial)
    body = dut(s, reads) if dut else dut_lines() + ic_lines(initial)
    lines = header(title)
    lines += s.sources() + ["", "* macro, each Q loaded as a kit flip-flop D pin plus 5 fF, cells from .ic"] + body
    lines.append("")
    lines.append("* bit_errors: each Q sampled at the end of its access phase and before the next CLK")
    lines.append("* rise; a bit is wrong if either sample is, or if a sample is missing")
    lines.append(".save " + " ".join(f"v(q{b})" for b in range(N_BITS)) + " v(vdd)")
    lines.append(f".tran 100p {s.t_end():.3f}n uic")
    lines.append(".control")
    lines.append("run")
    lines.append("meas tran vsup find v(vdd) at=1n")
    lines.append("let vh = vsup/2")
    lines.append("let nerr = 0")
    lines.append("let nok = 0")
    nbits = 0
    for k, row, data in reads:
        t_acc, t_hold = sample_times(s, k)
        for b in range(N_BITS):
            lines.append(f"meas tran a{k}_{b} find v(q{b}) at={t_acc:.3f}n")
            lines.append(f"meas tran h{k}_{b} find v(q{b}) at={t_hold:.3f}n")
            lines.append(f"let nerr = nerr + ((abs((a{k}_{b} gt vh) - {data[b]}) + "
                         f"abs((h{k}_{b} gt vh) - {data[b]})) gt 0)")
            lines.append(f"let nok = nok + 1 + 0*a{k}_{b} + 0*h{k}_{b}")
            nbits += 1
    # a sample that ngspice could not take leaves its let undone: it counts as a wrong bit
    lines.append(f"let samples_missing = {nbits} - nok")
    lines.append("let bit_errors = nerr + samples_missing")
    lines.append(f"let bits_read = {nbits}")
    lines.append("print bit_errors bits_read samples_missing")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def power_deck(dut=None):
    """dut(stimulus, reads) gives the circuit under test in place of the macro (tests): it feeds
    each block group's supply port from VDD through an ammeter Vsup_GROUP, as split_dut_lines()."""
    period = 10.0
    s = Stimulus(period)
    words = [[(r * 7 + b * 3 + r * b) % 2 for b in range(N_BITS)] for r in range(4)]
    rows = [3, 12, 5, 10, 6, 9]
    for n, r in enumerate(rows):
        data = words[n % 4]
        s.add(write=(r, data))
        s.add(read=r)
    n_power = len(s.cycles)
    s.add()                    # an idle cycle after the last read: Q must hold through it
    s.add(write=(2, words[1]))  # and a write after the idle cycle
    initial = [checkerboard(r) for r in range(N_ROWS)]
    reads = s.expected_reads(initial)
    lines = header("power: average supply power and its split by block group, write and read alternating at 100 MHz",
                   "nailrf_split")
    lines += s.sources() + ["", "* macro: writes and reads alternating, then an idle cycle and a write;",
                            "* each block group's supply through its own ammeter"]
    lines += dut(s, reads) if dut else split_dut_lines() + ic_lines(initial)
    lines.append("")
    lines.append("* avg_power_mw over whole cycles from the third; p_GROUP_mw: the same average of each")
    lines.append("* block group's supply current times VDD, printed only when every group was measured,")
    lines.append("* with split_sum_mw their sum; a line's charge counts in the group that drives it (the")
    lines.append("* phase lines in ctrl, the wordlines in rowdrv); q_hold_errors: Q bits that differ from")
    lines.append("* the last word read at the end of each later write or idle cycle")
    amps = " ".join(f"i(vsup_{group})" for group in SPLIT_SUPPLIES)
    lines.append(f".save i(vdd) v(vdd) {amps} " + " ".join(f"v(q{b})" for b in range(N_BITS)))
    lines.append(f".tran 100p {s.t_end():.3f}n uic")
    lines.append(".control")
    lines.append("run")
    t0, t1 = s.rise(2), s.rise(n_power)
    lines.append(f"meas tran iavg avg i(vdd) from={t0:.3f}n to={t1:.3f}n")
    lines.append("meas tran vsup find v(vdd) at=1n")
    lines.append("let vh = vsup/2")
    lines.append("let avg_power_mw = -iavg*vsup*1e3")
    lines.append("print avg_power_mw")
    lines.append("")
    lines.append("* split: each group's current flows from VDD into its own port")
    lines.append("let ngroups = 0")
    lines.append("let split = 0")
    for group in SPLIT_SUPPLIES:
        lines.append(f"meas tran i_{group} avg i(vsup_{group}) from={t0:.3f}n to={t1:.3f}n")
        lines.append(f"let p_{group}_mw = i_{group}*vsup*1e3")
        lines.append(f"let split = split + p_{group}_mw")
        lines.append(f"let ngroups = ngroups + 1 + 0*i_{group}")
    lines.append(f"if ngroups = {len(SPLIT_SUPPLIES)}")
    lines.append("  let split_sum_mw = split")
    lines.append("  print " + " ".join(f"p_{group}_mw" for group in SPLIT_SUPPLIES) + " split_sum_mw")
    lines.append("else")
    lines.append("  echo power: no split printed as the supply current of a block group is missing")
    lines.append("end")
    lines.append("")
    lines.append("let nerr = 0")
    lines.append("let nok = 0")
    checks = 0
    last = None
    for k, c in enumerate(s.cycles):
        if c["read"] is not None:
            last = [d for kk, _r, d in reads if kk == k][0]
            continue
        if last is None:
            continue
        t = s.rise(k + 1) - 0.05
        for b in range(N_BITS):
            lines.append(f"meas tran h{k}_{b} find v(q{b}) at={t:.3f}n")
            lines.append(f"let nerr = nerr + abs((h{k}_{b} gt vh) - {last[b]})")
            lines.append(f"let nok = nok + 1 + 0*h{k}_{b}")
            checks += 1
    lines.append(f"let q_hold_errors = nerr + ({checks} - nok)")
    lines.append("print q_hold_errors")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


T_SETTLE = 300.0  # ns of standby before the standby current is averaged
T_WINDOW = 100.0  # ns, each of the two averaging windows


def latch_ic_lines():
    """Every latch of the macro in a stated state, as after a read of 0 with the inputs at 0: each
    register's slave holds 0 (S1 and SFB high, so Q low), each dout holds Q low (QB high) with X
    precharged (XB low). Q and X are ports, so only the latches' inner nodes and Q's pin are set."""
    out = []
    registers = ["re", "we"] + [f"ra{i}" for i in range(4)] + [f"wa{i}" for i in range(4)]
    paths = [f"xdut.xreg_{r}" for r in registers] + [f"xdut.xdin{b}.xreg" for b in range(N_BITS)]
    for path in paths:
        out.append(f".ic v({path}.s1)={{vdd}} v({path}.sfb)={{vdd}}")
    for b in range(N_BITS):
        out.append(f".ic v(xdut.xdo{b}.qb)={{vdd}} v(xdut.xdo{b}.xb)=0 v(q{b})=0")
    return out


def standby_deck(dut=None):
    """CLK stopped low from power-up, every input low: every column in its precharge phase. dut()
    gives the circuit under test in place of the macro (tests), fed as split_dut_lines()."""
    initial = [checkerboard(r) for r in range(N_ROWS)]
    pins = (["CLK", "RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)]
            + [f"D{b}" for b in range(N_BITS)])
    lines = ["standby: supply current with CLK stopped low, by block group (typed out by benches/gen_benches.py)",
             "* cells and latches start from .ic, every other node from 0 V (uic)",
             ".option klu bypass=1",
             ".include $ROOT/cells/nailrf_split.sp",
             ".include $ROOT/cells/nailrf_wires.sp",
             "",
             "* supply",
             "Vdd VDD 0 {vdd}",
             "",
             "* CLK held low through 50 ohm, every other input through its source resistance"]
    lines += [f"R{pin} {pin} 0 {'50' if pin == 'CLK' else R_SRC}" for pin in pins]
    lines += ["", "* macro, each block group's supply through its own ammeter"]
    lines += dut() if dut else split_dut_lines() + ic_lines(initial) + latch_ic_lines()
    t1, t2, t3 = T_SETTLE - T_WINDOW, T_SETTLE, T_SETTLE + T_WINDOW
    lines += ["",
              "* standby_ua: the supply current averaged over the last window, after settling;",
              "* standby_drift_pct: its change from the window before; standby_GROUP_ua: each",
              "* group's share, standby_column_ua the columns' share a column",
              ".save i(vdd) " + " ".join(f"i(vsup_{group})" for group in SPLIT_SUPPLIES),
              f".tran 1n {t3:.0f}n uic",
              ".control",
              "run",
              f"meas tran iearly avg i(vdd) from={t1:.0f}n to={t2:.0f}n",
              f"meas tran ilate avg i(vdd) from={t2:.0f}n to={t3:.0f}n",
              "let standby_ua = -ilate*1e6",
              "let standby_drift_pct = (ilate - iearly)/ilate*100",
              "print standby_ua standby_drift_pct",
              "let ngroups = 0"]
    for group in SPLIT_SUPPLIES:
        lines.append(f"meas tran i_{group} avg i(vsup_{group}) from={t2:.0f}n to={t3:.0f}n")
        lines.append(f"let ngroups = ngroups + 1 + 0*i_{group}")
    lines += [f"if ngroups = {len(SPLIT_SUPPLIES)}"]
    lines += [f"  let standby_{group}_ua = i_{group}*1e6" for group in SPLIT_SUPPLIES]
    lines += [f"  let standby_column_ua = i_columns*1e6/{N_BITS}",
              "  print " + " ".join(f"standby_{group}_ua" for group in SPLIT_SUPPLIES) + " standby_column_ua",
              "else",
              "  echo standby: no split printed as the supply current of a block group is missing",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def background(bit):
    """The value stored by the cells not read in the read bench: 1 (the discharging value: unselected
    cells load RBL and leak onto it, the slowest read) in bits 0, 1, 4, 5, ..; 0 in bits 2, 3, 6,
    7, .. (less C_BL, so RBL falls further before RVG is released: the largest swing)."""
    return int(bit % 4 < 2)


def read_contents():
    """Row 0 holds 1 on even bits and 0 on odd bits, row 15 the inverse, every other cell its
    column's background."""
    rows = [[background(b) for b in range(N_BITS)] for _ in range(N_ROWS)]
    rows[0] = [int(b % 2 == 0) for b in range(N_BITS)]
    rows[15] = [int(b % 2 == 1) for b in range(N_BITS)]
    return rows


READ_ROWS = [0, 15, 0, 7, 15, 0]   # near, far, near, middle (all 1), far, near


def read_cases():
    """(cycle, bit, case) of each read: case '1a0' (1 after 0), '1a1', '0a1', '0a0' or 'first'."""
    rows = read_contents()
    out = []
    for k, r in enumerate(READ_ROWS):
        for b in range(N_BITS):
            now = rows[r][b]
            if k == 0:
                case = "first"
            else:
                case = f"{now}a{rows[READ_ROWS[k - 1]][b]}"
            out.append((k, b, case))
    return out


def read_deck(dut=None):
    """dut(stimulus) gives the circuit under test in place of the macro (the tests' known
    waveforms); by default the nailrf macro with the contents of read_contents()."""
    s = Stimulus(10.0)
    for r in READ_ROWS:
        s.add(read=r)
    contents = read_contents()
    lines = header("read: access and swing on discharging reads, near and far rows")
    lines += s.sources() + ["", "* macro, rows read " + " ".join(map(str, READ_ROWS)) + "; row 0 holds 1 on even bits, row 15",
                            "* on odd bits; the other cells store 1 in bits 0, 1, 4, 5, .. and 0 in bits 2, 3, 6, 7, .."]
    lines += dut(s) if dut else read_dut_lines() + ic_lines(contents) + threshold_lines()
    lines.append("")
    lines.append("* t_access_ns: worst RWL 50% to Q 50% of a 1 after 0 on the stored-1 background; swing_v:")
    lines.append("* worst RBL at RWL 50% less the lowest RBL of the access phase, every discharging read")
    lines.append("* on both backgrounds; read_errors: Q wrong at the end of an access phase;")
    lines.append("* t_clk_q_min_ns: CLK 50% to the first Q 50% crossing of a read cycle, least over every bit")
    lines.append("* and read (a held 1 falls as LAT opens with X still precharged);")
    lines.append("* t_clk_rwl_ns: worst CLK 50% to RWL 50% (the line is one node of the extracted columns);")
    lines.append("* addr_slack_ps: least time from the last deselected P line's fall to REN's rise, 50%")
    lines.append("* each, on every step of the read address; gap_seb_mp4_ps: least time from SE_B's rise at")
    lines.append("* 90% to PRE_B's fall through MP4's turn-on level (vtref) at each read cycle's CLK fall")
    rbls = " ".join(f"v(xdut.rbl{b}) v(xdut.x{b})" for b in range(N_BITS))
    rwls = " ".join(f"v(xdut.rwl{r})" for r in sorted(set(READ_ROWS)))
    plines = " ".join(f"v(xdut.rp{g}_{v})" for g in range(2) for v in range(4))
    lines.append(".save " + " ".join(f"v(q{b})" for b in range(N_BITS)) + f" {rbls} {rwls} v(clk) v(vdd)"
                 + f" {plines} v(xdut.ren) v(xdut.se_b) v(xdut.pre_b) v(vtref)")
    lines.append(f".tran 100p {s.t_end():.3f}n uic")
    lines.append(".control")
    lines.append("run")
    lines.append("meas tran vsup find v(vdd) at=1n")
    lines.append("let vh = vsup/2")
    lines.append("let tacc = 0")
    lines.append("let swing = 0")
    lines.append("let vpre = 0")
    lines.append("let tcr = 0")
    lines.append("let x1a0 = 0")
    lines.append("let x1a1 = 0")
    lines.append("let nerr = 0")
    lines.append("let nok = 0")
    lines.append("let tqmin = 1")
    lines.append("let nmove = 0")
    n_expected = 0
    n_move = 0
    for k, r in enumerate(READ_ROWS):
        td = f"{s.rise(k) - 1.0:.3f}n"
        lines.append(f"meas tran tc{k} when v(clk)=$&vh rise=1 td={td}")
        lines.append(f"meas tran tw{k} when v(xdut.rwl{r})=$&vh rise=1 td={td}")
        lines.append(f"let tcr = max(tcr, tw{k} - tc{k})")
    for k, b, case in read_cases():
        r = READ_ROWS[k]
        expect = contents[r][b]
        t_end = s.fall(k) - 0.05
        # Q's first crossing in the cycle, either way: y is Q's distance past VDD/2 from its side at
        # the CLK rise, pulled below zero 0.1 ns before the next rise, so that the measure always
        # finds a crossing (a failed one voids the run) and one after t_none means none
        t_stop, t_none = s.rise(k + 1) - 0.1, s.rise(k + 1) - 1.0
        lines.append(f"meas tran s{k}_{b} find v(q{b}) at=$&tc{k}")
        lines.append(f"let y{k}_{b} = (v(q{b}) - vh)*(2*(s{k}_{b} gt vh) - 1) - (time ge {t_stop:.3f}e-9)*4*vsup")
        lines.append(f"meas tran d{k}_{b} when y{k}_{b}=0 fall=1 from=$&tc{k}")
        lines.append(f"let tqmin = min(tqmin, d{k}_{b} - tc{k} + (d{k}_{b} gt {t_none:.3f}e-9))")
        if case in ("1a0", "0a1"):
            lines.append(f"let nmove = nmove + (d{k}_{b} lt {t_none:.3f}e-9)")
            n_move += 1
        lines.append(f"meas tran e{k}_{b} find v(q{b}) at={t_end:.3f}n")
        lines.append(f"let nerr = nerr + abs((e{k}_{b} gt vh) - {expect})")
        if case in ("1a0", "1a1"):
            lines.append(f"meas tran p{k}_{b} find v(xdut.rbl{b}) at=$&tw{k}")
            lines.append(f"meas tran m{k}_{b} min v(xdut.rbl{b}) from=$&tw{k} to={s.fall(k):.3f}n")
            lines.append(f"let swing = max(swing, p{k}_{b} - m{k}_{b})")
            lines.append(f"let vpre = max(vpre, p{k}_{b})")
            # crossings are looked for only inside this access phase (to = the CLK fall)
            lines.append(f"meas tran x{k}_{b} when v(xdut.x{b})=$&vh fall=1 from=$&tw{k} to={s.fall(k):.3f}n")
            if case == "1a0" and background(b):
                lines.append(f"meas tran q{k}_{b} when v(q{b})=$&vh rise=1 from=$&tw{k} to={s.fall(k):.3f}n")
                lines.append(f"let tacc = max(tacc, q{k}_{b} - tw{k})")
                lines.append(f"let x1a0 = max(x1a0, x{k}_{b} - tw{k})")
                lines.append(f"let nok = nok + 1 + 0*q{k}_{b} + 0*x{k}_{b} + 0*m{k}_{b} + 0*p{k}_{b}")
            elif case == "1a1" and background(b):
                lines.append(f"let x1a1 = max(x1a1, x{k}_{b} - tw{k})")
                lines.append(f"let nok = nok + 1 + 0*x{k}_{b} + 0*m{k}_{b} + 0*p{k}_{b}")
            else:
                lines.append(f"let nok = nok + 1 + 0*x{k}_{b} + 0*m{k}_{b} + 0*p{k}_{b}")
            n_expected += 1
    lines.append("let t_access_ns = tacc*1e9")
    lines.append("let swing_v = swing")
    lines.append("let v_pre_v = vpre")
    lines.append("let t_clk_rwl_ns = tcr*1e9")
    lines.append("let read_errors = nerr")
    lines.append("let x_1a1_over_1a0 = x1a1/x1a0")
    # figures only when every measurement of every discharging read was found
    lines.append(f"if nok = {n_expected}")
    lines.append("  print t_access_ns swing_v v_pre_v t_clk_rwl_ns read_errors x_1a1_over_1a0")
    lines.append("else")
    lines.append(f"  echo read: measurements missing on some discharging reads, no figure printed")
    lines.append("  print nok")
    lines.append("end")
    lines.append("let t_clk_q_min_ns = tqmin*1e9")
    lines.append(f"if nmove = {n_move}")
    lines.append("  print t_clk_q_min_ns")
    lines.append("else")
    lines.append("  echo read: a read that changes Q has no Q crossing, no t_clk_q_min_ns printed")
    lines.append("end")
    lines += address_slack_lines(s)
    lines += fall_order_lines(s)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def address_slack_lines(s):
    """REN's rise against the fall of the P lines that the previous read selected, each read step."""
    out = ["", "* address slack: the replica in ctrl holds REN until the old P lines have fallen",
           "let slack = 1", "let nslack = 0"]
    n = 0
    for k in range(1, len(READ_ROWS)):
        old = sorted(set(row_plines(READ_ROWS[k - 1])) - set(row_plines(READ_ROWS[k])))
        if not old:
            continue
        t0, t1 = f"{s.rise(k) - 0.5:.3f}n", f"{s.fall(k):.3f}n"
        out.append(f"meas tran ren{k} when v(xdut.ren)=$&vh rise=1 from={t0} to={t1}")
        for p in old:
            out.append(f"meas tran pf{k}_{p} when v(xdut.{p})=$&vh fall=1 from={t0} to={t1}")
            out.append(f"let slack = min(slack, ren{k} - pf{k}_{p})")
        out.append(f"let nslack = nslack + 1 + 0*ren{k}" + "".join(f" + 0*pf{k}_{p}" for p in old))
        n += 1
    out += ["let addr_slack_ps = slack*1e12", f"if nslack = {n}", "  print addr_slack_ps", "else",
            "  echo read: a P line or REN has no edge on a step of the address, no addr_slack_ps printed",
            "end"]
    return out


def fall_order_lines(s):
    """SE_B's rise at 90% against PRE_B's fall through VDD - |Vtp| at each read cycle's CLK fall."""
    out = ["", "* CLK-fall order: MP7 off (SE_B at 90%) before MP4 turns on (PRE_B below vtref)",
           "meas tran vtr find v(vtref) at=5n", "let v90 = 0.9*vsup", "let gap = 1", "let ngap = 0"]
    for k in range(len(READ_ROWS)):
        t0, t1 = f"{s.fall(k) - 0.3:.3f}n", f"{s.fall(k) + 4.5:.3f}n"
        out.append(f"meas tran sb{k} when v(xdut.se_b)=$&v90 rise=1 from={t0} to={t1}")
        out.append(f"meas tran pb{k} when v(xdut.pre_b)=$&vtr fall=1 from={t0} to={t1}")
        out.append(f"let gap = min(gap, pb{k} - sb{k})")
        out.append(f"let ngap = ngap + 1 + 0*sb{k} + 0*pb{k}")
    out += ["let gap_seb_mp4_ps = gap*1e12", "let vtref_v = vtr",
            f"if ngap = {len(READ_ROWS)}", "  print gap_seb_mp4_ps vtref_v", "else",
            "  echo read: SE_B or PRE_B has no edge at a CLK fall, no gap_seb_mp4_ps printed", "end"]
    return out


DECKS = {
    "read.sp": read_deck,
    "pattern.sp": lambda: pattern_deck(10.0, "pattern: checkerboard and inverse on all rows at 100 MHz"),
    "pattern200.sp": lambda: pattern_deck(5.0, "pattern200: checkerboard and inverse on all rows at 200 MHz"),
    "power.sp": power_deck,
    "standby.sp": standby_deck,
}

if __name__ == "__main__":
    here = pathlib.Path(__file__).parent
    check = len(sys.argv) > 1 and sys.argv[1] == "--check"
    bad = 0
    for name, make in DECKS.items():
        text = make()
        if check:
            if (here / name).read_text() != text:
                print(f"{name} differs from its generator")
                bad = 1
        else:
            (here / name).write_text(text)
    sys.exit(bad)
