"""Tests of the tracking bench's measurement (benches/measure.py, benches/tracking.py).
Inputs: tests/cases/tracking_*."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import tracking  # noqa: E402
from measure import MeasureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# --- figures from an ngspice log ------------------------------------------------------------

def test_parse_draw_reads_printed_figures_not_meas_lines():
    vpre, vsettled, vtrip, vdd, th = tracking.parse_draw(case("tracking_draw_ok.log"), 0)
    # the printed values, not the meas lines vpre/vtrip nor the look-alike v_pre_v_end
    assert vpre == pytest.approx(0.94812345678, abs=1e-12)
    assert vsettled == pytest.approx(0.93012345678, abs=1e-12)
    assert vtrip == pytest.approx(0.81234567890, abs=1e-12)
    assert vdd == pytest.approx(1.8, abs=1e-12)
    assert th == {}


@pytest.mark.parametrize("line", ["v_supply_v = 1.8000000000e+00\n", "v_settled_v = 9.3012345678e-01\n"])
def test_parse_draw_fails_without_the_supply_or_the_settled_level(line):
    text = case("tracking_draw_ok.log")
    assert line in text
    with pytest.raises(MeasureError):
        tracking.parse_draw(text.replace(line, ""), 0)


def test_parse_draw_reads_each_threshold_not_a_look_alike():
    devices = [("xmp3_sense", "pfet"), ("xmp5_a0", "pfet")]
    _, _, _, _, th = tracking.parse_draw(case("tracking_draw_ok.log"), 0, devices)
    assert th["xmp3_sense"] == pytest.approx(0.7327698, abs=1e-12)
    assert th["xmp5_a0"] == pytest.approx(0.691, abs=1e-12)


@pytest.mark.parametrize("name, devices", [
    ("tracking_draw_vth_garbled.log", [("xmp5_a0", "pfet")]),
    ("tracking_draw_ok.log", [("xmn6_divbot", "nfet")]),
])
def test_parse_draw_fails_on_garbled_or_missing_threshold(name, devices):
    with pytest.raises(MeasureError):
        tracking.parse_draw(case(name), 0, devices)


@pytest.mark.parametrize("name", ["tracking_draw_failed_meas.log", "tracking_draw_garbled.log",
                                  "tracking_draw_truncated.log"])
def test_parse_draw_fails_on_bad_log(name):
    with pytest.raises(MeasureError):
        tracking.parse_draw(case(name), 0)


def test_parse_draw_fails_on_nonzero_exit():
    with pytest.raises(MeasureError):
        tracking.parse_draw(case("tracking_draw_ok.log"), 1)


def test_read_figure_rejects_nan_and_missing():
    with pytest.raises(MeasureError):
        measure.read_figure("v_trip_v = nan\n", "v_trip_v")
    with pytest.raises(MeasureError):
        measure.read_figure("", "v_trip_v")


# --- statistics -------------------------------------------------------------------------------

def test_pearson_known_value_and_sign():
    x = [1, 2, 3, 4, 5]
    y = [2, 1, 4, 3, 5]           # sum dx dy = 8, sum dx^2 = sum dy^2 = 10: r = 0.8
    assert measure.pearson(x, y) == pytest.approx(0.8, abs=1e-12)
    assert measure.pearson(x, y[::-1]) == pytest.approx(-0.8, abs=1e-12)
    # independent of scale and offset (volts or millivolts)
    assert measure.pearson([0.9 + 0.01 * v for v in x], [1e3 * v - 7 for v in y]) == \
        pytest.approx(0.8, abs=1e-12)


def test_margin_statistics_known_answer():
    vpre = [1.00, 1.10, 0.90, 1.00]
    vtrip = [0.90, 0.92, 0.88, 0.90]
    s = measure.margin_statistics(vpre, vtrip)
    # margins 100, 180, 20, 100 mV: mean 100; deviations 0, 80, -80, 0: sample sigma sqrt(12800/3)
    assert s["mean_margin_mv"] == pytest.approx(100.0, abs=1e-9)
    assert s["sigma_margin_mv"] == pytest.approx(math.sqrt(12800 / 3), abs=1e-9)
    assert s["sigma_vpre_mv"] == pytest.approx(math.sqrt(20000 / 3), abs=1e-9)
    assert s["sigma_vtrip_mv"] == pytest.approx(math.sqrt(800 / 3), abs=1e-9)
    assert s["correlation_trip"] == pytest.approx(1.0, abs=1e-12)
    assert s["n_draws"] == 4
    # Vpre and Vtrip swapped: the margin changes sign
    swapped = measure.margin_statistics(vtrip, vpre)
    assert swapped["mean_margin_mv"] == pytest.approx(-100.0, abs=1e-9)


def test_threshold_headroom_known_answer_either_sign():
    vdd = [1.8, 1.8, 1.9]
    # VDD - |Vth|: a sum or a doubled threshold would give other values
    assert measure.threshold_headroom(vdd, [-0.7, -0.8, -0.75]) == pytest.approx([1.1, 1.0, 1.15])
    assert measure.threshold_headroom(vdd, [0.7, 0.8, 0.75]) == pytest.approx([1.1, 1.0, 1.15])


@pytest.mark.parametrize("vdd, vth", [
    ([1.8, 1.8, 1.8], [-0.7, 0.8, -0.75]),          # a sign flipped in one draw
    ([1.8, 1.8], [-0.7, -0.8, -0.75]),              # a draw short
    ([1.8, float("nan"), 1.8], [-0.7, -0.8, -0.75]),
])
def test_threshold_headroom_rejects_bad_input(vdd, vth):
    with pytest.raises(MeasureError):
        measure.threshold_headroom(vdd, vth)


def test_tracking_statistics_correlates_with_the_headroom_not_the_trip():
    a = PAT_A
    b = PAT_B
    vpre = [0.95 + 0.008 * x + 0.006 * y for x, y in zip(a, b)]
    vtrip = [0.80 + 0.005 * y for y in b]
    vth = [-(0.75 - 0.002 * x) for x in a]
    # the settled level 10 mV under Vpre in every draw: the margin follows it, not Vpre
    vsettled = [v - 0.010 for v in vpre]
    s = tracking.tracking_statistics(vpre, vsettled, vtrip, [1.8] * 40, vth)
    assert s["correlation"] == pytest.approx(0.8, abs=1e-9)
    assert s["correlation_trip"] == pytest.approx(0.6, abs=1e-9)
    assert s["mean_margin_mv"] == pytest.approx(140.0, abs=1e-9)
    assert s["sigma_vpre_mv"] == pytest.approx(s["sigma_vsettled_mv"], abs=1e-9)
    assert s["sigma_vth_mp3_mv"] == pytest.approx(2.0 * math.sqrt(40 / 39), abs=1e-9)
    # |Vth| rising with Vpre: the precharge level does not track, the sign says so
    anti = tracking.tracking_statistics(vpre, vpre, vtrip, [1.8] * 40, [-(0.75 + 0.002 * x) for x in a])
    assert anti["correlation"] == pytest.approx(-0.8, abs=1e-9)


def test_tracked_instance_is_the_one_pmos_mp3():
    assert tracking.tracked_instance([("xmn7_yreset", "nfet"), ("xmp3_sense", "pfet")]) == "xmp3_sense"
    for devices in ([("xmn7_yreset", "nfet")], [("xmp3_sense", "nfet")],
                    [("xmp3_a", "pfet"), ("xmp3_b", "pfet")]):
        with pytest.raises(MeasureError):
            tracking.tracked_instance(devices)


@pytest.mark.parametrize("xs, ys", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [5, 5, 5])])
def test_pearson_rejects_degenerate_input(xs, ys):
    with pytest.raises(MeasureError):
        measure.pearson(xs, ys)


# --- shares of Vpre's variance ----------------------------------------------------------------

# zero-mean, mutually orthogonal patterns over 40 draws
PAT_A = [1, -1] * 20
PAT_B = [1, 1, -1, -1] * 10
PAT_C = [1, 1, 1, 1, -1, -1, -1, -1] * 5


def test_variance_shares_known_answer():
    mp3 = [0.70 + 0.01 * a for a in PAT_A]
    mp5 = [0.80 + 0.02 * b for b in PAT_B]
    vpre = [1.0 - 0.8 * x + 0.3 * y + 0.005 * c for x, y, c in zip(mp3, mp5, PAT_C)]
    s = measure.variance_shares(vpre, {"mp3": mp3, "mp5": mp5})
    # variances 0.64e-4, 0.09 * 4e-4 = 0.36e-4 and 0.25e-4 of 1.25e-4
    assert s["mp3"] == pytest.approx(0.512, abs=1e-9)
    assert s["mp5"] == pytest.approx(0.288, abs=1e-9)
    assert s["unexplained"] == pytest.approx(0.200, abs=1e-9)
    # the slope doubled: four times the variance, a share of 0.8 over a total of 3.17e-4
    vpre2 = [1.0 - 1.6 * x + 0.3 * y + 0.005 * c for x, y, c in zip(mp3, mp5, PAT_C)]
    s2 = measure.variance_shares(vpre2, {"mp3": mp3, "mp5": mp5})
    assert s2["mp3"] == pytest.approx(2.56 / 3.17, abs=1e-9)
    # the regressors' names follow their data, whichever order the map gives
    s3 = measure.variance_shares(vpre, {"mp5": mp5, "mp3": mp3})
    assert s3 == pytest.approx(s)


@pytest.mark.parametrize("regressors, n", [
    ({"mp3": [0.7] * 40}, 40),                                     # no spread
    ({"mp3": [0.7 + 0.01 * a for a in PAT_A][:39]}, 40),           # one draw short
    ({"mp3": [float("nan")] + [0.7 + 0.01 * a for a in PAT_A][1:]}, 40),
    ({"mp%d" % i: [0.7 + 0.01 * a for a in PAT_A] for i in range(3)}, 40),  # dependent
    ({"mp3": [0.7 + 0.01 * a for a in PAT_A][:4]}, 4),             # too few draws
    ({}, 40),
])
def test_variance_shares_rejects_bad_input(regressors, n):
    vpre = [1.0 + 0.001 * c for c in PAT_C][:n]
    with pytest.raises(MeasureError):
        measure.variance_shares(vpre, regressors)


def test_group_thresholds_averages_a_stack():
    draws = [{"xmp3_sense": 0.7, "xmp5_a0": 0.6, "xmp5_b0": 0.8},
             {"xmp3_sense": 0.72, "xmp5_a0": 0.5, "xmp5_b0": 0.6}]
    g = tracking.group_thresholds(draws)
    assert g["mp3"] == pytest.approx([0.7, 0.72])
    assert g["mp5"] == pytest.approx([0.7, 0.55])


def test_device_group_rejects_unnamed_role():
    with pytest.raises(MeasureError):
        tracking.device_group("xmp5")


def test_sense_devices_skips_capacitors():
    text = (".subckt sense RBL U VDD\nXMP3_sense N1 U VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3\n"
            "XCC_u U RBL U U sky130_fd_pr__pfet_01v8 L=1 W=4\n"
            "XMN6_divbot U PRE VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42\n.ends sense\n")
    assert tracking.sense_devices(text) == [("xmp3_sense", "pfet"), ("xmn6_divbot", "nfet")]
    with pytest.raises(MeasureError):
        tracking.sense_devices(text.replace("sense", "dout"))


def test_threshold_probes_save_and_print_at_the_vpre_instant():
    devices = [("xmn7_yreset", "nfet")]
    deck = tracking.threshold_probes(case("tracking_margin.sp"), devices)
    vector = "@m.x1.xsense.xmn7_yreset.msky130_fd_pr__nfet_01v8[vth]"
    assert deck.index(".save %s" % vector) < deck.index(".control")
    assert "meas tran vth_xmn7_yreset find th_xmn7_yreset at=11.29n" in deck
    assert "meas tran v_supply_v find v(vdd) at=11.29n" in deck
    assert deck.index(".save v(vdd)") < deck.index(".control")
    assert deck.index("print v_supply_v vth_xmn7_yreset") < deck.index(".endc")
    with pytest.raises(MeasureError):
        tracking.threshold_probes(case("tracking_margin.sp").replace("meas tran vpre", "* "),
                                  devices)


# --- per-draw decks -------------------------------------------------------------------------

def test_draw_header_sets_switch_and_seed_once():
    text = tracking.draw_header(case("tracking_header.spice"), 23)
    assert text.count(".option seed=") == 1 and ".option seed=23\n" in text
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text


def test_draw_header_fails_without_seed_line():
    broken = case("tracking_header.spice").replace(".option seed=1", "")
    with pytest.raises(MeasureError):
        tracking.draw_header(broken, 3)


def test_draw_deck_keeps_title_first_and_resolves_root():
    deck = tracking.draw_deck(case("tracking_margin.sp"), "/proj", 5, "/d/header.spice",
                              "/d/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "* margin: column + dout (tracking draw, seed 5)"
    assert lines[1:3] == [".include /d/header.spice", ".include /d/cells.spice"]
    assert "R1 rbl /proj 1" in lines and "$ROOT" not in deck


def test_wire_loads_sit_beside_the_column():
    deck = tracking.with_wire_loads(case("tracking_margin.sp"))
    wires = [l for l in deck.splitlines() if l.endswith(" column_wires")]
    assert len(wires) == 1
    nodes = wires[0].split()[1:-1]
    assert len(nodes) == 37 and nodes[:2] == ["wbl", "wblb"] and nodes[-3:] == ["rbl", "rvg", "0"]
    assert nodes[18:20] == ["rwl0", "rwl1"]
    inner = [l for l in deck.splitlines() if l.endswith(" sense_wires")]
    assert inner == ["X1_sense_wires x1.xsense.u x1.xsense.y x1.xsense.n1 0 sense_wires"]


def test_wire_loads_fail_on_a_short_or_missing_column():
    with pytest.raises(MeasureError):
        tracking.with_wire_loads("* m\nX1 a b c column\n.end\n")
    with pytest.raises(MeasureError):
        tracking.with_wire_loads("* m\nX1 a b c dout\n.end\n")


def test_without_subckt_takes_out_only_the_extracted_column():
    text = ".subckt column a\nC1 a 0 1f\n.ends column\n.subckt column_wires a\n.ends column_wires\n"
    out = tracking.without_subckt(text, "column")
    assert "C1 a 0 1f" not in out and ".subckt column_wires a" in out


def test_draw_deck_fails_without_control_block():
    with pytest.raises(MeasureError):
        tracking.draw_deck("* margin\nV1 a 0 1\n.end\n", "/proj", 1, "h", "c")


def test_cell_library_adds_missing_cells_once():
    lib = tracking.cell_library(case("tracking_netlist.spice"),
                                [case("tracking_cell_bitcell.sp"), case("tracking_cell_dout.sp"),
                                 case("tracking_netlist.spice")])
    assert lib.lower().count(".subckt sense") == 1
    assert lib.count(".subckt bitcell") == 1 and lib.count(".subckt dout") == 1


# --- the whole command, with a stand-in simulator -------------------------------------------

def _project(tmp_path):
    """A project tree and signoff's environment for tracking.py, with a stand-in ngspice."""
    proj = tmp_path / "proj"
    (proj / "benches").mkdir(parents=True)
    (proj / "cells").mkdir()
    shutil.copy(CASES / "tracking_margin.sp", proj / "benches" / "margin.sp")
    shutil.copy(CASES / "tracking_cell_bitcell.sp", proj / "cells" / "bitcell.sp")
    (proj / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "tracking_cell_dout.sp", proj / "build" / "extracted" / "dout.spice")
    shutil.copy(CASES / "tracking_cell_column.sp", proj / "cells" / "column.sp")
    shutil.copy(CASES / "tracking_cell_column_wires.sp", proj / "cells" / "column_wires.sp")
    shutil.copy(CASES / "tracking_cell_sense_wires.sp", proj / "cells" / "sense_wires.sp")
    shutil.copy(CASES / "tracking_cell_ctrl.sp", proj / "cells" / "ctrl.sp")
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(CASES / "tracking_header.spice", out / "header.spice")
    shutil.copy(CASES / "tracking_netlist.spice", out / "cells.spice")
    bindir = tmp_path / "bin"
    bindir.mkdir()
    shim = bindir / "ngspice"
    shim.write_text("#!/bin/sh\nexec %s %s \"$@\"\n" % (sys.executable,
                                                      CASES / "tracking_fake_ngspice.py"))
    shim.chmod(0o755)
    env = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_HEADER=str(out / "header.spice"),
               SIGNOFF_NETLIST=str(out / "cells.spice"),
               PATH="%s%s%s" % (bindir, os.pathsep, os.environ["PATH"]))
    for name in ("TRACKING_FAKE_FAIL", "TRACKING_FAKE_ANTI", "TRACKING_FAKE_VTH_SIGN"):
        env.pop(name, None)
    return proj, out, env


