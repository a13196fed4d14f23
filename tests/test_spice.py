"""Tests of the command benches' shared deck text and wave reading (benches/spice.py)."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402


# decks

def test_fill_needs_every_field_once():
    assert spice.fill("a @X@ b @Y@", {"X": 1, "Y": "2"}) == "a 1 b 2"
    with pytest.raises(MeasureError):
        spice.fill("a @X@ b @Y@", {"X": 1})
    with pytest.raises(MeasureError):
        spice.fill("a @X@", {"X": 1, "Y": 2})


def test_cell_states():
    text = spice.cell_states("x1", {0})
    assert "v(x1.q0)={vdd} v(x1.qb0)=0" in text
    assert "v(x1.q15)=0 v(x1.qb15)={vdd}" in text
    assert len(re.findall(r"v\(x1\.q\d+\)", text)) == 16


def test_with_includes_needs_a_title():
    text = spice.with_includes("read: title\n.include $ROOT/cells/nailrf.sp\n", ".include h", "/r")
    assert text.splitlines()[:3] == ["read: title", ".include h", ".include /r/cells/nailrf.sp"]
    with pytest.raises(MeasureError):
        spice.with_includes(".include x\n", ".include h", "/r")


# waves

def test_crossing_directions():
    t, v = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert spice.crossing(t, v, 0.5, True, 0.0, 3.0) == pytest.approx(0.5)
    assert spice.crossing(t, v, 0.5, False, 0.0, 3.0) == pytest.approx(1.5)
    assert spice.crossing(t, v, 0.5, True, 1.0, 3.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        spice.crossing(t, v, 2.0, True, 0.0, 3.0)



def _fake_root(tmp_path, drawn=True):
    """A project root with one-line stand-ins of every leaf cell: schematics in cells/, the drawn
    blocks' extractions in build/extracted/ unless drawn is False."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in spice.LEAF_CELLS:
        (tmp_path / "cells" / (cell + ".sp")).write_text(".subckt %s A\n* schematic\n.ends\n" % cell)
        if drawn and cell in spice.DRAWN_CELLS:
            (tmp_path / "build" / "extracted" / (cell + ".spice")).write_text(
                ".subckt %s A\n* extracted\n.ends\n" % cell)
    return str(tmp_path)


def test_cell_library_takes_drawn_blocks_from_their_extraction(tmp_path):
    print("cell_library: drawn blocks extracted, the others as schematics, the column signoff's")
    lib = spice.cell_library(".subckt column A\n.ends\n", _fake_root(tmp_path))
    for cell in spice.LEAF_CELLS:
        body = lib.split(".subckt %s A" % cell)[1].split(".ends")[0]
        assert ("extracted" if cell in spice.DRAWN_CELLS else "schematic") in body, cell
    assert lib.count(".subckt column") == 1


def test_cell_library_fails_without_an_extraction(tmp_path):
    print("cell_library: a drawn block with no extraction stops the bench")
    with pytest.raises(MeasureError, match="make layout"):
        spice.cell_library(".subckt column A\n.ends\n", _fake_root(tmp_path, drawn=False))
