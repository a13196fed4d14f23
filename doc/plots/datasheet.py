#!/usr/bin/env python3
"""Datasheet plots: the read waveform, access and margin against corner and temperature, Vpre
against the trip level over the mismatch draws, and the drawn column.
Run from the project's root after a whole `signoff run signoff/nailrf.toml` (make test):
    python3 doc/plots/datasheet.py [SIGNOFF_OUT]    (default build/signoff/nailrf)
It reads SIGNOFF_OUT/spec/values.csv, the tracking bench's draws and the model bench's logs, runs
one column read at tt through signoff sim for the waveform, and draws the layout from
build/layout/column.gds. Every plot names the run folder it came from in its title."""
import csv
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ff_cold", "fs_cold", "sf_hot"]
TEMPS = [-40, 125]


def where(out):
    """The run folder as the plots' titles name it."""
    try:
        return str(out.relative_to(ROOT))
    except ValueError:
        return str(out)


def read_values(out):
    """Rows of signoff's spec/values.csv as {(row, corner, temp): value}; temp is None where the
    row's place names no temperature."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run signoff run signoff/nailrf.toml first")
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            m = re.fullmatch(r"(\w+)(?: temp=(-?\d+))?", rec["where"])
            if not m:
                continue
            temp = int(m.group(2)) if m.group(2) else None
            values[(rec["row"], m.group(1), temp)] = (float(rec["value"]), rec["netlist"])
    return values


def need(values, row, corner, temp):
    key = (row, corner, temp)
    if key not in values:
        sys.exit(f"values.csv has no {row} at {corner} temp={temp}")
    return values[key][0]


def model_logs(out):
    """model_access_ns and spice_access_ns printed by the model bench at each corner and
    temperature, from its logs (command.log, as a command bench writes); empty when the run has
    no model bench, and an exit when it has one but no log gives both figures."""
    found = {}
    folder = out / "spec" / "model"
    for log in folder.glob("*/command.log"):
        m = re.fullmatch(r"(\w+?)(?:_temp_(-?\d+))?", log.parent.name)
        if not m:
            continue
        figs = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.M))
        if "model_access_ns" in figs and "spice_access_ns" in figs:
            temp = int(m.group(2)) if m.group(2) else None
            found[(m.group(1), temp)] = (float(figs["model_access_ns"]), float(figs["spice_access_ns"]))
    if folder.exists() and not found:
        sys.exit(f"{folder} holds no model_access_ns and spice_access_ns")
    return found


def plot_corners(values, out):
    """Access and margin at the five corners, both temperature ends; the model's access beside
    the transistors' where the model bench ran."""
    model = model_logs(out)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    x = range(len(CORNERS))
    for temp, marker in zip(TEMPS, ["o", "s"]):
        acc = [need(values, "access", c, temp) for c in CORNERS]
        mar = [need(values, "margin", c, temp) for c in CORNERS]
        ax[0].plot(x, acc, marker=marker, linestyle="none", label=f"transistors, {temp} C")
        ax[1].plot(x, mar, marker=marker, linestyle="none", label=f"{temp} C")
    # the model bench runs at each corner's own temperature, on its worst access
    mod = [model.get((c, None), (None,))[0] for c in CORNERS]
    if all(v is not None for v in mod):
        ax[0].plot(x, mod, marker="x", color="black", linestyle="none", label="model, worst at the corner")
    ax[0].axhline(2.0, color="red", linewidth=0.8, label="limit 2.0 ns")
    ax[1].axhline(80, color="red", linewidth=0.8, label="limit 80 mV")
    ax[0].set_ylabel("read access, RWL 50% to Q 50% (ns)")
    ax[1].set_ylabel("margin, Vpre - Vtrip (mV)")
    for a in ax:
        a.set_xticks(list(x))
        a.set_xticklabels(CORNERS)
        a.legend(fontsize=7)
        a.set_ylim(bottom=0)
    fig.suptitle(f"extracted column in the macro, signoff run ({where(out)})", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "access_margin.png", dpi=90)
    print("wrote doc/access_margin.png")


