#!/usr/bin/env python3
"""Types out the top of the nailrf macro from its blocks: cells/nailrf.sp (one supply port),
cells/nailrf_split.sp (the same blocks with one supply port a block group, for the power bench's
split) and cells/nailrf_wires.sp (the straps between the blocks, which the benches place beside
the macro so that nailrf.sp holds devices only).
Run: python3 cells/gen_nailrf.py (writes all three; --check compares them).
The outputs are generated: edit this script, not the netlists."""
import pathlib
import sys

N_ROWS = 16
N_BITS = 16

# block groups of the split top and their supply ports; every block belongs to one
SPLIT_SUPPLIES = {
    "registers": "VDD_REG",
    "din": "VDD_DIN",
    "ctrl": "VDD_CTRL",
    "predec": "VDD_PRE",
    "rowdrv": "VDD_ROW",
    "columns": "VDD_COL",
    "dout": "VDD_DOUT",
}

# Straps between the blocks at 0.2 fF/um, as the floorplan places them. Each block's own wiring
# (a line crossing its tile) is in its extraction once it is drawn.
WIRE_FF = {
    # CLK, WDEN and PREW_B rise on one strap up the left side to the din row, about 190 um
    "CLK": 38, "WDEN": 38, "PREW_B": 38,
    # REN and WEN run from ctrl to the foot of the row strip, about 55 um; the row drivers carry
    # them up the strip
    "REN": 11, "WEN": 11,
    # ctrl to the first column of the sense row and of the dout row, about 20 um
    "PRE": 4, "PRE_B": 4, "SE_B": 4, "PREX_B": 4, "LAT": 4,
}
# P lines from the predecoders at the foot of the row strip to its far row, about 110 um
C_PLINE_FF = 22
# X from its exit on the sense, 30 um above the column's foot, down its lane to dout
C_X_FF = 6
# Neighbour coupling RBL(j) to RBL(j+1): the tracks between them are RBL(j), supply, WBLB(j),
# [column edge], supply, WBL(j+1), RVG(j+1), RBL(j+1), so only a far fringe of about
# 0.01 fF/um over the 40 um column remains.
C_RBL_NEIGHBOUR_FF = 0.4


def bus(name, n):
    return " ".join(f"{name}{i}" for i in range(n))


def plines(prefix):
    return [f"{prefix}{g}_{v}" for g in range(2) for v in range(4)]


class Top:
    """Instance lines of the top; every block is placed with a group, whose supply it takes."""

    def __init__(self, supply):
        self.supply = supply
        self.lines = []

    def block(self, name, nets, cell, group):
        if group not in self.supply:
            raise SystemExit(f"gen_nailrf: block {name} ({cell}) is in no supply group of the power split")
        self.lines.append(f"{name} {nets} {self.supply[group]} VSS {cell}")

    def text(self, line=""):
        self.lines.append(line)


def netlist(name="nailrf", supply=None, title=None):
    """The macro as subcircuit `name`; supply maps each block group to its supply port (default:
    every group on VDD)."""
    supply = supply or {group: "VDD" for group in SPLIT_SUPPLIES}
    rails = list(dict.fromkeys(supply[group] for group in SPLIT_SUPPLIES))
    ports = ["CLK", "RE", bus("RA", 4), "WE", bus("WA", 4), bus("D", N_BITS), bus("Q", N_BITS)] + rails + ["VSS"]
    top = Top(supply)
    top.text(title or f"* {name}: 16 x 16 register file, typed out by cells/gen_nailrf.py")
    top.text("*.PININFO CLK:I RE:I " + " ".join(f"RA{i}:I" for i in range(4)) + " WE:I "
             + " ".join(f"WA{i}:I" for i in range(4)) + " "
             + " ".join(f"D{i}:I" for i in range(N_BITS)) + " "
             + " ".join(f"Q{i}:O" for i in range(N_BITS)) + " "
             + " ".join(f"{r}:B" for r in rails) + " VSS:B")
    top.text(f".subckt {name} " + " ".join(ports))
    top.text()
    top.text("* enable and address registers: capture at CLK rise")
    top.block("XREG_RE", "RE CLK REQ REQ_B", "dff", "registers")
    top.block("XREG_WE", "WE CLK WEQ WEQ_B", "dff", "registers")
    for i in range(4):
        top.block(f"XREG_RA{i}", f"RA{i} CLK RAQ{i} RAQ{i}_B", "dff", "registers")
    for i in range(4):
        top.block(f"XREG_WA{i}", f"WA{i} CLK WAQ{i} WAQ{i}_B", "dff", "registers")
    top.text()
    top.text("* phase generator with its register + decoder replica")
    top.block("XCTRL", "CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B", "ctrl", "ctrl")
    top.text()
    top.text("* predecoders, read and write")
    top.block("XPRE_R", f"{bus('RAQ', 4)} " + " ".join(plines("RP")), "predec", "predec")
    top.block("XPRE_W", f"{bus('WAQ', 4)} " + " ".join(plines("WP")), "predec", "predec")
    top.text()
    top.text("* row drivers: row r takes P0_(r mod 4) and P1_(r div 4) of each predecoder")
    for r in range(N_ROWS):
        p0, p1 = f"{r & 3}", f"{r >> 2}"
        top.block(f"XROW{r}", f"RP0_{p0} RP1_{p1} REN WP0_{p0} WP1_{p1} WEN RWL{r} WWL{r}",
                  "rowdrv", "rowdrv")
    top.text()
    top.text("* per bit: data register and write driver, column (16 cells + threshold-tracking sense),")
    top.text("* output")
    for j in range(N_BITS):
        top.block(f"XDIN{j}", f"D{j} CLK WDEN PREW_B WBL{j} WBLB{j}", "din", "din")
        top.block(f"XCOL{j}", f"WBL{j} WBLB{j} {bus('WWL', N_ROWS)} {bus('RWL', N_ROWS)} "
                  f"RBL{j} RVG{j} PRE PRE_B SE_B X{j}", "column", "columns")
        top.block(f"XDO{j}", f"X{j} PREX_B LAT Q{j}", "dout", "dout")
    top.text(f".ends {name}")
    check_supplies(top.lines, rails)
    return "\n".join(top.lines) + "\n"


