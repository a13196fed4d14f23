"""tracking: 40 fixed-seed mismatch draws of column + dout at the corner signoff gives (tt).

Driven and loaded: each draw runs the margin bench's own deck, benches/margin.sp, taken as text at
run time (the column's schematic with its drawn wire loads, column_wires on its ports and
sense_wires on the sense's u, y and n1, + dout, phases from ctrl, a discharging read, a precharge
phase, then a slow RBL ramp in evaluation), so Vpre, the settled level and Vtrip are measured
exactly as that bench measures them. Each draw's deck includes signoff's header with the kit's
mismatch switch on (.param MC_MM_SWITCH=1) and .option seed=N for N = 1 to 40, as signoff's own
sample N would; sense comes from signoff's netlist and the other cells (bitcell, dout, column,
column_wires, sense_wires, ctrl) from cells/. ngspice runs with signoff's .spiceinit (one
thread), two draws at a time, each in $SIGNOFF_DIR/draw_NN.
Each draw also prints VDD and the threshold (BSIM4 vth at its bias then) of every sense MOS that
is not a capacitor, at the margin deck's Vpre instant, the end of precharge, where the loop has
settled; Vpre is fitted on the devices' thresholds (a stack's devices averaged into one
regressor) and each device's share of Vpre's variance is printed. Only the sense PMOS MP3 is
named here; the other devices are whatever the sense netlist holds.
Prints: correlation (Pearson, Vpre with VDD - |Vth| of MP3 over the draws), correlation_trip
(Pearson, the settled level with Vtrip), sigma_margin_mv and mean_margin_mv (of the settled level
- Vtrip, the margin row's margin; sample sigma), sigma_vpre_mv, sigma_vsettled_mv,
sigma_vtrip_mv, sigma_vth_mp3_mv, n_draws, and share_DEVICE for each sense device plus
share_unexplained (1 - R^2 of the fit).
Any draw that fails or prints no figure fails the whole bench (exit 1); nothing is printed then.
"""

import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_log, margin_statistics, pearson, read_figure,  # noqa: E402
                     stdev, threshold_headroom, variance_shares)

SEEDS = range(1, 41)
PARALLEL = 2
DRAW_TIMEOUT_S = 600
MARGIN_DECK = "benches/margin.sp"
# sense comes from signoff's netlist; the column is simulated as its schematic with its drawn
# wire loads, not as the extracted view that signoff's netlist also carries
LEAF_CELLS = ("bitcell", "dout", "column", "column_wires", "sense_wires", "ctrl")
COLUMN_PORTS = 42

_SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
_SWITCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)
_SENSE = re.compile(r"^\s*\.subckt\s+sense\b[^\n]*\n(.*?)^\s*\.ends", re.MULTILINE | re.DOTALL
                    | re.IGNORECASE)
_MOS = re.compile(r"^\s*(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8\s",
                  re.MULTILINE | re.IGNORECASE)
_VPRE_AT = re.compile(r"^\s*meas\s+tran\s+vpre\s+find\s+v\(rbl\)\s+at\s*=\s*(\S+)\s*$",
                      re.MULTILINE | re.IGNORECASE)
SENSE_PATH = "x1.xsense"
# the sense PMOS whose threshold the precharge level tracks
TRACKED_DEVICE = "mp3"


def sense_devices(netlist_text):
    """(instance, fet) of each MOS of the sense whose drain and source differ (no capacitors)."""
    m = _SENSE.search(netlist_text)
    if not m:
        raise MeasureError("no .subckt sense in the netlist")
    devices = [(name.lower(), fet.lower()) for name, drain, _, source, _, fet
               in _MOS.findall(m.group(1)) if drain.lower() != source.lower()]
    if not devices:
        raise MeasureError("the sense has no MOS")
    return devices


def device_group(instance):
    """The device a stack member belongs to: xmp5_a0 -> mp5, xmp3_sense -> mp3."""
    name = instance.lower()
    if not name.startswith("x") or "_" not in name:
        raise MeasureError("instance %s is not named X<device>_<role>" % instance)
    return name[1:name.index("_")]


def tracked_instance(devices):
    """The one instance of the sense PMOS MP3 among the sense devices."""
    found = [instance for instance, fet in devices if device_group(instance) == TRACKED_DEVICE]
    if len(found) != 1 or dict(devices)[found[0]] != "pfet":
        raise MeasureError("the sense has not exactly one PMOS %s" % TRACKED_DEVICE.upper())
    return found[0]


