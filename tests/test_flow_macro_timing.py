"""Short tests of the macro timing generator (flow/macro_timing.py) on run logs in tests/cases."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import macro_timing as mt  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read_folder(tmp_path, delays, broken=None):
    """Read runs at every corner and temperature: delays[run] = (t_clk_rwl_ns, t_access_ns)."""
    folder = tmp_path / "read"
    template = (CASES / "flow_read_run.log").read_text()
    for corner in mt.CORNERS:
        for temp in mt.TEMPS:
            run = f"{corner}_temp_{temp}"
            rwl, access = delays.get(run, (1.0, 1.2))
            text = (template.replace("1.4870600000e+00", f"{rwl:.10e}")
                    .replace("1.8314200000e+00", f"{access:.10e}"))
            if run == broken:
                text = (CASES / "flow_read_failed.log").read_text()
            (folder / run).mkdir(parents=True)
            (folder / run / "run.log").write_text(text)
    return folder


def inreg_folder(tmp_path, timing, broken=None):
    """Inreg runs at every corner: timing[corner] = (setup_ns, hold_ns)."""
    folder = tmp_path / "inreg"
    template = (CASES / "flow_inreg_run.log").read_text()
    for corner in mt.CORNERS:
        setup, hold = timing.get(corner, (0.03, 0.04))
        text = (template.replace("3.1250000000e-02", f"{setup:.10e}")
                .replace("4.1020000000e-02", f"{hold:.10e}"))
        if corner == broken:
            text = (CASES / "flow_inreg_garbled.log").read_text()
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)
    return folder


def test_figures_from_a_read_log():
    found = mt.figures(CASES / "flow_read_run.log", ("t_clk_rwl_ns", "t_access_ns"))
    assert found == {"t_clk_rwl_ns": pytest.approx(1.48706), "t_access_ns": pytest.approx(1.83142)}


@pytest.mark.parametrize("slow, fast", [("ss_hot_temp_125", "ff_cold_temp_-40"),
                                        ("ff_cold_temp_-40", "ss_hot_temp_125")])
def test_clock_to_q_spans_all_runs(tmp_path, slow, fast):
    # the least CLK to RWL (fast) is not in the run with the least CLK to Q (sf_hot, 125 C)
    delays = mt.read_runs(read_folder(tmp_path, {slow: (1.5, 1.8), fast: (0.7, 0.9),
                                                 "sf_hot_temp_125": (0.8, 0.6)}))
    assert delays[slow] == (pytest.approx(1.5), pytest.approx(3.3))
    text = mt.sdc_text(delays, mt.inreg_runs(inreg_folder(tmp_path, {})), "test")
    assert "set macro_clk_q_max_ns 3.300\n" in text
    assert "set macro_clk_q_min_ns 0.700\n" in text
    assert f"slowest discharging read ({slow})" in text
    assert f"stands for it ({fast})" in text


@pytest.mark.parametrize("setup_corner, hold_corner", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_setup_and_hold(tmp_path, setup_corner, hold_corner):
    timing = {setup_corner: (0.12, -0.05), hold_corner: (-0.02, 0.09)}
    text = mt.sdc_text(mt.read_runs(read_folder(tmp_path, {})),
                       mt.inreg_runs(inreg_folder(tmp_path, timing)), "test")
    assert "set macro_setup_ns 0.120\n" in text
    assert "set macro_hold_ns 0.090\n" in text


def test_rounding_on_the_safe_side(tmp_path):
    delays = mt.read_runs(read_folder(tmp_path, {"ss_hot_temp_125": (1.4870600, 1.8314200),
                                                 "ff_cold_temp_-40": (0.7067600, 0.8002500)}))
    inreg = {corner: (0.01, -0.05) for corner in mt.CORNERS}
    inreg.update({"ss_hot": (0.040213, -0.047047), "fs_cold": (0.036456, -0.041182)})
    text = mt.sdc_text(delays, mt.inreg_runs(inreg_folder(tmp_path, inreg)), "test")
    assert "set macro_clk_q_max_ns 3.319\n" in text
    assert "set macro_clk_q_min_ns 0.706\n" in text
    assert "set macro_setup_ns 0.041\n" in text
    # a negative hold rounds up, towards zero
    assert "set macro_hold_ns -0.041\n" in text


def test_missing_or_failed_runs_fail(tmp_path):
    with pytest.raises(mt.TimingError, match="no t_clk_rwl_ns, t_access_ns"):
        mt.read_runs(read_folder(tmp_path / "a", {}, broken="fs_cold_temp_125"))
    with pytest.raises(mt.TimingError, match="not a number"):
        mt.inreg_runs(inreg_folder(tmp_path / "b", {}, broken="sf_hot"))
    folder = read_folder(tmp_path / "c", {})
    (folder / "tt_temp_-40" / "run.log").unlink()
    with pytest.raises(mt.TimingError, match="missing"):
        mt.read_runs(folder)
