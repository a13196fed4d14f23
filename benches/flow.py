# flow: slack and routing of the self-test's finished layout
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "nailrf_bist" / "base"
# the flow's corners (flow/config.mk): ss 1.60 V and ff 1.95 V, each at -40 C and 100 C
SLOW_CORNERS = ("slow_cold", "slow_hot")
FAST_CORNERS = ("fast_cold", "fast_hot")
CORNERS = SLOW_CORNERS + FAST_CORNERS
# path sets of the slack reports: all paths, into the macro's inputs, from the macro's Q
PATHS = ("all", "to_macro", "from_macro")
CHECKS = {"setup": "max", "hold": "min"}

SLACK_HEADER = re.compile(r"^Group\s+Slack\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

STA_SCRIPT = """\
define_corners {corners}
{liberty}
read_verilog {netlist}
link_design nailrf_bist
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set to_macro [get_ports {{RE RA[*] WE WA[*] D[*]}}]
set from_macro [get_ports {{Q[*]}}]
foreach corner {{{corners}}} {{
  foreach {{check delay}} {{setup max hold min}} {{
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 \
      > {out}/all_${{check}}_$corner.rpt
    report_checks -path_delay $delay -scenes $corner -group_path_count 5 -digits 4 \
      > {out}/all_${{check}}_paths_$corner.rpt
    report_checks -path_delay $delay -scenes $corner -to $to_macro -format slack_only -digits 4 \
      > {out}/to_macro_${{check}}_$corner.rpt
    report_checks -path_delay $delay -scenes $corner -to $to_macro -digits 4 \
      > {out}/to_macro_${{check}}_paths_$corner.rpt
    report_checks -path_delay $delay -scenes $corner -from $from_macro -format slack_only -digits 4 \
      > {out}/from_macro_${{check}}_$corner.rpt
    report_checks -path_delay $delay -scenes $corner -from $from_macro -digits 4 \
      > {out}/from_macro_${{check}}_paths_$corner.rpt
  }}
}}
check_setup -verbose > {out}/check_setup.rpt
set mark [open {out}/check_setup.rpt a]
puts $mark "check_setup: end"
close $mark
exit
"""


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path}: empty")
    return text


def worst_slack(text, name="report"):
    """Least slack over the path groups of OpenSTA's slack_only report, in ns."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    headers = [i for i, line in enumerate(lines) if SLACK_HEADER.match(line)]
    if len(headers) != 1:
        raise FlowError(f"{name}: {len(headers)} 'Group Slack' tables, expected one")
    rows = lines[headers[0] + 1:]
    if not rows or not set(rows[0]) <= {"-"}:
        raise FlowError(f"{name}: no rule under the 'Group Slack' header")
    slacks = {}
    for line in rows[1:]:
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"{name}: unparsed line '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"{name}: slack '{fields[1]}' of {fields[0]} is not a number") from None
        # INF or NaN means that no path of the group is timed
        if value != value or abs(value) > 1e3:
            raise FlowError(f"{name}: slack {fields[1]} of {fields[0]} times no path")
        slacks[fields[0]] = value
    if not slacks:
        raise FlowError(f"{name}: no path group")
    return min(slacks.values())


def route_violations(log_text, name="route log"):
    """Violations left by the detailed router (its last count) and antenna nets after it."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError(f"{name}: no 'Number of violations' line from the detailed router")
    antenna = ANTENNA_NETS.findall(log_text)
    if not antenna:
        raise FlowError(f"{name}: no antenna check after the detailed router")
    return int(counts[-1]), int(antenna[-1])


def setup_problems(text, name="check_setup"):
    """What check_setup -verbose found (untimed endpoints, missing clocks or delays, loops)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "check_setup: end":
        raise FlowError(f"{name}: no end mark, so check_setup did not finish")
    return lines[:-1]


def liberty_files(config_text):
    """The Liberty file of each corner named in flow/config.mk, which must list CORNERS."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    directory = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    match = re.search(r"^export CORNERS\s*=(.*)$", config_text, re.MULTILINE)
    if not match:
        raise FlowError("flow/config.mk: no CORNERS")
    if sorted(match.group(1).split()) != sorted(CORNERS):
        raise FlowError(f"flow/config.mk: CORNERS '{match.group(1).strip()}', expected "
                        f"'{' '.join(CORNERS)}'")
    files = {}
    for corner in CORNERS:
        match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\S*/(\S+\.lib)\s*$",
                          config_text, re.MULTILINE)
        if not match:
            raise FlowError(f"flow/config.mk: no {corner.upper()}_LIB_FILES")
        kind = "ss" if corner in SLOW_CORNERS else "ff"
        if not match.group(1).startswith(f"sky130_fd_sc_hd__{kind}_"):
            raise FlowError(f"flow/config.mk: {corner} names {match.group(1)}, not an {kind} view")
        files[corner] = directory / match.group(1)
        if not files[corner].is_file():
            raise FlowError(f"{files[corner]}: missing")
    return files


def run_sta(results, out):
    sta = subprocess.run(["which", "sta"], capture_output=True, text=True).stdout.strip()
    if not sta:
        raise FlowError("OpenSTA (sta) is not on PATH")
    for name in ("6_final.v", "6_final.spef"):
        read_report(results / name)
    libs = liberty_files(read_report(ROOT / "flow" / "config.mk"))
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.rpt"):
        old.unlink()
    script = out / "slack.tcl"
    liberty = "\n".join(f"read_liberty -corner {corner} {libs[corner]}" for corner in CORNERS)
    script.write_text(STA_SCRIPT.format(
        corners=" ".join(CORNERS), liberty=liberty, netlist=results / "6_final.v",
        spef=results / "6_final.spef", sdc=ROOT / "flow" / "nailrf_bist.sdc", out=out))
    env = dict(os.environ, NAILRF_FLOW=str(ROOT / "flow"))
    print(f"flow: OpenSTA on {results / '6_final.v'} with its SPEF, corners {' '.join(CORNERS)}",
          flush=True)
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, env=env, timeout=600)
    (out / "sta.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed, see {out / 'sta.log'}")


def collect(out, route_log):
    """Figures from the slack reports in `out` and the detailed router's log."""
    slack = {}
    for paths in PATHS:
        for check in CHECKS:
            for corner in CORNERS:
                path = Path(out) / f"{paths}_{check}_{corner}.rpt"
                slack[paths, check, corner] = worst_slack(read_report(path), str(path))
                print(f"flow: {check} slack of {paths.replace('_', ' ')} paths at {corner} "
                      f"{slack[paths, check, corner]:.4f} ns", flush=True)

    problems = setup_problems(read_report(Path(out) / "check_setup.rpt"))
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems[:5]))

    drc, antenna = route_violations(read_report(route_log), str(route_log))

    # each check's worst over all four corners: setup binds at a slow one, hold at a fast one
    figures = {}
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack["all", check, corner]
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = min(slack["all", check, corner] for corner in CORNERS)
    for paths in PATHS[1:]:
        for check in CHECKS:
            figures[f"{paths}_{check}_slack_ns"] = min(slack[paths, check, corner]
                                                      for corner in CORNERS)
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["route_violations"] = drc + antenna
    return figures


def main():
    out = WORK / "sta"
    run_sta(WORK / "results" / STAGE, out)
    figures = collect(out, WORK / "logs" / STAGE / "5_2_route.log")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}; no figure printed", file=sys.stderr)
        sys.exit(1)