def threshold_probes(margin_text, devices):
    """The margin deck with VDD and each device's threshold saved and printed at the Vpre
    instant."""
    at = _VPRE_AT.findall(margin_text)
    if len(at) != 1:
        raise MeasureError("margin deck has not exactly one 'meas tran vpre find v(rbl) at=' line")
    saves, lines = [], []
    for instance, fet in devices:
        vector = "@m.%s.%s.msky130_fd_pr__%s_01v8[vth]" % (SENSE_PATH, instance, fet)
        saves.append(".save %s" % vector)
        lines.append("let th_%s = %s" % (instance, vector))
        lines.append("meas tran vth_%s find th_%s at=%s" % (instance, instance, at[0]))
    saves.append(".save v(vdd)")
    lines.append("meas tran v_supply_v find v(vdd) at=%s" % at[0])
    lines.append("print v_supply_v " + " ".join("vth_%s" % instance for instance, _ in devices))
    head, sep, tail = margin_text.partition("\n.control")
    body, end, rest = tail.rpartition("\n.endc")
    if not sep or not end:
        raise MeasureError("margin deck has no .control ... .endc block")
    return head + "\n" + "\n".join(saves) + sep + body + "\n" + "\n".join(lines) + end + rest


def draw_header(header_text, seed):
    """signoff's header with mismatch on and the draw's seed, each set exactly once."""
    if len(_SEED.findall(header_text)) != 1 or len(_SWITCH.findall(header_text)) != 1:
        raise MeasureError("header has not exactly one .option seed and one MC_MM_SWITCH line")
    text = _SWITCH.sub(".param MC_MM_SWITCH=1", header_text)
    return _SEED.sub(".option seed=%d" % seed, text)


def cell_library(netlist_text, cell_texts):
    """signoff's netlist plus each further cell file whose subcircuits it does not define yet."""
    defined = {name.lower() for name in _SUBCKT.findall(netlist_text)}
    parts = [netlist_text]
    for text in cell_texts:
        names = {name.lower() for name in _SUBCKT.findall(text)}
        if not names:
            raise MeasureError("a cell file defines no subcircuit")
        if names <= defined:
            continue
        if names & defined:
            raise MeasureError("cell file partly redefines %s" % sorted(names & defined))
        parts.append(text)
        defined |= names
    return "\n".join(parts) + "\n"


def without_subckt(text, name):
    """text with the subcircuit `name` taken out."""
    pattern = re.compile(r"^\s*\.subckt\s+%s\s.*?^\s*\.ends\b[^\n]*\n?" % re.escape(name),
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return pattern.sub("", text)


def with_wire_loads(margin_text):
    """The margin deck with a column_wires instance beside each column instance, on the same
    write lines, word lines, RBL, RVG and VSS, and a sense_wires instance on its sense's u, y and
    n1."""
    out, found = [], 0
    for line in margin_text.splitlines():
        out.append(line)
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1].lower() == "column":
            nodes = tokens[1:-1]
            if len(nodes) != COLUMN_PORTS:
                raise MeasureError("column instance %s has %d nodes, not %d"
                                   % (tokens[0], len(nodes), COLUMN_PORTS))
            out.append("%s_wires %s %s column_wires" % (tokens[0], " ".join(nodes[:36]), nodes[-1]))
            sense = "%s.xsense" % tokens[0].lower()
            out.append("%s_sense_wires %s.u %s.y %s.n1 %s sense_wires"
                       % (tokens[0], sense, sense, sense, nodes[-1]))
            found += 1
    if not found:
        raise MeasureError("margin deck has no column instance")
    return "\n".join(out) + "\n"


