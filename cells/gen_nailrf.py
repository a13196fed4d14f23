#!/usr/bin/env python3
"""Types out cells/nailrf.sp, the top of the nailrf macro, from its block list. Run: python3 cells/gen_nailrf.py (writes cells/nailrf.sp).
The output is generated: edit this script, not the netlist."""
import pathlib
import sys

N_ROWS = 16
N_BITS = 16
# Neighbour coupling RBL(j) to RBL(j+1): the tracks between them are RBL(j), supply, WBLB(j),
# [column edge], supply, WBL(j+1), RVG(j+1), RBL(j+1), so only a far fringe of about
# 0.01 fF/um over the 40 um column remains.
C_RBL_NEIGHBOUR_FF = 0.4


def bus(name, n):
    return " ".join(f"{name}{i}" for i in range(n))


def netlist():
    ports = ["CLK", "RE", bus("RA", 4), "WE", bus("WA", 4), bus("D", N_BITS), bus("Q", N_BITS), "VDD", "VSS"]
    out = []
    out.append("* nailrf: 16 x 16 register file, typed out by cells/gen_nailrf.py")
    out.append("*.PININFO CLK:I RE:I " + " ".join(f"RA{i}:I" for i in range(4)) + " WE:I "
               + " ".join(f"WA{i}:I" for i in range(4)) + " "
               + " ".join(f"D{i}:I" for i in range(N_BITS)) + " "
               + " ".join(f"Q{i}:O" for i in range(N_BITS)) + " VDD:B VSS:B")
    out.append(".subckt nailrf " + " ".join(ports))
    out.append("")
    out.append("* input registers: capture at CLK rise (26 dff)")
    out.append("XREG_RE RE CLK REQ REQ_B VDD VSS dff")
    out.append("XREG_WE WE CLK WEQ WEQ_B VDD VSS dff")
    for i in range(4):
        out.append(f"XREG_RA{i} RA{i} CLK RAQ{i} RAQ{i}_B VDD VSS dff")
    for i in range(4):
        out.append(f"XREG_WA{i} WA{i} CLK WAQ{i} WAQ{i}_B VDD VSS dff")
    for j in range(N_BITS):
        out.append(f"XREG_D{j} D{j} CLK DQ{j} DQ{j}_B VDD VSS dff")
    out.append("")
    out.append("* phase generator with its register + decoder replica")
    out.append("XCTRL CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD VSS ctrl")
    out.append("")
    out.append("* row decoders (active-low selects) and wordline drivers")
    out.append(f"XDEC_R {bus('RAQ', 4)} REN {bus('RSELB', N_ROWS)} VDD VSS decoder")
    out.append(f"XDEC_W {bus('WAQ', 4)} WEN {bus('WSELB', N_ROWS)} VDD VSS decoder")
    for r in range(N_ROWS):
        out.append(f"XRWL{r} RSELB{r} RWL{r} VDD VSS wldrv")
    for r in range(N_ROWS):
        out.append(f"XWWL{r} WSELB{r} WWL{r} VDD VSS wldrv")
    out.append("")
    out.append("* per bit: write driver, column (16 cells + threshold-tracking sense), domino output")
    for j in range(N_BITS):
        out.append(f"XWD{j} WBL{j} WBLB{j} DQ{j} WDEN PREW_B VDD VSS wdrv")
        out.append(f"XCOL{j} WBL{j} WBLB{j} {bus('WWL', N_ROWS)} {bus('RWL', N_ROWS)} "
                   f"RBL{j} RVG{j} PRE PRE_B SE_B X{j} VDD VSS column")
        out.append(f"XDO{j} X{j} PREX_B LAT Q{j} VDD VSS dout")
    out.append("")
    out.append("* estimated coupling between neighbouring read bitlines (see C_RBL_NEIGHBOUR_FF)")
    for j in range(N_BITS - 1):
        out.append(f"CRBLN{j} RBL{j} RBL{j + 1} {C_RBL_NEIGHBOUR_FF}f")
    out.append(".ends nailrf")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    dest = pathlib.Path(__file__).with_name("nailrf.sp")
    text = netlist()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        sys.exit(0 if dest.read_text() == text else 1)
    dest.write_text(text)
