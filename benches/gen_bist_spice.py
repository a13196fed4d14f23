#!/usr/bin/env python3
"""Types out benches/bist_spice.sp: the March C- self-test (rtl/nailrf_bist.sv, compiled for Icarus
into build/bist/nailrf_bist.vvp by `make bist-spice`) driving the transistor macro through
ngspice's d_cosim at 100 MHz. The deck is generated: edit this script, not it.
Run: python3 benches/gen_bist_spice.py (writes the deck; --check compares it).

The clock, source resistance, edges, launch time, Q load and initial cells are those of the other
macro benches (benches/gen_benches.py). The bridges add no delay of their own (1 ps); the self-test
launches its outputs T_LAUNCH after its clock input crosses VDD/2.
"""
import pathlib
import re
import sys

from gen_benches import (C_Q, N_BITS, N_ROWS, R_SRC, T_EDGE, T_IDLE, T_LAUNCH, checkerboard,
                         dut_lines, ic_lines)

PERIOD = 10.0          # ns, 100 MHz
T_RESET = T_IDLE + 1.0  # ns, reset released 1 ns after the first CLK rise
T_TEST = T_IDLE + 11.0  # ns, TEST_EN raised 1 ns after the second
CYCLES = 170           # synchroniser, change-over, 160 operations and the last compare fit in 166
VVP = "$ROOT/build/bist/nailrf_bist.vvp"


def vector(name, width):
    """A port's digital nodes in the order d_cosim takes them: most significant bit first."""
    return [f"{name}{i}" for i in reversed(range(width))]


