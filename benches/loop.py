"""loop: stability of the threshold-tracking precharge loop (sense + column) at its settled point.

Driven: the column in precharge (PRE high, PRE_B low, SE_B high, word lines low, all cells storing 1)
from DC sources; the loop MP3 -> n1 -> MP4 -> RBL -> divider -> u is broken at MP3's gate: a copy of
the sense in $SIGNOFF_DIR takes MP3's gate to its own port UIN, u is closed onto UIN for DC through
1 MH and driven in AC through 1 F. u keeps MP3's gate load through a copy of MP3 whose drain is held
at the operating point's n1. Loaded: X by the extracted dout, the column by its drawn wire loads (column_wires:
the schematic column, not the extracted one, is broken open), and the sense's u, y and n1 by
theirs (sense_wires, u on the divider's side of the break). Two ngspice runs: the closed loop's
operating point, then AC from 1 kHz to 100 GHz.
Prints: loop_gain_db (|T| at 1 kHz), unity_ghz (where |T| falls through 1) and phase_margin_deg
(180 deg plus the phase of T there; the smallest over all unity crossings), T = -v(u)/v(UIN).
Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()


def read_wrdata(path, nvec):
    """Columns of an ngspice wrdata file of nvec complex AC vectors: frequency and a list of arrays."""
    rows = []
    with open(path) as f:
        for line in f:
            if line.strip():
                rows.append([float(x) for x in line.split()])
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 3 * nvec:
        raise ValueError(f"{path}: expected {3 * nvec} columns, found {data.shape}")
    freq = data[:, 0]
    vecs = [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(nvec)]
    return freq, vecs


def loop_figures(freq, t):
    """Low-frequency gain (dB), unity-gain frequency (Hz) and phase margin (deg) of loop gain t.

    t is the return ratio of a negative-feedback loop (positive and real at low frequency). Where
    |t| falls through 1 more than once, the smallest phase margin is returned with its frequency.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 3:
        raise ValueError("frequency and loop gain must be equal 1-d arrays of 3 or more points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(t)) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise and all values be finite")
    mag = np.abs(t)
    if t[0].real <= 0 or abs(np.angle(t[0], deg=True)) > 45:
        raise ValueError(f"loop gain at {freq[0]:g} Hz is {t[0]:.3g}: not a negative-feedback loop")
    gain_db = 20 * math.log10(mag[0])
    phase = np.degrees(np.unwrap(np.angle(t)))
    crossings = [i for i in range(len(mag) - 1) if mag[i] >= 1.0 > mag[i + 1]]
    if not crossings:
        raise ValueError("loop gain never falls through 1 in the swept range")
    worst = None
    for i in crossings:
        lf = np.log10(freq[i:i + 2])
        lm = np.log10(mag[i:i + 2])
        a = (0.0 - lm[0]) / (lm[1] - lm[0])
        fu = 10 ** (lf[0] + a * (lf[1] - lf[0]))
        pm = 180.0 + phase[i] + a * (phase[i + 1] - phase[i])
        if worst is None or pm < worst[1]:
            worst = (fu, pm)
    return gain_db, worst[0], worst[1]


def sense_broken(netlist_text):
    """The sense subcircuit with MP3's gate cut from U onto a new port UIN, plus a copy of MP3 on U (now a port)
    whose drain is the new port N1LD; returned as a subcircuit named sense_lb."""
    m = re.search(r"^\.subckt\s+sense\s+([^\n]*)\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("no .subckt sense in the netlist")
    ports, body = m.group(1).split(), m.group(2)
    out, found = [], 0
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == "xmp3_sense":
            if len(tok) < 6 or tok[2].lower() != "u":
                raise ValueError("MP3's gate is not on U")
            found += 1
            out.append(" ".join([tok[0], tok[1], "UIN"] + tok[3:]))
            out.append(" ".join(["XMP3_load", "N1LD", "U"] + tok[3:]))
        else:
            out.append(line)
    if found != 1:
        raise ValueError("MP3 (XMP3_sense) not found once in the sense")
    return ".subckt sense_lb " + " ".join(ports + ["U", "UIN", "N1LD"]) + "\n" + "\n".join(out) + "\n.ends sense_lb\n"


def column_broken(column_text):
    """The column with its sense replaced by sense_lb, u and UIN and N1LD brought out as ports."""
    lines, done = [], 0
    for line in column_text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1].lower() == "column":
            line = line.replace(" column ", " column_lb ", 1) + " U UIN N1LD"
        elif tok and tok[0].lower() == ".ends":
            line = ".ends column_lb"
        elif tok and tok[-1].lower() == "sense" and tok[0].lower().startswith("xsense"):
            line = " ".join(tok[:-1] + ["U", "UIN", "N1LD", "sense_lb"])
            # the sense's own U node is now the port U
            done += 1
        lines.append(line)
    if done != 1:
        raise ValueError("the column's sense instance was not found once")
    return "\n".join(lines) + "\n"


