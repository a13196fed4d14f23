"""Short tests of the input-register bench's searches (benches/inreg.sp): its own control lines run
in ngspice on stand-in registers whose setup and hold are known (tests/cases/inreg_standin.sp)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "inreg_standin.sp"
# the search's step is 1.4 ns / 2^10, about 1.4 ps
TOLERANCE = 3e-3


def run(tmp_path, timing):
    """Runs the bench on stand-ins; timing[register] = dict(s=..., h=..., dead=...) in ns."""
    deck = (ROOT / "benches" / "inreg.sp").read_text()
    for register, values in timing.items():
        params = " ".join(f"{key}={value}n" if key != "dead" else f"dead={value}"
                          for key, value in values.items())
        deck, count = re.subn(rf"^(X(?:REG|DIN)_{register} .* (?:dff|din))$", rf"\1 {params}",
                              deck, flags=re.M)
        assert count == 1
    deck = deck.replace(".control", f".param vdd=1.8\n.include {STANDIN}\n\n.control", 1)
    path = tmp_path / "inreg.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    out = result.stdout + result.stderr
    figures = {}
    for name in ("setup_ns", "hold_ns", "clk_q_ns"):
        match = re.search(rf"^{name}\s*=\s*([-0-9.e+]+)", out, re.M)
        if match:
            figures[name] = float(match.group(1))
    return figures, out


@pytest.mark.parametrize("timing, setup, hold", [
    # setup is searched on RA0, RA1, D0 and D1, hold on RA2, RA3, D2 and D3: worst setup on RA0
    # and worst hold on D3, then on D1 and RA2
    ({"RA0": dict(s=0.15), "RA1": dict(s=0.05), "D0": dict(s=0.08), "D1": dict(s=0.10),
      "RA2": dict(h=0.02), "RA3": dict(h=0.03), "D2": dict(h=-0.04), "D3": dict(h=0.09)},
     0.15, 0.09),
    ({"RA0": dict(s=0.10), "RA1": dict(s=0.05), "D0": dict(s=0.08), "D1": dict(s=0.15),
      "RA2": dict(h=0.09), "RA3": dict(h=0.03), "D2": dict(h=-0.04), "D3": dict(h=0.02)},
     0.15, 0.09),
    # a negative setup (data may arrive after the edge) keeps its sign
    ({"RA0": dict(s=-0.06), "RA1": dict(s=-0.08), "D0": dict(s=-0.10), "D1": dict(s=-0.07),
      "RA2": dict(h=0.12), "RA3": dict(h=0.10), "D2": dict(h=0.11), "D3": dict(h=0.09)},
     -0.06, 0.12),
    # a hold register's setup and a setup register's hold are not searched, so neither counts
    ({"RA0": dict(s=0.05, h=0.30), "RA1": dict(s=0.04), "D0": dict(s=0.03), "D1": dict(s=0.02),
      "RA2": dict(s=0.30, h=0.06), "RA3": dict(h=0.05), "D2": dict(h=0.04), "D3": dict(h=0.03)},
     0.05, 0.06),
])
def test_known_setup_and_hold(tmp_path, timing, setup, hold):
    figures, out = run(tmp_path, timing)
    assert "setup_ns" in figures, out[-2000:]
    assert figures["setup_ns"] == pytest.approx(setup, abs=TOLERANCE)
    assert figures["hold_ns"] == pytest.approx(hold, abs=TOLERANCE)
    # the stand-ins' clock-to-Q is their 1 ns delay
    assert figures["clk_q_ns"] == pytest.approx(1.0, abs=0.01)


def test_setup_beyond_the_search_prints_nothing(tmp_path):
    figures, out = run(tmp_path, {"D0": dict(s=1.5, h=0.05)})
    assert figures == {}
    assert "fails at its passing bound" in out


def test_hold_beyond_the_search_prints_nothing(tmp_path):
    figures, out = run(tmp_path, {"D3": dict(s=0.05, h=0.8)})
    assert figures == {}
    assert "the search of d3 fails at its passing bound" in out


def test_dead_register_prints_nothing(tmp_path):
    figures, out = run(tmp_path, {"RA1": dict(dead=1)})
    assert figures == {}
    assert "no figure printed" in out