def check_supplies(lines, rails):
    """Refuse an instance whose supply (the port before VSS) is not one of the groups' rails: the
    power split would leave its current out."""
    for line in lines:
        words = line.split()
        if line.startswith("X") and (len(words) < 4 or words[-3] not in rails or words[-2] != "VSS"):
            raise SystemExit(f"gen_nailrf: {words[0]} is fed from {words[-3]}, no group's supply")


def wire_nets():
    """The macro's nets that the straps load, in the port order of nailrf_wires."""
    return (list(WIRE_FF) + plines("RP") + plines("WP") + [f"X{j}" for j in range(N_BITS)]
            + [f"RBL{j}" for j in range(N_BITS)])


def wires():
    nets = wire_nets()
    out = ["* nailrf_wires: straps between the macro's blocks, typed out by cells/gen_nailrf.py",
           "*.PININFO " + " ".join(f"{n}:B" for n in nets) + " VSS:B",
           ".subckt nailrf_wires " + " ".join(nets) + " VSS", "",
           "* straps from ctrl and the CLK pin (see WIRE_FF)"]
    out += [f"Cw_{n.lower()} {n} VSS {c}f" for n, c in WIRE_FF.items()]
    out += ["", f"* P lines from the predecoders up the row strip, about 110 um"]
    out += [f"Cw_{n.lower()} {n} VSS {C_PLINE_FF}f" for n in plines("RP") + plines("WP")]
    out += ["", "* X from the sense's exit down its lane to dout, about 30 um"]
    out += [f"Cw_x{j} X{j} VSS {C_X_FF}f" for j in range(N_BITS)]
    out += ["", "* coupling between neighbouring read bitlines (see C_RBL_NEIGHBOUR_FF)"]
    out += [f"Cc_rbl{j} RBL{j} RBL{j + 1} {C_RBL_NEIGHBOUR_FF}f" for j in range(N_BITS - 1)]
    out.append(".ends nailrf_wires")
    return "\n".join(out) + "\n"


def wires_instance(dut="xdut", ground="0"):
    """The line that places nailrf_wires beside the macro instance `dut` in a bench."""
    return "XWIRES " + " ".join(f"{dut}.{n}" if n != "CLK" else "CLK" for n in wire_nets()) + f" {ground} nailrf_wires"


OUTPUTS = {
    "nailrf.sp": lambda: netlist(),
    "nailrf_split.sp": lambda: netlist(
        "nailrf_split", SPLIT_SUPPLIES,
        "* nailrf_split: nailrf with one supply port a block group, typed out by cells/gen_nailrf.py"),
    "nailrf_wires.sp": wires,
}

if __name__ == "__main__":
    here = pathlib.Path(__file__).parent
    check = len(sys.argv) > 1 and sys.argv[1] == "--check"
    bad = 0
    for file, make in OUTPUTS.items():
        text = make()
        if check:
            if (here / file).read_text() != text:
                print(f"cells/{file} differs from cells/gen_nailrf.py")
                bad = 1
        else:
            (here / file).write_text(text)
    sys.exit(bad)
