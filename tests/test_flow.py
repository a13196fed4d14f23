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


def test_liberty_files_from_config(monkeypatch, tmp_path):
    lib = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        (lib / name).write_text("library () {}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    files = flow.liberty_files(text("flow_config.mk"))
    assert files["slow"].name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert files["fast"].name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    with pytest.raises(flow.FlowError):
        flow.liberty_files(text("flow_config_no_fast.mk"))


def all_reports(setup_slow, setup_fast, hold_slow, hold_fast, macro="flow_setup_slow.rpt"):
    """The bench's report files: all paths from the given cases, macro paths from `macro`."""
    reports = {"all_setup_slow.rpt": setup_slow, "all_setup_fast.rpt": setup_fast,
               "all_hold_slow.rpt": hold_slow, "all_hold_fast.rpt": hold_fast,
               "check_setup.rpt": "flow_check_clean.rpt"}
    for paths in ("to_macro", "from_macro"):
        for check in ("setup", "hold"):
            for corner in ("slow", "fast"):
                reports[f"{paths}_{check}_{corner}.rpt"] = macro
    return reports


@pytest.mark.parametrize("setup_slow, setup_fast, hold_slow, hold_fast, setup, hold", [
    ("flow_setup_slow.rpt", "flow_hold_negative.rpt", "flow_setup_slow.rpt", "flow_hold_negative.rpt",
     -0.042, -0.042),
    ("flow_hold_negative.rpt", "flow_setup_slow.rpt", "flow_hold_negative.rpt", "flow_setup_slow.rpt",
     -0.042, -0.042),
    ("flow_setup_slow.rpt", "flow_setup_swapped.rpt", "flow_hold_negative.rpt", "flow_setup_slow.rpt",
     2.9757, -0.042),
])
def test_collect_takes_the_worse_corner(tmp_path, setup_slow, setup_fast, hold_slow, hold_fast,
                                        setup, hold):
    out = report_dir(tmp_path, all_reports(setup_slow, setup_fast, hold_slow, hold_fast))
    figures = flow.collect(out, CASES / "flow_route_left.log")
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)
    assert figures["to_macro_hold_slack_ns"] == pytest.approx(2.9757, abs=1e-6)
    assert figures["route_violations"] == 5


def test_collect_reports_the_macro_paths_apart(tmp_path):
    reports = all_reports(*["flow_setup_slow.rpt"] * 4)
    reports["from_macro_setup_fast.rpt"] = "flow_hold_negative.rpt"
    out = report_dir(tmp_path, reports)
    figures = flow.collect(out, CASES / "flow_route.log")
    assert figures["from_macro_setup_slack_ns"] == pytest.approx(-0.042, abs=1e-6)
    assert figures["to_macro_setup_slack_ns"] == pytest.approx(2.9757, abs=1e-6)
    assert figures["setup_slack_ns"] == pytest.approx(2.9757, abs=1e-6)


def test_collect_fails_on_missing_or_empty_report(tmp_path):
    reports = all_reports(*["flow_setup_slow.rpt"] * 4)
    del reports["all_hold_fast.rpt"]
    out = report_dir(tmp_path, reports)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.collect(out, CASES / "flow_route.log")
    (out / "all_hold_fast.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.collect(out, CASES / "flow_route.log")


def test_collect_fails_on_untimed_endpoint(tmp_path):
    reports = all_reports(*["flow_setup_slow.rpt"] * 4)
    reports["check_setup.rpt"] = "flow_check_untimed.rpt"
    out = report_dir(tmp_path, reports)
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.collect(out, CASES / "flow_route.log")
