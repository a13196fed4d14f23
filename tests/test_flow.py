"""Short tests of the flow bench's report parsing (benches/flow.py) on report excerpts in tests/cases."""
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def report_dir(tmp_path, reports):
    """A folder laid out as the bench's sta/ folder, from {file name there: case name}."""
    for name, case in reports.items():
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_worst_slack_is_least_group_in_both_orders():
    assert flow.worst_slack(text("flow_setup_slow.rpt")) == pytest.approx(2.9757, abs=1e-6)
    assert flow.worst_slack(text("flow_setup_swapped.rpt")) == pytest.approx(2.9757, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(text("flow_hold_negative.rpt")) == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("case", ["flow_slack_garbled.rpt", "flow_slack_untimed.rpt",
                                  "flow_slack_no_table.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text(case))


def test_route_violations_are_the_last_counts():
    assert flow.route_violations(text("flow_route.log")) == (0, 0)
    # the router's last count is higher than an earlier one, the antenna check's lower
    assert flow.route_violations(text("flow_route_left.log")) == (3, 2)


def test_unfinished_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("flow_route_unfinished.log"))


def test_check_setup():
    assert flow.setup_problems(text("flow_check_clean.rpt")) == []
    assert flow.setup_problems(text("flow_check_untimed.rpt")) == [
        "Warning: There is 1 unconstrained endpoint.", "FAIL_BIT[3]"]
    with pytest.raises(flow.FlowError):
        flow.setup_problems(text("flow_check_cut.rpt"))


CONFIG_LIBS = ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib")


def kit(monkeypatch, tmp_path):
    lib = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    for name in CONFIG_LIBS:
        (lib / name).write_text("library () {}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_liberty_files_from_config(monkeypatch, tmp_path):
    kit(monkeypatch, tmp_path)
    files = flow.liberty_files(text("flow_config.mk"))
    assert {corner: path.name for corner, path in files.items()} == {
        "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
        "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib"}


@pytest.mark.parametrize("case, error", [
    ("flow_config_no_fast.mk", "no FAST_COLD_LIB_FILES"),
    ("flow_config_two_corners.mk", "CORNERS 'slow fast'"),
    ("flow_config_swapped.mk", "slow_cold names sky130_fd_sc_hd__ff_n40C_1v95.lib"),
])
def test_liberty_files_fail_on_a_missing_or_wrong_corner(monkeypatch, tmp_path, case, error):
    kit(monkeypatch, tmp_path)
    with pytest.raises(flow.FlowError, match=error):
        flow.liberty_files(text(case))


def test_the_project_config_names_the_four_corners(monkeypatch, tmp_path):
    kit(monkeypatch, tmp_path)
    config = (pathlib.Path(__file__).resolve().parents[1] / "flow" / "config.mk").read_text()
    assert set(flow.liberty_files(config)) == set(flow.CORNERS)


SLACK_CASES = {"small": "flow_slack_small.rpt", "large": "flow_setup_slow.rpt",
               "negative": "flow_hold_negative.rpt"}
SLACKS = {"small": 0.1234, "large": 2.9757, "negative": -0.042}


def all_reports(setup, hold, macro="flow_setup_slow.rpt"):
    """The bench's report files: all paths from {corner: slack case} of each check, macro paths
    from `macro`."""
    reports = {"check_setup.rpt": "flow_check_clean.rpt"}
    for check, cases in (("setup", setup), ("hold", hold)):
        for corner in flow.CORNERS:
            reports[f"all_{check}_{corner}.rpt"] = SLACK_CASES[cases[corner]]
    for paths in ("to_macro", "from_macro"):
        for check in ("setup", "hold"):
            for corner in flow.CORNERS:
                reports[f"{paths}_{check}_{corner}.rpt"] = macro
    return reports


def corners(slow_cold="large", slow_hot="large", fast_cold="large", fast_hot="large"):
    return {"slow_cold": slow_cold, "slow_hot": slow_hot, "fast_cold": fast_cold,
            "fast_hot": fast_hot}


# setup: the two slow corners unequal in both orders; hold: the two fast corners unequal in both
# orders; and a slow or fast corner that is worse for the other check still counts
@pytest.mark.parametrize("setup, hold, worst_setup, worst_hold", [
    (corners(slow_cold="small"), corners(fast_hot="small"), "small", "small"),
    (corners(slow_hot="small"), corners(fast_cold="small"), "small", "small"),
    (corners(slow_cold="negative", slow_hot="small"), corners(fast_cold="small", fast_hot="negative"),
     "negative", "negative"),
    (corners(slow_cold="small", slow_hot="negative"), corners(fast_cold="negative", fast_hot="small"),
     "negative", "negative"),
    (corners(slow_hot="small", fast_cold="negative"), corners(slow_cold="negative", fast_hot="small"),
     "negative", "negative"),
    (corners(), corners(), "large", "large"),
])
def test_collect_takes_the_worst_corner(tmp_path, setup, hold, worst_setup, worst_hold):
    out = report_dir(tmp_path, all_reports(setup, hold))
    figures = flow.collect(out, CASES / "flow_route_left.log")
    assert figures["setup_slack_ns"] == pytest.approx(SLACKS[worst_setup], abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(SLACKS[worst_hold], abs=1e-6)
    for corner in flow.CORNERS:
        assert figures[f"setup_slack_{corner}_ns"] == pytest.approx(SLACKS[setup[corner]], abs=1e-6)
        assert figures[f"hold_slack_{corner}_ns"] == pytest.approx(SLACKS[hold[corner]], abs=1e-6)
    assert figures["to_macro_hold_slack_ns"] == pytest.approx(2.9757, abs=1e-6)
    assert figures["route_violations"] == 5


@pytest.mark.parametrize("corner", flow.CORNERS)
def test_collect_reports_the_macro_paths_apart(tmp_path, corner):
    reports = all_reports(corners(), corners())
    reports[f"from_macro_setup_{corner}.rpt"] = "flow_hold_negative.rpt"
    reports[f"to_macro_hold_{corner}.rpt"] = "flow_slack_small.rpt"
    out = report_dir(tmp_path, reports)
    figures = flow.collect(out, CASES / "flow_route.log")
    assert figures["from_macro_setup_slack_ns"] == pytest.approx(-0.042, abs=1e-6)
    assert figures["from_macro_hold_slack_ns"] == pytest.approx(2.9757, abs=1e-6)
    assert figures["to_macro_setup_slack_ns"] == pytest.approx(2.9757, abs=1e-6)
    assert figures["to_macro_hold_slack_ns"] == pytest.approx(0.1234, abs=1e-6)
    assert figures["setup_slack_ns"] == pytest.approx(2.9757, abs=1e-6)


@pytest.mark.parametrize("name", [f"{paths}_{check}_{corner}.rpt"
                                  for paths in ("all", "to_macro", "from_macro")
                                  for check in ("setup", "hold") for corner in flow.CORNERS])
def test_collect_fails_on_any_missing_empty_or_garbled_report(tmp_path, name):
    reports = all_reports(corners(), corners())
    del reports[name]
    out = report_dir(tmp_path, reports)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.collect(out, CASES / "flow_route.log")
    (out / name).write_text("")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.collect(out, CASES / "flow_route.log")
    shutil.copy(CASES / "flow_slack_garbled.rpt", out / name)
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.collect(out, CASES / "flow_route.log")
    shutil.copy(CASES / "flow_slack_untimed.rpt", out / name)
    with pytest.raises(flow.FlowError, match="times no path"):
        flow.collect(out, CASES / "flow_route.log")


def test_collect_fails_on_untimed_endpoint(tmp_path):
    reports = all_reports(corners(), corners())
    reports["check_setup.rpt"] = "flow_check_untimed.rpt"
    out = report_dir(tmp_path, reports)
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.collect(out, CASES / "flow_route.log")


def test_bench_prints_no_figure_on_a_missing_corner(tmp_path, monkeypatch, capsys):
    """main() on a work area whose fast_hot hold report is missing: exit 1, no figure."""
    reports = all_reports(corners(), corners())
    del reports["all_hold_fast_hot.rpt"]
    out = report_dir(tmp_path, reports)
    monkeypatch.setattr(flow, "run_sta", lambda results, sta: None)
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    (tmp_path / "work" / "sta").mkdir(parents=True)
    for name in reports:
        shutil.copy(out / name, tmp_path / "work" / "sta" / name)
    log = tmp_path / "work" / "logs" / flow.STAGE / "5_2_route.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", log)
    with pytest.raises(flow.FlowError, match="all_hold_fast_hot.rpt: missing"):
        flow.main()
    assert " = " not in capsys.readouterr().out