def without_subckt(text, name):
    """text with the subcircuit `name` taken out (signoff's netlist carries the extracted column,
    which ngspice would take before the schematic one that this bench breaks open)."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    return pattern.sub("", text)


def run(deck, path):
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    log = path[:-3] + ".log"
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*error", r.stdout + r.stderr, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return r.stdout


def main():
    d = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    cells = without_subckt(open(os.environ["SIGNOFF_NETLIST"]).read(), "column")
    bitcell = open(os.path.join(ROOT, "cells", "bitcell.sp")).read()
    column = open(os.path.join(ROOT, "cells", "column.sp")).read()
    # dout is drawn: its extraction (make layout) loads X
    dout_path = os.path.join(ROOT, "build", "extracted", "dout.spice")
    if not os.path.exists(dout_path):
        sys.exit("%s is missing: run make layout" % dout_path)
    dout = open(dout_path).read()
    wires = open(os.path.join(ROOT, "cells", "column_wires.sp")).read()
    wires += open(os.path.join(ROOT, "cells", "sense_wires.sp")).read()
    ww = " ".join(["wl0"] * 16)
    bias = """Vdd vdd 0 {vdd}
Vwl wl0 0 0
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k
Vpre pre 0 {vdd}
Vpreb preb 0 0
Vseb seb 0 {vdd}
Vprex prex 0 0
Vlat lat 0 0
X2 x prex lat q vdd 0 dout
"""
    # the drawn column's wire loads beside its schematic
    bias += f"XW wbl wblb {ww} {ww} rbl rvg 0 column_wires\n"
    ic = " ".join(f"v(x1.q{i})={{vdd}} v(x1.qb{i})=0" for i in range(16))
    # 1: closed loop, operating point
    op_deck = (f"* loop: operating point\n{header}\n{cells}\n{bitcell}\n{column}\n{dout}\n{wires}\n{bias}"
               f"X1 wbl wblb {ww} {ww} rbl rvg pre preb seb x vdd 0 column\n"
               f"XSW x1.xsense.u x1.xsense.y x1.xsense.n1 0 sense_wires\n"
               f".nodeset {ic}\n.control\nop\nprint v(x1.xsense.n1) v(x1.xsense.u) v(rbl)\n.endc\n.end\n")
    out = run(op_deck, os.path.join(d, "loop_op.sp"))
    m = re.search(r"v\(x1\.xsense\.n1\)\s*=\s*([-0-9.eE+]+)", out)
    if not m:
        raise RuntimeError("operating point: n1 not printed")
    vn1 = float(m.group(1))
    # 2: loop broken at MP3's gate, AC
    wr = os.path.join(d, "loop_ac.txt")
    ac_deck = (f"* loop: broken at MP3's gate\n{header}\n{sense_broken(cells)}\n{bitcell}\n"
               f"{column_broken(column)}\n{dout}\n{wires}\n{bias}"
               f"X1 wbl wblb {ww} {ww} rbl rvg pre preb seb x vdd 0 u uin n1ld column_lb\n"
               f"XSW u x1.xsense.y x1.xsense.n1 0 sense_wires\n"
               f"Vn1 n1ld 0 {vn1:.6f}\nLbrk u uin 1e6\nCinj inj uin 1\nVinj inj 0 dc 0 ac 1\n"
               f".nodeset {ic}\n.control\nac dec 40 1e3 1e11\nwrdata {wr} v(u) v(uin)\n.endc\n.end\n")
    run(ac_deck, os.path.join(d, "loop_ac.sp"))
    freq, (vu, vin) = read_wrdata(wr, 2)
    t = -vu / vin
    gain_db, fu, pm = loop_figures(freq, t)
    print(f"loop_gain_db = {gain_db:.3f}")
    print(f"unity_ghz = {fu / 1e9:.4f}")
    print(f"phase_margin_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failed run or measurement fails the bench
        sys.stderr.write(f"loop: {e}\n")
        sys.exit(1)