def plot_tracking(out):
    """Vpre against the trip level over the tracking bench's mismatch draws at tt."""
    files = list((out / "spec" / "tracking").rglob("tracking_draws.csv"))
    if len(files) != 1:
        sys.exit(f"expected one tracking_draws.csv under {out}/spec/tracking, found {len(files)}")
    with open(files[0], newline="") as f:
        draws = [(float(r["v_trip_v"]), float(r["v_pre_v"])) for r in csv.DictReader(f)]
    if len(draws) < 2:
        sys.exit(f"{files[0]} holds {len(draws)} draws")
    trip, pre = zip(*draws)
    fig, ax = plt.subplots(figsize=(4.8, 4.2))
    ax.plot(trip, pre, "o", markersize=4, label=f"{len(draws)} draws")
    lo, hi = min(trip) - 0.02, max(trip) + 0.02
    ax.plot([lo, hi], [lo + 0.08, hi + 0.08], color="red", linewidth=0.8, label="Vtrip + 80 mV")
    ax.set_xlabel("sense trip level Vtrip (V)")
    ax.set_ylabel("precharge level Vpre (V)")
    ax.legend(fontsize=7)
    ax.set_title(f"mismatch at tt, schematic column with wire loads\n(tracking bench, {where(out)})",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "tracking.png", dpi=90)
    print("wrote doc/tracking.png")


WAVE_NODES = ["v(rbl)", "v(rvg)", "v(x1.xsense.u)", "v(x1.xsense.y)", "v(x)", "v(q)", "v(rwl0)"]
WAVE_LABELS = ["RBL", "RVG", "u", "y", "X", "Q", "RWL0"]


def wave_deck():
    """colread's stimulus with the waveform nodes saved and written out."""
    text = (ROOT / "benches" / "colread.sp").read_text()
    text = re.sub(r"^\.save .*$", ".save " + " ".join(WAVE_NODES), text, count=1, flags=re.M)
    start, end = text.index(".control"), text.index(".endc")
    ctrl = ".control\ntran 10p 30n\nwrdata readwave.txt " + " ".join(WAVE_NODES) + "\n"
    return "* readwave: colread's stimulus, waveforms written for the datasheet plot\n" + \
        text[:start].split("\n", 1)[1] + ctrl + text[end:]


def plot_read():
    """One column read at tt on the extracted column: precharge, discharge, release of RVG."""
    work = ROOT / "build" / "plot"
    work.mkdir(parents=True, exist_ok=True)
    (work / "readwave.sp").write_text(wave_deck())
    (work / "plot.toml").write_text('include = "signoff/nailrf.toml"\nname = "plot"\n'
                                    '[[bench]]\nname = "readwave"\ndeck = "build/plot/readwave.sp"\n')
    subprocess.run(["signoff", "sim", "build/plot/plot.toml", "readwave", "--corner", "tt",
                    "--out", str(work / "out")], cwd=ROOT, check=True)
    files = list((work / "out").rglob("readwave.txt"))
    if len(files) != 1:
        sys.exit(f"expected one readwave.txt, found {len(files)}")
    cols = [[float(v) for v in line.split()] for line in files[0].read_text().splitlines() if line.strip()]
    t = [c[0] * 1e9 for c in cols]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    panel = {"RBL": 0, "RVG": 0, "u": 0, "y": 1, "X": 1, "RWL0": 2, "Q": 2}
    for i, lab in enumerate(WAVE_LABELS):
        ax[panel[lab]].plot(t, [c[2 * i + 1] for c in cols], label=lab,
                            linestyle="--" if lab in ("u", "X", "Q") else "-")
    for a in ax:
        a.set_ylabel("V")
        a.legend(loc="upper right", fontsize=8)
    ax[2].set_xlabel("time (ns)")
    ax[0].set_title("column read at tt, 27 C: 0, then 1 after 0, 1 after 1 "
                    "(extracted column, signoff sim, colread stimulus)", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "read_tt.png", dpi=90)
    print("wrote doc/read_tt.png")


def plot_layout():
    """The drawn column, through layout/png.py (KLayout)."""
    subprocess.run([sys.executable, str(ROOT / "layout" / "png.py")], cwd=ROOT, check=True)


def main():
    out = pathlib.Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nailrf"
    values = read_values(out)
    plot_corners(values, out)
    plot_tracking(out)
    plot_read()
    plot_layout()


if __name__ == "__main__":
    main()
