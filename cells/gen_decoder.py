#!/usr/bin/env python3
"""Types out cells/decoder.sp: the 4-to-16 row decoder (two NAND2 + inverter 2-to-4 predecoders,
one NAND3 a row), whose 8 predecode lines and 16 rows are regular. The sizes and their reasons
are the comments written below; the script repeats them row by row.
Run: python3 cells/gen_decoder.py (writes cells/decoder.sp); --check compares."""
import pathlib
import sys

NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"

HEADER = "* decoder: 4-to-16 row decoder, typed out by cells/gen_decoder.py"

PREDEC_NOTE = """\
* predecode NAND2s: stacked NMOS 0.84 (as one 0.42 device), PMOS 0.84 each; each drives one
* line inverter (about 6 fF). Inner stack node shared between the two NMOS.
* predecode line inverters: each P line carries 4 NAND3 inputs (about 14 fF) plus 40 um of wire
* (8 fF); the 1.0 NMOS pulls a deselected line down long before EN arrives (addr_slack_ps of
* benches/phases.sp); the 2.0 PMOS raises the selected one"""

ROW_NOTE = """\
* row NAND3s, EN on the device next to SELB (it arrives last, with the stack below already
* discharged). NMOS 1.26 each (a 0.42 device as a stack) pull SELB and one wldrv gate (about
* 12 fF) down about 0.1 ns after EN at ss_hot; EN's PMOS, 1.26, restores it first when EN falls, which
* starts the CLK-fall order; the P inputs' PMOS (0.84) only act while EN is low. Inner stack
* nodes shared."""


def dev(name, d, g, s, b, model, w, ad, as_, pd, ps):
    return f"{name} {d} {g} {s} {b} {model} L=0.15 W={w} ad={ad} as={as_} pd={pd} ps={ps}"


LONE = {"0.42": ("0.1218", "1.42"), "0.84": ("0.2436", "2.26"), "1.0": ("0.29", "2.58"),
        "1.26": ("0.3654", "3.1"), "2.0": ("0.58", "4.58")}
HALF = {"0.84": ("0.1218", "1.13"), "1.26": ("0.1827", "1.55")}


def lone(name, d, g, s, b, model, w):
    a, p = LONE[w]
    return dev(name, d, g, s, b, model, w, a, a, p, p)


def netlist():
    ports = "A0 A1 A2 A3 EN " + " ".join(f"SELB{r}" for r in range(16)) + " VDD VSS"
    pininfo = "A0:I A1:I A2:I A3:I EN:I " + " ".join(f"SELB{r}:O" for r in range(16)) + " VDD:B VSS:B"
    out = [HEADER, f"*.PININFO {pininfo}", f".subckt decoder {ports}",
           "* address complements: each drives two NAND2 gates (about 3 fF); 0.84/0.42 is enough"]
    for i in range(4):
        out.append(lone(f"XMP_inv_a{i}", f"A{i}B", f"A{i}", "VDD", "VDD", PF, "0.84"))
        out.append(lone(f"XMN_inv_a{i}", f"A{i}B", f"A{i}", "VSS", "VSS", NF, "0.42"))
    out += ["", PREDEC_NOTE]
    for grp, (hi, lo) in enumerate([("A1", "A0"), ("A3", "A2")]):
        for v in range(4):
            a = hi if v & 2 else hi + "B"
            b = lo if v & 1 else lo + "B"
            p = f"P{grp}_{v}"
            out.append(f"* {p} = {a} and {b}")
            out.append(lone(f"XMP_nd2a_{p}", f"{p}B", a, "VDD", "VDD", PF, "0.84"))
            out.append(lone(f"XMP_nd2b_{p}", f"{p}B", b, "VDD", "VDD", PF, "0.84"))
            la, lp = LONE["0.84"]
            ha, hp = HALF["0.84"]
            out.append(dev(f"XMN_nd2a_{p}", f"{p}B", a, f"{p}S", "VSS", NF, "0.84", la, ha, lp, hp))
            out.append(dev(f"XMN_nd2b_{p}", f"{p}S", b, "VSS", "VSS", NF, "0.84", ha, la, hp, lp))
            out.append(lone(f"XMP_drv_{p}", p, f"{p}B", "VDD", "VDD", PF, "2.0"))
            out.append(lone(f"XMN_drv_{p}", p, f"{p}B", "VSS", "VSS", NF, "1.0"))
    out += ["", "* predecode wire: 16 rows x 2.5 um = 40 um a line at 0.2 fF/um (estimated until drawn)"]
    for grp in range(2):
        for v in range(4):
            out.append(f"CW_P{grp}_{v} P{grp}_{v} VSS 8f")
    out += ["", ROW_NOTE]
    la, lp = LONE["1.26"]
    ha, hp = HALF["1.26"]
    for r in range(16):
        p0, p1 = f"P0_{r & 3}", f"P1_{r >> 2}"
        sel = f"SELB{r}"
        out.append(f"* row {r}: EN, {p0}, {p1}")
        out.append(lone(f"XMP_nd3e_r{r}", sel, "EN", "VDD", "VDD", PF, "1.26"))
        out.append(lone(f"XMP_nd3a_r{r}", sel, p0, "VDD", "VDD", PF, "0.84"))
        out.append(lone(f"XMP_nd3b_r{r}", sel, p1, "VDD", "VDD", PF, "0.84"))
        out.append(dev(f"XMN_nd3e_r{r}", sel, "EN", f"R{r}U", "VSS", NF, "1.26", la, ha, lp, hp))
        out.append(dev(f"XMN_nd3a_r{r}", f"R{r}U", p0, f"R{r}L", "VSS", NF, "1.26", ha, ha, hp, hp))
        out.append(dev(f"XMN_nd3b_r{r}", f"R{r}L", p1, "VSS", "VSS", NF, "1.26", ha, la, hp, lp))
    out.append(".ends decoder")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    dest = pathlib.Path(__file__).with_name("decoder.sp")
    text = netlist()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        sys.exit(0 if dest.read_text() == text else 1)
    dest.write_text(text)
