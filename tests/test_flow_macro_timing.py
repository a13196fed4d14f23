"""Short tests of the macro timing generator (flow/macro_timing.py) on run logs in tests/cases."""
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import macro_timing as mt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_folder(tmp_path, delays, broken=None, drop=None, garble=None):
    """Read runs at every corner and temperature: delays[run] = (t_clk_rwl_ns, t_access_ns,
    t_clk_q_min_ns); broken: a run whose bench printed no figure; drop: a run without the
    t_clk_q_min_ns line; garble: a run whose t_clk_q_min_ns is not a number."""
    folder = tmp_path / "read"
    template = (CASES / "flow_read_run.log").read_text()
    for corner in mt.CORNERS:
        for temp in mt.TEMPS:
            run = f"{corner}_temp_{temp}"
            rwl, access, first = delays.get(run, (1.0, 1.2, 0.9))
            text = (template.replace("1.4870600000e+00", f"{rwl:.10e}")
                    .replace("1.8314200000e+00", f"{access:.10e}")
                    .replace("1.5123400000e+00", f"{first:.10e}"))
            if run == broken:
                text = (CASES / "flow_read_failed.log").read_text()
            if run == drop:
                text = "".join(line for line in text.splitlines(True)
                               if not line.startswith("t_clk_q_min_ns"))
            if run == garble:
                text = text.replace(f"{first:.10e}", "9.0O00000000e-01")
            (folder / run).mkdir(parents=True)
            (folder / run / "run.log").write_text(text)
    return folder


def inreg_folder(tmp_path, timing, broken=None):
    """Inreg runs at every corner and temperature: timing[run] = (setup_ns, hold_ns)."""
    folder = tmp_path / "inreg"
    template = (CASES / "flow_inreg_run.log").read_text()
    for corner in mt.CORNERS:
        for temp in mt.TEMPS:
            run = f"{corner}_temp_{temp}"
            setup, hold = timing.get(run, (0.03, 0.04))
            text = (template.replace("3.1250000000e-02", f"{setup:.10e}")
                    .replace("4.1020000000e-02", f"{hold:.10e}"))
            if run == broken:
                text = (CASES / "flow_inreg_garbled.log").read_text()
            (folder / run).mkdir(parents=True)
            (folder / run / "run.log").write_text(text)
    return folder


def test_figures_from_a_read_log():
    found = mt.figures(CASES / "flow_read_run.log", ("t_clk_rwl_ns", "t_access_ns", "t_clk_q_min_ns"))
    assert found == {"t_clk_rwl_ns": pytest.approx(1.48706), "t_access_ns": pytest.approx(1.83142),
                     "t_clk_q_min_ns": pytest.approx(1.51234)}


@pytest.mark.parametrize("slow, fast", [("ss_hot_temp_125", "ff_cold_temp_-40"),
                                        ("ff_cold_temp_-40", "ss_hot_temp_125")])
def test_clock_to_q_spans_all_runs(tmp_path, slow, fast):
    # the earliest Q movement (fast, 0.65 ns) is neither in the run with the least CLK to RWL
    # (sf_hot, 125 C, 0.6 ns) nor in the one with the least latest Q (tt, 125 C)
    delays = mt.read_runs(read_folder(tmp_path, {slow: (1.5, 1.8, 1.2), fast: (0.7, 0.9, 0.65),
                                                 "sf_hot_temp_125": (0.6, 1.6, 0.8),
                                                 "tt_temp_125": (0.9, 0.5, 0.7)}))
    assert delays[slow] == (pytest.approx(1.5), pytest.approx(3.3), pytest.approx(1.2))
    text = mt.sdc_text(delays, mt.inreg_runs(inreg_folder(tmp_path, {})), "test")
    assert "set macro_clk_q_max_ns 3.300\n" in text
    assert "set macro_clk_q_min_ns 0.650\n" in text
    assert f"slowest discharging read ({slow})" in text
    assert f"to the latest Q) ({fast})" in text


@pytest.mark.parametrize("setup_run, hold_run", [("ss_hot_temp_125", "fs_cold_temp_-40"),
                                                  ("fs_cold_temp_-40", "ss_hot_temp_125"),
                                                  ("ss_hot_temp_-40", "ss_hot_temp_125")])
