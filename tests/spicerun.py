"""Runs a bench deck's own measurement lines in ngspice on a stand-in circuit, for the short tests
of the project's measurement code: the deck's includes of the macro and its straps are dropped, vdd is 1.8 V."""
import pathlib
import re
import subprocess
import tempfile


def run_deck(text, names):
    """Runs `text` in ngspice -b; returns ({name: value} for each of `names` printed as
    'name = number', the whole output). A name not printed is absent."""
    for top in ("nailrf", "nailrf_split"):
        text = text.replace(f".include $ROOT/cells/{top}.sp", ".param vdd=1.8")
    text = text.replace(".include $ROOT/cells/nailrf_wires.sp", "* the macro's straps are left out")
    with tempfile.TemporaryDirectory() as d:
        p = pathlib.Path(d) / "deck.sp"
        p.write_text(text)
        r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    figs = {}
    for name in names:
        m = re.search(rf"^{name}\s*=\s*([-0-9.e+]+)", out, re.M)
        if m:
            figs[name] = float(m.group(1))
    return figs, out


def transient_ran(out):
    """True when ngspice ran the deck's transient to its end; a deck that fails to load or
    aborts has no data rows."""
    return re.search(r"^No\. of Data Rows\s*:\s*[1-9]", out, re.M) is not None


def failed_measures(out):
    """Names of the .meas lines that ngspice reports as failed."""
    return set(re.findall(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", out, re.M | re.I))
