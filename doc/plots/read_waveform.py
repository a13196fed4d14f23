#!/usr/bin/env python3
"""Makes doc/read_tt.png: one column read at tt (the extracted column), from the stimulus of
benches/colread.sp with more nodes saved: RBL settling above the trip level in precharge, the
discharge, RVG released when y rises, and RBL and RVG sharing charge.
Run from the project's root: python3 doc/plots/read_waveform.py (runs signoff sim at tt)."""
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "plot"
NODES = ["v(rbl)", "v(rvg)", "v(x1.xsense.u)", "v(x1.xsense.y)", "v(x)", "v(q)", "v(rwl0)"]
LABELS = ["RBL", "RVG", "u", "y", "X", "Q", "RWL0"]


def make_deck():
    text = (ROOT / "benches" / "colread.sp").read_text()
    text = re.sub(r"^\.save .*$", ".save " + " ".join(NODES), text, count=1, flags=re.M)
    start, end = text.index(".control"), text.index(".endc")
    ctrl = ".control\ntran 10p 30n\nwrdata readwave.txt " + " ".join(NODES) + "\n"
    return "* readwave: colread's stimulus, waveforms written for the datasheet plot\n" + \
        text[:start].split("\n", 1)[1] + ctrl + text[end:]


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "readwave.sp").write_text(make_deck())
    (WORK / "plot.toml").write_text('include = "signoff/nailrf.toml"\nname = "plot"\n'
                                    '[[bench]]\nname = "readwave"\ndeck = "build/plot/readwave.sp"\n')
    subprocess.run(["signoff", "sim", "build/plot/plot.toml", "readwave", "--corner", "tt",
                    "--out", str(WORK / "out")], cwd=ROOT, check=True)
    files = list((WORK / "out").rglob("readwave.txt"))
    if len(files) != 1:
        sys.exit(f"expected one readwave.txt, found {len(files)}")
    cols = [[float(x) for x in line.split()] for line in files[0].read_text().splitlines() if line.strip()]
    t = [c[0] * 1e9 for c in cols]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    panel = {"RBL": 0, "RVG": 0, "u": 0, "y": 1, "X": 1, "RWL0": 2, "Q": 2}
    for i, lab in enumerate(LABELS):
        y = [c[2 * i + 1] for c in cols]
        ax[panel[lab]].plot(t, y, label=lab, linestyle="--" if lab in ("u", "X", "Q") else "-")
    for a in ax:
        a.set_ylabel("V")
        a.legend(loc="upper right", fontsize=8)
    ax[2].set_xlabel("time (ns)")
    ax[0].set_title("column read at tt, 27 C: 0, then 1 after 0, 1 after 1 (extracted column, signoff sim, colread stimulus)",
                    fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "read_tt.png", dpi=90)


if __name__ == "__main__":
    main()