def draw_deck(margin_text, root, seed, header_path, cells_path):
    """The margin deck for one draw: its title, the draw's header and cells, then its body."""
    lines = margin_text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise MeasureError("margin deck has no title line")
    if not re.search(r"^\s*\.control\b", margin_text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("margin deck has no .control block printing its figures")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return "%s (tracking draw, seed %d)\n.include %s\n.include %s\n%s\n" % (
        lines[0], seed, header_path, cells_path, body)


def parse_draw(log_text, returncode, devices=()):
    """(Vpre, settled level, Vtrip, VDD, {instance: threshold}) in volts from one draw's ngspice
    log; raises on any failure."""
    if returncode != 0:
        raise MeasureError("ngspice exited with %d" % returncode)
    check_log(log_text)
    thresholds = {instance: read_figure(log_text, "vth_%s" % instance) for instance, _ in devices}
    return (read_figure(log_text, "v_pre_v"), read_figure(log_text, "v_settled_v"),
            read_figure(log_text, "v_trip_v"), read_figure(log_text, "v_supply_v"), thresholds)


def group_thresholds(draws):
    """Per device (a stack's members averaged), its threshold in each draw, from the draws'
    {instance: threshold} maps."""
    groups = {}
    for instance in draws[0]:
        groups.setdefault(device_group(instance), []).append(instance)
    out = {}
    for group, members in groups.items():
        out[group] = [sum(d[m] for m in members) / len(members) for d in draws]
    return out


def tracking_statistics(vpre, vsettled, vtrip, vdd, vth_mp3):
    """The bench's figures from each draw's Vpre, settled level, Vtrip, VDD and MP3 threshold
    (volts): correlation of Vpre with VDD - |Vth| of MP3, and margin_statistics() of the settled
    level against Vtrip, the margin as the margin row takes it."""
    stats = margin_statistics(vsettled, vtrip)
    stats["sigma_vsettled_mv"] = stats.pop("sigma_vpre_mv")
    stats["sigma_vpre_mv"] = stdev(vpre) * 1e3
    stats["correlation"] = pearson(vpre, threshold_headroom(vdd, vth_mp3))
    stats["sigma_vth_mp3_mv"] = stdev(vth_mp3) * 1e3
    return stats


def run_draw(folder, seed, devices):
    path = os.path.join(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=DRAW_TIMEOUT_S)
    with open(os.path.join(folder, "run.log")) as f:
        text = f.read()
    try:
        result = parse_draw(text, proc.returncode, devices)
    except MeasureError as e:
        raise MeasureError("draw %d (%s): %s" % (seed, folder, e)) from None
    print("tracking: draw %d, Vpre %.4f V, settled %.4f V, Vtrip %.4f V" % (seed, *result[:3]),
          file=sys.stderr, flush=True)
    return result


def main():
    root = os.getcwd()
    out = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header_text = f.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist_text = without_subckt(f.read(), "column")
    with open(os.path.join(root, MARGIN_DECK)) as f:
        margin_text = with_wire_loads(f.read())
    cell_texts = []
    for cell in LEAF_CELLS:
        # dout is drawn: its extraction (make layout) loads X
        path = (os.path.join(root, "build", "extracted", "dout.spice") if cell == "dout"
                else os.path.join(root, "cells", cell + ".sp"))
        if not os.path.exists(path):
            raise MeasureError("%s is missing: run make layout" % path)
        with open(path) as f:
            cell_texts.append(f.read())

    devices = sense_devices(netlist_text)
    tracked = tracked_instance(devices)
    probed_text = threshold_probes(margin_text, devices)
    cells_path = os.path.join(out, "tracking_cells.spice")
    with open(cells_path, "w") as f:
        f.write(cell_library(netlist_text, cell_texts))
    folders = {}
    for seed in SEEDS:
        folder = os.path.join(out, "draw_%02d" % seed)
        os.makedirs(folder, exist_ok=True)
        header_path = os.path.join(folder, "header.spice")
        with open(header_path, "w") as f:
            f.write(draw_header(header_text, seed))
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(draw_deck(probed_text, root, seed, header_path, cells_path))
        folders[seed] = folder

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL)
    try:
        futures = {seed: pool.submit(run_draw, folders[seed], seed, devices) for seed in SEEDS}
        results = {seed: fut.result() for seed, fut in futures.items()}
    finally:
        # a failed draw ends the bench: the draws not started yet are dropped
        pool.shutdown(wait=True, cancel_futures=True)

    vpre, vsettled, vtrip, vdd = ([results[s][i] for s in SEEDS] for i in range(4))
    names = [instance for instance, _ in devices]
    with open(os.path.join(out, "tracking_draws.csv"), "w") as f:
        f.write(",".join(["seed", "v_pre_v", "v_settled_v", "v_trip_v", "v_supply_v"]
                         + ["vth_" + n for n in names]) + "\n")
        for s in SEEDS:
            f.write(",".join(["%d" % s] + ["%.6f" % v for v in results[s][:4]]
                             + ["%.6f" % results[s][4][n] for n in names]) + "\n")
    stats = tracking_statistics(vpre, vsettled, vtrip, vdd, [results[s][4][tracked] for s in SEEDS])
    shares = variance_shares(vpre, group_thresholds([results[s][4] for s in SEEDS]))
    for name in ("correlation", "correlation_trip", "mean_margin_mv", "sigma_margin_mv",
                 "sigma_vpre_mv", "sigma_vsettled_mv", "sigma_vtrip_mv", "sigma_vth_mp3_mv"):
        print("%s = %.4f" % (name, stats[name]))
    print("n_draws = %d" % stats["n_draws"])
    for name in sorted(shares):
        print("share_%s = %.4f" % (name, shares[name]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, subprocess.SubprocessError) as e:
        print("tracking: %s" % e, file=sys.stderr)
        sys.exit(1)
