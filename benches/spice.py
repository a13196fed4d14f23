"""spice: deck text, ngspice runs and wave reading shared by the command benches"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gen_benches  # noqa: E402
from measure import MeasureError, check_log  # noqa: E402

ROWS = gen_benches.N_ROWS
# the macro's leaf cells beside the column and the straps between them (cells/NAME.sp); the top,
# nailrf, is included by read.sp
LEAF_CELLS = ["dout", "wdrv", "predec", "rowdrv", "din", "dff", "ctrl", "nailrf_wires"]
# drawn blocks beside the column: signoff hands a command bench its own cell's netlist only, so
# these come from `signoff extract` (make layout writes build/extracted/NAME.spice)
DRAWN_CELLS = ("dout", "predec", "rowdrv", "din")


# --- deck text ---------------------------------------------------------------------------------

def fill(template, fields):
    """template with each @NAME@ replaced by fields[NAME]; every field used, none left."""
    names = set(re.findall(r"@([A-Z0-9_]+)@", template))
    if names != set(fields):
        raise MeasureError("deck fields %s, given %s" % (sorted(names), sorted(fields)))
    for name, value in fields.items():
        template = template.replace("@%s@" % name, str(value))
    return template


def cell_states(instance, ones):
    """.ic/.nodeset text for the 16 cells of a column instance: rows in `ones` store 1."""
    out = []
    for r in range(ROWS):
        q = r in ones
        out.append("v(%s.q%d)=%s v(%s.qb%d)=%s" % (instance, r, "{vdd}" if q else "0",
                                                   instance, r, "0" if q else "{vdd}"))
    return " ".join(out)


def cell_library(netlist_text, root):
    """signoff's netlist plus each leaf cell that it does not define: a drawn block's extraction
    from build/extracted, any other cell's schematic."""
    defined = {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    if "column" not in defined:
        raise MeasureError("signoff's netlist has no column")
    parts = [netlist_text]
    for cell in LEAF_CELLS:
        if cell in defined:
            continue
        if cell in DRAWN_CELLS:
            path = os.path.join(root, "build", "extracted", cell + ".spice")
            if not os.path.exists(path):
                raise MeasureError("%s is missing: run make layout" % path)
        else:
            path = os.path.join(root, "cells", cell + ".sp")
        with open(path) as f:
            text = f.read()
        if not re.search(r"^\s*\.subckt\s+%s\b" % cell, text, re.M | re.I):
            raise MeasureError("%s does not define %s" % (path, cell))
        parts.append(text)
    return "\n".join(parts) + "\n"


def with_includes(deck_text, includes, root):
    """A deck of the project with signoff's header and netlist after its title, $ROOT resolved."""
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise MeasureError("deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return "%s\n%s\n%s\n" % (lines[0], includes, body)


def template(name):
    with open(os.path.join(HERE, name)) as f:
        return f.read()


# --- waves -------------------------------------------------------------------------------------

def crossing(times, values, level, rising, t_from, t_to):
    """First time in [t_from, t_to] at which values pass level in the given direction (linear
    between points); raises if there is none."""
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t1 < t_from or t0 > t_to:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if t_from <= t <= t_to:
                return t
    raise MeasureError("no %s crossing of %g V between %g and %g s"
                       % ("rising" if rising else "falling", level, t_from, t_to))


def read_columns(path, ncols):
    """Rows of a whitespace table of exactly ncols numbers each (ngspice wrdata)."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != ncols:
                raise MeasureError("%s line %d: %d columns, expected %d" % (path, n, len(words), ncols))
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise MeasureError("%s line %d: not a number" % (path, n)) from None
    if len(rows) < 3:
        raise MeasureError("%s: %d rows, at least 3 needed" % (path, len(rows)))
    return rows


# --- runs --------------------------------------------------------------------------------------

def ngspice(folder, name, deck):
    """Runs one deck in its own folder and returns its log; raises on any failure."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    print("ngspice %s" % name, flush=True)
    proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise MeasureError("%s: ngspice exited with %d" % (name, proc.returncode))
    check_log(log)
    return log
