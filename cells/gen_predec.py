#!/usr/bin/env python3
"""Types out cells/predec.sp: the address complements and the two 2-to-4 NAND2 predecoders with
their line drivers, whose eight lines are regular. The sizes and their reasons are the comments
written below; the script repeats them line by line.
Run: python3 cells/gen_predec.py (writes cells/predec.sp); --check compares."""
import pathlib
import sys

NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"

HEADER = "* predec: address complements and 2-to-4 predecoders, typed out by cells/gen_predec.py"

PREDEC_NOTE = """\
* predecode NAND2s: stacked NMOS 0.84 (as one 0.42 device), PMOS 0.84 each; each drives one
* line inverter (about 6 fF). Inner stack node shared between the two NMOS.
* line drivers: each P line carries 4 rowdrv NAND3 inputs (about 14 fF) and its wire up the row
* strip; the 1.0 NMOS pulls a deselected line down before the enable arrives (the replica in
* ctrl copies the farthest line), the 2.0 PMOS raises the selected one"""


def dev(name, d, g, s, b, model, w, ad, as_, pd, ps):
    return f"{name} {d} {g} {s} {b} {model} L=0.15 W={w} ad={ad} as={as_} pd={pd} ps={ps}"


LONE = {"0.42": ("0.1218", "1.42"), "0.84": ("0.2436", "2.26"), "1.0": ("0.29", "2.58"),
        "2.0": ("0.58", "4.58")}
HALF = {"0.84": ("0.1218", "1.13")}


def lone(name, d, g, s, b, model, w):
    a, p = LONE[w]
    return dev(name, d, g, s, b, model, w, a, a, p, p)


def netlist():
    lines = [f"P{g}_{v}" for g in range(2) for v in range(4)]
    ports = "A0 A1 A2 A3 " + " ".join(lines) + " VDD VSS"
    pininfo = "A0:I A1:I A2:I A3:I " + " ".join(f"{p}:O" for p in lines) + " VDD:B VSS:B"
    out = [HEADER, f"*.PININFO {pininfo}", f".subckt predec {ports}",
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
    out.append(".ends predec")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    dest = pathlib.Path(__file__).with_name("predec.sp")
    text = netlist()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        sys.exit(0 if dest.read_text() == text else 1)
    dest.write_text(text)