def _run(proj, env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tracking.py")], cwd=proj,
                          env=env, capture_output=True, text=True, timeout=120)


def _figures(stdout):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_command_prints_known_figures(tmp_path):
    proj, out, env = _project(tmp_path)
    for sign in ("1", "-1"):
        env["TRACKING_FAKE_VTH_SIGN"] = sign
        proc = _run(proj, env)
        assert proc.returncode == 0, proc.stderr
        f = _figures(proc.stdout)
        # a, b = +-1 patterns over 40 seeds: Vpre = 0.95 + 8a + 6b mV, VDD - |Vth| = 1.05 + 2a mV,
        # settled level 0.94 + 6a + 6b mV, Vtrip = 0.80 + 5b mV; either sign of the model's PMOS
        # threshold. The margin figures are the settled level's: margin 140 + 6a + 1b mV
        assert f["n_draws"] == 40
        assert f["correlation"] == pytest.approx(0.8, abs=1e-3)
        assert f["correlation_trip"] == pytest.approx(math.sqrt(0.5), abs=1e-3)
        assert f["mean_margin_mv"] == pytest.approx(140.0, abs=1e-3)
        assert f["sigma_margin_mv"] == pytest.approx(math.sqrt(37 * 40 / 39), abs=1e-3)
        assert f["sigma_vpre_mv"] == pytest.approx(10.0 * math.sqrt(40 / 39), abs=1e-3)
        assert f["sigma_vsettled_mv"] == pytest.approx(math.sqrt(72 * 40 / 39), abs=1e-3)
        assert f["sigma_vth_mp3_mv"] == pytest.approx(2.0 * math.sqrt(40 / 39), abs=1e-3)
        # Vpre = 0.95 - 4 (|Vth3| - 0.75) + 3 (vth7 - 0.5): shares 0.64 and 0.36, nothing left
        assert f["share_mp3"] == pytest.approx(0.64, abs=1e-3)
        assert f["share_mn7"] == pytest.approx(0.36, abs=1e-3)
        assert f["share_unexplained"] == pytest.approx(0.0, abs=1e-3)
    # each draw has its own seed in its own folder
    assert ".option seed=40\n" in (out / "draw_40" / "header.spice").read_text()
    assert (out / "tracking_draws.csv").read_text().count("\n") == 41


def test_command_anticorrelation_is_negative(tmp_path):
    proj, out, env = _project(tmp_path)
    env["TRACKING_FAKE_ANTI"] = "1"
    proc = _run(proj, env)
    assert proc.returncode == 0, proc.stderr
    assert _figures(proc.stdout)["correlation"] == pytest.approx(-0.8, abs=1e-3)


def test_command_fails_without_mp3(tmp_path):
    proj, out, env = _project(tmp_path)
    netlist = out / "cells.spice"
    netlist.write_text(netlist.read_text().replace("XMP3_sense", "XMP4_pre"))
    proc = _run(proj, env)
    assert proc.returncode != 0 and "correlation" not in proc.stdout


def test_command_fails_on_one_failed_draw(tmp_path):
    proj, out, env = _project(tmp_path)
    env["TRACKING_FAKE_FAIL"] = "17"
    proc = _run(proj, env)
    assert proc.returncode != 0
    assert "correlation" not in proc.stdout
    assert "draw 17" in proc.stderr


def test_command_fails_without_margin_deck(tmp_path):
    proj, out, env = _project(tmp_path)
    (proj / "benches" / "margin.sp").unlink()
    proc = _run(proj, env)
    assert proc.returncode != 0 and "correlation" not in proc.stdout
