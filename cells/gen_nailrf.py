#!/usr/bin/env python3
"""Types out the top of the nailrf macro from its block list: cells/nailrf.sp (one supply port)
and cells/nailrf_split.sp (the same blocks with one supply port a block group, for the power
bench's split). Run: python3 cells/gen_nailrf.py (writes both; --check compares them).
The outputs are generated: edit this script, not the netlists."""
import pathlib
import sys

N_ROWS = 16
N_BITS = 16
# Neighbour coupling RBL(j) to RBL(j+1): the tracks between them are RBL(j), supply, WBLB(j),
# [column edge], supply, WBL(j+1), RVG(j+1), RBL(j+1), so only a far fringe of about
# 0.01 fF/um over the 40 um column remains.
C_RBL_NEIGHBOUR_FF = 0.4

# block groups of the split top and their supply ports
SPLIT_SUPPLIES = {
    "registers": "VDD_REG",
    "ctrl": "VDD_CTRL",
    "decoders": "VDD_DEC",
    "wldrv": "VDD_WL",
    "wdrv": "VDD_WDRV",
    "columns": "VDD_COL",
    "dout": "VDD_DOUT",
}


def bus(name, n):
    return " ".join(f"{name}{i}" for i in range(n))


def netlist(name="nailrf", supply=None, title=None):
    """The macro as subcircuit `name`; supply maps each block group to its supply port (default:
    every group on VDD)."""
    supply = supply or {group: "VDD" for group in SPLIT_SUPPLIES}
    rails = list(dict.fromkeys(supply[group] for group in SPLIT_SUPPLIES))
    ports = ["CLK", "RE", bus("RA", 4), "WE", bus("WA", 4), bus("D", N_BITS), bus("Q", N_BITS)] + rails + ["VSS"]
    reg, ctl, dec, wl = supply["registers"], supply["ctrl"], supply["decoders"], supply["wldrv"]
    wd, col, do = supply["wdrv"], supply["columns"], supply["dout"]
    out = []
    out.append(title or f"* {name}: 16 x 16 register file, typed out by cells/gen_nailrf.py")
    out.append("*.PININFO CLK:I RE:I " + " ".join(f"RA{i}:I" for i in range(4)) + " WE:I "
               + " ".join(f"WA{i}:I" for i in range(4)) + " "
               + " ".join(f"D{i}:I" for i in range(N_BITS)) + " "
               + " ".join(f"Q{i}:O" for i in range(N_BITS)) + " "
               + " ".join(f"{r}:B" for r in rails) + " VSS:B")
    out.append(f".subckt {name} " + " ".join(ports))
    out.append("")
    out.append("* input registers: capture at CLK rise (26 dff)")
    out.append(f"XREG_RE RE CLK REQ REQ_B {reg} VSS dff")
    out.append(f"XREG_WE WE CLK WEQ WEQ_B {reg} VSS dff")
    for i in range(4):
        out.append(f"XREG_RA{i} RA{i} CLK RAQ{i} RAQ{i}_B {reg} VSS dff")
    for i in range(4):
        out.append(f"XREG_WA{i} WA{i} CLK WAQ{i} WAQ{i}_B {reg} VSS dff")
    for j in range(N_BITS):
        out.append(f"XREG_D{j} D{j} CLK DQ{j} DQ{j}_B {reg} VSS dff")
    out.append("")
    out.append("* phase generator with its register + decoder replica")
    out.append(f"XCTRL CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B {ctl} VSS ctrl")
    out.append("")
    out.append("* row decoders (active-low selects) and wordline drivers")
    out.append(f"XDEC_R {bus('RAQ', 4)} REN {bus('RSELB', N_ROWS)} {dec} VSS decoder")
    out.append(f"XDEC_W {bus('WAQ', 4)} WEN {bus('WSELB', N_ROWS)} {dec} VSS decoder")
    for r in range(N_ROWS):
        out.append(f"XRWL{r} RSELB{r} RWL{r} {wl} VSS wldrv")
    for r in range(N_ROWS):
        out.append(f"XWWL{r} WSELB{r} WWL{r} {wl} VSS wldrv")
    out.append("")
    out.append("* per bit: write driver, column (16 cells + threshold-tracking sense), domino output")
    for j in range(N_BITS):
        out.append(f"XWD{j} WBL{j} WBLB{j} DQ{j} WDEN PREW_B {wd} VSS wdrv")
        out.append(f"XCOL{j} WBL{j} WBLB{j} {bus('WWL', N_ROWS)} {bus('RWL', N_ROWS)} "
                   f"RBL{j} RVG{j} PRE PRE_B SE_B X{j} {col} VSS column")
        out.append(f"XDO{j} X{j} PREX_B LAT Q{j} {do} VSS dout")
    out.append("")
    out.append("* estimated coupling between neighbouring read bitlines (see C_RBL_NEIGHBOUR_FF)")
    for j in range(N_BITS - 1):
        out.append(f"CRBLN{j} RBL{j} RBL{j + 1} {C_RBL_NEIGHBOUR_FF}f")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


OUTPUTS = {
    "nailrf.sp": lambda: netlist(),
    "nailrf_split.sp": lambda: netlist(
        "nailrf_split", SPLIT_SUPPLIES,
        "* nailrf_split: nailrf with one supply port a block group, typed out by cells/gen_nailrf.py"),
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