def test_worst_setup_and_hold(tmp_path, setup_run, hold_run):
    # the worst of each is taken over both temperature ends, not only the corner's own
    timing = {setup_run: (0.12, -0.05), hold_run: (-0.02, 0.09)}
    text = mt.sdc_text(mt.read_runs(read_folder(tmp_path, {})),
                       mt.inreg_runs(inreg_folder(tmp_path, timing)), "test")
    assert "set macro_setup_ns 0.120\n" in text
    assert "set macro_hold_ns 0.090\n" in text
    assert f"worst setup ({setup_run}) and worst hold ({hold_run})" in text


def test_rounding_on_the_safe_side(tmp_path):
    delays = mt.read_runs(read_folder(tmp_path, {"ss_hot_temp_125": (1.4870600, 1.8314200, 1.6),
                                                 "ff_cold_temp_-40": (0.7067600, 0.8002500,
                                                                      0.7067600)}))
    inreg = {f"{corner}_temp_{temp}": (0.01, -0.05) for corner in mt.CORNERS for temp in mt.TEMPS}
    inreg.update({"ss_hot_temp_125": (0.040213, -0.047047),
                  "fs_cold_temp_-40": (0.036456, -0.041182)})
    text = mt.sdc_text(delays, mt.inreg_runs(inreg_folder(tmp_path, inreg)), "test")
    assert "set macro_clk_q_max_ns 3.319\n" in text
    assert "set macro_clk_q_min_ns 0.706\n" in text
    assert "set macro_setup_ns 0.041\n" in text
    # a negative hold rounds up, towards zero
    assert "set macro_hold_ns -0.041\n" in text


def test_missing_or_failed_runs_fail(tmp_path):
    with pytest.raises(mt.TimingError, match="no t_clk_rwl_ns, t_access_ns, t_clk_q_min_ns"):
        mt.read_runs(read_folder(tmp_path / "a", {}, broken="fs_cold_temp_125"))
    with pytest.raises(mt.TimingError, match="not a number"):
        mt.inreg_runs(inreg_folder(tmp_path / "b", {}, broken="sf_hot_temp_-40"))
    folder = read_folder(tmp_path / "c", {})
    (folder / "tt_temp_-40" / "run.log").unlink()
    with pytest.raises(mt.TimingError, match="missing"):
        mt.read_runs(folder)


@pytest.mark.parametrize("run", ["tt_temp_-40", "sf_hot_temp_125"])
def test_missing_or_garbled_earliest_q_fails(tmp_path, run):
    with pytest.raises(mt.TimingError, match=f"{run}/run.log: no t_clk_q_min_ns"):
        mt.read_runs(read_folder(tmp_path / "a", {}, drop=run))
    with pytest.raises(mt.TimingError, match="t_clk_q_min_ns = 9.0O00000000e-01 is not a number"):
        mt.read_runs(read_folder(tmp_path / "b", {}, garble=run))


@pytest.mark.parametrize("first", [0.0, -0.3, 2.3])
def test_earliest_q_out_of_range_fails(tmp_path, first):
    # zero, negative, or later than the run's latest Q (1.0 + 1.2 ns)
    with pytest.raises(mt.TimingError, match="earliest Q"):
        mt.read_runs(read_folder(tmp_path, {"ff_cold_temp_-40": (1.0, 1.2, first)}))


def test_main_writes_nothing_without_earliest_q(tmp_path):
    script = pathlib.Path(__file__).resolve().parents[1] / "flow" / "macro_timing.py"
    out = tmp_path / "macro_timing.sdc"
    run = subprocess.run([sys.executable, str(script), "--read",
                          str(read_folder(tmp_path, {}, drop="fs_cold_temp_125")),
                          "--inreg", str(inreg_folder(tmp_path, {})), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "no t_clk_q_min_ns" in run.stderr
    assert not out.exists()


def test_rows_bound_the_macro_by_the_sdc():
    # the rows of signoff/nailrf.toml that hold the macro to its timing view use the SDC's figures
    rows = {row["name"]: row for row in
            tomllib.loads((ROOT / "signoff" / "nailrf.toml").read_text())["spec"]}
    sdc = dict(re.findall(r"^set (macro_\w+) (\S+)$",
                          (ROOT / "flow" / "macro_timing.sdc").read_text(), re.M))
    assert rows["input_setup"]["max"] == float(sdc["macro_setup_ns"])
    assert rows["input_hold"]["max"] == float(sdc["macro_hold_ns"])
    assert rows["clk_to_q_min"]["min"] == float(sdc["macro_clk_q_min_ns"])