def rtl_ports(text, module="nailrf_bist"):
    """(direction, name, width) of each port of `module`, in declaration order, from its ANSI
    header (`input logic [3:0] RA_I,`). d_cosim maps its node vectors to the ports by position,
    so the deck takes the order from the RTL itself; anything else in the header is an error."""
    m = re.search(r"\bmodule\s+" + module + r"\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"no ANSI header of module {module}")
    header = re.sub(r"//[^\n]*", "", m.group(1))
    ports = []
    for entry in header.split(","):
        p = re.fullmatch(r"\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*", entry)
        if not p:
            raise ValueError(f"port declaration not understood: {entry.strip()!r}")
        ports.append((p.group(1), p.group(3), int(p.group(2)) + 1 if p.group(2) else 1))
    return ports


def cosim_nodes(ports, direction):
    """d_cosim's digital nodes for the ports of one direction: d_<name>, one a bit, MSB first."""
    nodes = []
    for d, name, width in ports:
        if d == direction:
            nodes += [f"d_{name.lower()}"] if width == 1 else vector(f"d_{name.lower()}", width)
    return nodes


PORTS = rtl_ports((pathlib.Path(__file__).parent.parent / "rtl" / "nailrf_bist.sv").read_text())
BIST_INPUTS = cosim_nodes(PORTS, "input")
BIST_OUTPUTS = cosim_nodes(PORTS, "output")
MACRO_PINS = ["RE"] + [f"RA{i}" for i in range(4)] + ["WE"] + [f"WA{i}" for i in range(4)] \
    + [f"D{b}" for b in range(N_BITS)]
STATUS = ["done", "fail"] + vector("fail_addr", 4) + vector("fail_bit", 4)


def bracket(nodes):
    """A node vector of an XSPICE instance, as words: '[a', 'b', .., 'z]'."""
    words = list(nodes)
    words[0] = "[" + words[0]
    words[-1] += "]"
    return words


def wrap(prefix, groups, width=100):
    """Lines of a long instance: `prefix` and each group of words on a line of its own, continued
    with '+' where a group is longer than `width`."""
    lines = []
    line = prefix
    for words in groups:
        for w in words:
            if len(line) + 1 + len(w) > width and line.strip("+ "):
                lines.append(line)
                line = "+"
            line += " " + w
        lines.append(line)
        line = "+"
    return lines


def deck():
    t_end = T_IDLE + CYCLES * PERIOD
    user = ["d_re_i"] + vector("d_ra_i", 4) + ["d_we_i"] + vector("d_wa_i", 4) + vector("d_d_i", 16)
    drive = ["d_re"] + [f"d_ra{i}" for i in range(4)] + ["d_we"] + [f"d_wa{i}" for i in range(4)] \
        + [f"d_d{b}" for b in range(N_BITS)]
    tied = ["d_clk", "d_rst_n", "d_test_en"] + user + vector("d_q", N_BITS)
    if sorted(tied) != sorted(BIST_INPUTS) or not set(drive + [f"d_{s}" for s in STATUS]) <= set(BIST_OUTPUTS):
        raise ValueError("the ports of rtl/nailrf_bist.sv are not the self-test's contract")
    lines = [
        "bist_spice: March C- self-test through d_cosim on the transistor macro at 100 MHz "
        "(typed out by benches/gen_bist_spice.py)",
        "* cells start from .ic (the inverse of the first write), every other node from 0 V (uic)",
        ".option klu bypass=1",
        ".include $ROOT/cells/nailrf.sp",
        ".include $ROOT/cells/nailrf_wires.sp",
        "",
        "* supply",
        "Vdd VDD 0 {vdd}",
        "",
        "* clock through 50 ohm, shared by the macro and the self-test; first rise after 10 ns of",
        "* precharge from power-up",
        f"VCLK clk_src 0 pulse(0 {{vdd}} {T_IDLE - T_EDGE / 2:.3f}n {T_EDGE}n {T_EDGE}n "
        f"{PERIOD / 2 - T_EDGE:.3f}n {PERIOD:.3f}n)",
        "RCLK clk_src CLK 50",
        "",
        "* tester pins: reset released after the first CLK rise, TEST_EN raised after the second",
        f"VRST rst_src 0 pwl(0 0 {T_RESET:.3f}n 0 {T_RESET + T_EDGE:.3f}n {{vdd}})",
        f"VTEN ten_src 0 pwl(0 0 {T_TEST:.3f}n 0 {T_TEST + T_EDGE:.3f}n {{vdd}})",
        "",
        "* into the self-test at VDD/2; the user's port is held low",
        "aclk [CLK rst_src ten_src] [d_clk d_rst_n d_test_en] to_logic",
    ]
    lines += wrap("auser", [bracket(["0"] * len(user)), bracket(user) + ["to_logic"]])
    lines += [
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* Q read back, unknown between 30 and 70 % of VDD",
    ]
    lines += wrap("aq", [bracket(vector("Q", N_BITS)), bracket(vector("d_q", N_BITS)) + ["q_to_logic"]])
    lines += [
        ".model q_to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p",
        "",
        f"* the self-test in Icarus; outputs {T_LAUNCH * 1000:.0f} ps after its CLK rise, as the other "
        "macro benches launch",
    ]
    lines += wrap("abist", [bracket(BIST_INPUTS), bracket(BIST_OUTPUTS) + ["bist"]])
    lines += [
        f'.model bist d_cosim simulation="ivlng" sim_args=["{VVP}"] delay={T_LAUNCH * 1000:.0f}p',
        "",
        f"* to the macro's inputs: {T_EDGE * 1000:.0f} ps edges through {R_SRC}",
    ]
    lines += wrap("adrive", [bracket(drive), bracket(f"{p.lower()}_src" for p in MACRO_PINS) + ["to_pin"]])
    lines += [f".model to_pin dac_bridge out_low=0 out_high={{vdd}} t_rise={T_EDGE * 1000:.0f}p "
              f"t_fall={T_EDGE * 1000:.0f}p"]
    lines += [f"R{p} {p.lower()}_src {p} {R_SRC}" for p in MACRO_PINS]
    lines += ["", "* status outputs, for the measures"]
    lines += wrap("astatus", [bracket(f"d_{s}" for s in STATUS), bracket(f"s_{s}" for s in STATUS) + ["to_pin"]])
    lines += ["", f"* macro, each Q loaded as a kit flip-flop D pin plus 5 fF ({C_Q}); the cells hold",
              "* the inverse of the checkerboard that the first write puts in them"]
    lines += dut_lines()
    lines += ic_lines([checkerboard(r, True) for r in range(N_ROWS)])
    lines += [
        "",
        "* done, fail, fail_addr, fail_bit: the status at the end of the run; done_ns: DONE's rise",
        ".save " + " ".join(f"v(s_{s})" for s in STATUS) + " v(vdd)",
        f".tran 100p {t_end:.3f}n uic",
        ".control",
        "run",
        "meas tran vsup find v(vdd) at=1n",
        "let vh = vsup/2",
    ]
    for s in STATUS:
        lines.append(f"meas tran e_{s} find v(s_{s}) at={t_end - 0.5:.3f}n")
    lines += [
        "let done = e_done gt vh",
        "let fail = e_fail gt vh",
        "let fail_addr = 8*(e_fail_addr3 gt vh) + 4*(e_fail_addr2 gt vh) + 2*(e_fail_addr1 gt vh)"
        " + (e_fail_addr0 gt vh)",
        "let fail_bit = 8*(e_fail_bit3 gt vh) + 4*(e_fail_bit2 gt vh) + 2*(e_fail_bit1 gt vh)"
        " + (e_fail_bit0 gt vh)",
        "print done fail fail_addr fail_bit",
        "if done = 1",
        "  meas tran t_done when v(s_done)=$&vh rise=1",
        "  let done_ns = t_done*1e9",
        "  print done_ns",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = pathlib.Path(__file__).parent / "bist_spice.sp"
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        if path.read_text() != deck():
            print("bist_spice.sp differs from its generator")
            sys.exit(1)
    else:
        path.write_text(deck())
