"""Tests of the model bench's measurements, its parameter files and the model's X cases."""
import importlib.util
import math
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
_spec = importlib.util.spec_from_file_location("model", os.path.join(ROOT, "benches", "model.py"))
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
MeasureError = model.MeasureError


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# read current over the swing

def test_effective_current_of_a_constant_current():
    levels = [0.9 + 0.005 * i for i in range(41)]
    assert model.effective_current(levels, [50e-6] * 41) == pytest.approx(50e-6, rel=1e-9)


def test_effective_current_is_the_harmonic_mean():
    # I = k V from 1 to 2 V: (2 - 1) / integral(dV / kV) = k / ln 2, not the mean 1.5 k
    levels = [1 + i / 400 for i in range(401)]
    k = 40e-6
    got = model.effective_current(levels, [k * v for v in levels])
    assert got == pytest.approx(k / math.log(2), rel=1e-4)
    assert got < 1.5 * k * 0.97


def test_effective_current_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        model.effective_current([1.0, 1.1, 1.2], [1e-6, 0.0, 1e-6])
    with pytest.raises(MeasureError):
        model.effective_current([1.2, 1.1, 1.0], [1e-6] * 3)
    with pytest.raises(MeasureError):
        model.effective_current([1.0, 1.1], [1e-6] * 2)


def test_cell_current_takes_the_idle_column_off():
    levels = [1.1, 1.1, 1.05, 1.0, 0.95, 0.9]
    off = [3e-12, 3e-12, 2.5e-12, 2e-12, 1.5e-12, 1e-12]
    on = [50e-6 + i * 14 / 15 for i in off]
    i_cell, i_off = model.cell_current(levels, on, off, 0.9, 1.1)
    assert i_cell == pytest.approx(50e-6, rel=1e-9)
    assert i_off == 3e-12


def test_cell_current_refuses_a_wrong_range_sign_or_jump():
    levels = [1.1, 1.05, 1.0, 0.95, 0.9]
    with pytest.raises(MeasureError):
        model.cell_current(levels, [5e-5] * 5, [0.0] * 5, 0.9, 1.2)
    with pytest.raises(MeasureError):
        model.cell_current(levels, [-5e-5] * 5, [0.0] * 5, 0.9, 1.1)
    # the jump seen once in a DC sweep: 7 uA at one level among 150 uA
    with pytest.raises(MeasureError):
        model.cell_current(levels, [1.5e-4, 1.5e-4, 7e-6, 1.5e-4, 1.5e-4], [0.0] * 5, 0.9, 1.1)


# capacitance and word-line edge

def test_capacitance_by_charge():
    assert model.capacitance(-2e-14, 0.9 - 1.1) == pytest.approx(100e-15)
    assert model.capacitance(1e-14, 0.5) == pytest.approx(20e-15)
    with pytest.raises(MeasureError):
        model.capacitance(2e-14, 0.9 - 1.1)
    with pytest.raises(MeasureError):
        model.capacitance(2e-14, 0.0)


def test_word_line_delay_of_a_step_and_a_ramp():
    # a step of 80 uA at 12.2 ns, RWL 50% at 12.1 ns: 0.1 ns
    t_rwl, t_end, i = 12.1e-9, 14e-9, 80e-6
    assert model.word_line_delay(t_rwl, t_end, i * (t_end - 12.2e-9), i) == pytest.approx(0.1e-9)
    # a ramp from 12.1 to 12.5 ns delivers what a step at 12.3 ns does: 0.2 ns
    q = i * (t_end - 12.5e-9) + i * 0.4e-9 / 2
    assert model.word_line_delay(t_rwl, t_end, q, i) == pytest.approx(0.2e-9)
    with pytest.raises(MeasureError):
        model.word_line_delay(t_rwl, t_end, q, 0.0)


# the sense and dout terms

def test_sense_and_dout_delays_known_answers():
    # RWL at 11.5, trip at 11.8, X at 12.4 and Q at 12.65 ns: T_SENSE 0.6, T_DOUT 0.25 ns
    assert model.sense_delay(11.5e-9, 11.8e-9, 12.4e-9) == pytest.approx(0.6e-9)
    assert model.dout_delay(12.4e-9, 12.65e-9) == pytest.approx(0.25e-9)


def test_sense_and_dout_delays_refuse_swapped_edges():
    with pytest.raises(MeasureError):
        model.sense_delay(11.5e-9, 12.4e-9, 11.8e-9)
    with pytest.raises(MeasureError):
        model.sense_delay(11.9e-9, 11.8e-9, 12.4e-9)
    with pytest.raises(MeasureError):
        model.dout_delay(12.65e-9, 12.4e-9)


def test_y_edge_passes_through_the_three_points():
    # 20, 50 and 80% at 12.0, 12.3 and 12.5 ns: 0 V at 11.8 ns, VDD at 12.6333 ns
    points = model.y_edge(12.0e-9, 12.3e-9, 12.5e-9, 1.8).split()
    times = [float(w[:-1]) for w in points[0::2]]
    volts = [float(w) for w in points[1::2]]
    assert times == pytest.approx([11.8, 12.0, 12.3, 12.5, 12.6333], abs=1e-4)
    assert volts == pytest.approx([0.0, 0.36, 0.9, 1.44, 1.8])
    # a slower rise gives a slower edge: twice the 20 to 80% time
    slow = model.y_edge(11.7e-9, 12.3e-9, 12.7e-9, 1.8).split()
    assert float(slow[8][:-1]) - float(slow[0][:-1]) == pytest.approx(2 * (12.6333 - 11.8), abs=1e-3)


def test_y_edge_refuses_points_out_of_order():
    with pytest.raises(MeasureError):
        model.y_edge(12.3e-9, 12.0e-9, 12.5e-9, 1.8)
    with pytest.raises(MeasureError):
        model.y_edge(12.0e-9, 12.5e-9, 12.3e-9, 1.8)
    with pytest.raises(MeasureError):
        model.y_edge(0.1e-9, 0.5e-9, 0.6e-9, 1.8)


def test_wire_capacitance_of_a_net():
    netlist = (".subckt column RBL X VSS\nC1 VSS X 1.0e-15\nC2 x xsense_y 0.25e-15\n"
               "C3 RBL VSS 5e-15\nX95 VSS xsense_y X VSS nfet w=2\n.ends\n")
    assert model.wire_capacitance(netlist, "X") == pytest.approx(1.25e-15)
    assert model.wire_capacitance(netlist, "RBL") == pytest.approx(5e-15)
    assert model.wire_capacitance(".subckt column X\nX1 X 0 sense\n.ends\n", "X") == 0.0


def test_wire_capacitance_refuses_garbled_input():
    with pytest.raises(MeasureError):
        model.wire_capacitance(".subckt column X\nC1 X 0 1.0f\n.ends\n", "X")
    with pytest.raises(MeasureError):
        model.wire_capacitance(".subckt dout X\nC1 X 0 1e-15\n.ends\n", "X")


# agreement over the cases

def test_agreement_worst_in_both_orders():
    spice = {(1, 1): 1.0, (2, 0): 1.25}
    for model_times in ({(1, 1): 1.1, (2, 0): 1.25}, {(1, 1): 1.0, (2, 0): 1.375}):
        error, model_worst, spice_worst = model.agreement(model_times, spice)
        assert error == pytest.approx(10.0)
        assert spice_worst == 1.25
    assert model.agreement({(1, 1): 0.9, (2, 0): 1.25}, spice)[0] == pytest.approx(10.0)
    assert model.agreement({(1, 1): 1.0, (2, 0): 1.0}, spice)[0] == pytest.approx(20.0)


def test_agreement_refuses_unequal_cases():
    with pytest.raises(MeasureError):
        model.agreement({(1, 1): 1.0}, {(1, 1): 1.0, (2, 0): 1.0})
    with pytest.raises(MeasureError):
        model.agreement({}, {})
    with pytest.raises(MeasureError):
        model.agreement({(1, 1): -1.0}, {(1, 1): 1.0})


def test_cases_from_the_read_log():
    got = model.parse_cases(case("model_read_ok.log"), "acc", [(1, 1), (2, 0)])
    assert got == {(1, 1): 1.2, (2, 0): 1.25}
    with pytest.raises(MeasureError):
        model.parse_cases(case("model_read_ok.log"), "acc", [(1, 1), (3, 5)])
    with pytest.raises(MeasureError):
        model.parse_cases(case("model_read_garbled.log"), "acc", [(1, 1), (2, 0)])


def test_access_cases_are_the_read_benchs():
    cases = model.access_cases()
    assert len(cases) == 16
    assert all(b % 4 < 2 for _, b in cases)
    assert (1, 1) in cases and (2, 0) in cases and (1, 0) not in cases


def test_case_prints_go_inside_the_control_block():
    text = model.with_case_prints("read\n.control\nrun\n.endc\n.end\n", [(1, 1)])
    assert text.index("print acc_1_1") < text.index(".endc")
    assert "let acc_1_1 = (q1_1 - tw1)*1e9" in text
    with pytest.raises(MeasureError):
        model.with_case_prints("read\n.end\n", [(1, 1)])


# decks

def test_probes_follow_the_extraction():
    flat = ".subckt column RBL\nX1 xsense_y RBL 0 0 n\n.ends\n"
    hier = ".subckt column RBL\nXsense RBL 0 sense\n.ends\n"
    deck = "meas tran t when v(x1.xsense.y)=0.9\n"
    assert "v(x1.xsense_y)" in model.flat_probes(deck, flat)
    assert model.flat_probes(deck, hier) == deck
    with pytest.raises(MeasureError):
        model.flat_probes(deck, ".subckt column RBL\nR1 RBL 0 1\n.ends\n")
    with pytest.raises(MeasureError):
        model.flat_probes(deck, ".subckt dout X\n.ends\n")


# phase-line loads

def test_phase_loads_known_answer():
    # 18 fC over 1.8 V is 10 fF a column, 130 fF for 13; falling edges count as rising ones
    charges = {"PRE": -18e-15, "PREB": 18e-15, "SEB": -9e-15, "PREX": 1.8e-15, "LAT": 3.6e-15}
    loads = model.phase_loads(charges, 1.8, 13)
    assert loads["PRE"] == pytest.approx(130e-15)
    assert loads["PREB"] == pytest.approx(130e-15)
    assert loads["SEB"] == pytest.approx(65e-15)
    assert loads["PREX"] == pytest.approx(13e-15)


def test_phase_loads_refuse_missing_or_zero_lines():
    charges = {"PRE": -18e-15, "PREB": 18e-15, "SEB": -9e-15, "PREX": 1.8e-15, "LAT": 3.6e-15}
    with pytest.raises(MeasureError):
        model.phase_loads({k: v for k, v in charges.items() if k != "LAT"}, 1.8, 13)
    with pytest.raises(MeasureError):
        model.phase_loads(dict(charges, SEB=0.0), 1.8, 13)
    with pytest.raises(MeasureError):
        model.phase_loads(dict(charges, SEB=float("nan")), 1.8, 13)


# hold of a read of 0

def test_leak_terms_known_answer():
    # idle 2 fC, read cell 0.5 fC more, 15 cells storing 1 another 1.5 fC, over 100 ns
    i_idle, i_sel, i_one = model.leak_terms(2e-15, 2.5e-15, 4e-15, 100e-9)
    assert i_idle == pytest.approx(20e-9)
    assert i_sel == pytest.approx(5e-9)
    assert i_one == pytest.approx(1e-9)


def test_leak_terms_keep_the_sign_of_each_order():
    # cells storing 1 that lift RBL give a negative term, not a positive one
    _, i_sel, i_one = model.leak_terms(2e-15, 1e-15, -0.5e-15, 100e-9)
    assert i_sel == pytest.approx(-10e-9)
    assert i_one == pytest.approx(-1e-9)


def test_leak_terms_refuse_garbled_input():
    with pytest.raises(MeasureError):
        model.leak_terms(float("nan"), 1e-15, 1e-15, 100e-9)
    with pytest.raises(MeasureError):
        model.leak_terms(1e-15, 1e-15, 1e-15, 0)


def test_midpoint_step_known_answer():
    # 15 cells storing 1 make RBL fall 3 mV less in 100 ns, and leaked 1 pA each more into 100 fF
    v_mid = model.midpoint_step(0.010, 0.013, 1e-12, 100e-9, 100e-15)
    assert v_mid == pytest.approx(0.2e-3 + 1e-6)
    # the other order: a larger fall is a negative step
    assert model.midpoint_step(0.013, 0.010, 0.0, 100e-9, 100e-15) == pytest.approx(-0.2e-3)
    with pytest.raises(MeasureError):
        model.midpoint_step(float("nan"), 0.01, 0.0, 100e-9, 100e-15)
    with pytest.raises(MeasureError):
        model.midpoint_step(0.01, 0.01, 0.0, 100e-9, 0.0)


def test_hold_droop_known_answer():
    # 10 mV step less 15 * 0.2 mV, then (0.2 + 0.01 + 15 * 0.01) nA into 100 fF: 0.36 mV in 100 ns
    droop = model.hold_droop(PARAMS, 15, 100.0)
    assert droop == pytest.approx((10.0 - 3.0 + 0.36) / 0.1)
    assert model.hold_droop(PARAMS, 0, 100.0) == pytest.approx((10.0 + 0.21) / 0.1)
    with pytest.raises(MeasureError):
        model.hold_droop(PARAMS, 16, 100.0)
    with pytest.raises(MeasureError):
        model.hold_droop(PARAMS, 15, 0.0)


# parameter files and the model's defaults

PARAMS = {"VDD": 1.8, "V_PRE": 1.1, "V_TRIP": 0.9, "V_REL": 0.5, "C_BL": 100.0, "C_VG": 25.0,
          "I_CELL": 50.0, "V_EQ": 0.01, "V_MID": 2e-4, "I_IDLE": 2e-4, "I_SEL": 1e-5, "I_ONE": 1e-5,
          "T_WL": 0.1, "T_SENSE": 0.3, "T_DOUT": 0.2, "T_CLK_RWL": 1.2}


def test_params_round_trip():
    text = model.params_text(PARAMS, "tt")
    assert text.splitlines()[0].startswith("// nailrf model parameters at tt: generated by")
    assert model.parse_params(text) == PARAMS
    assert model.parse_params(case("model_params.svh")) == PARAMS


def test_params_refuse_missing_or_garbled():
    with pytest.raises(MeasureError):
        model.params_text({k: v for k, v in PARAMS.items() if k != "C_BL"}, "tt")
    with pytest.raises(MeasureError):
        model.parse_params(case("model_params.svh").replace(".C_VG", ".C_XX"))
    with pytest.raises(MeasureError):
        model.parse_params(case("model_params.svh").replace("(100)", "(abc)"))


def test_defaults_written_into_the_model():
    with open(os.path.join(ROOT, "model", "nailrf.sv")) as f:
        source = f.read()
    text = model.with_defaults(source, PARAMS)
    assert "parameter real C_BL      = 100," in text
    assert "parameter real T_CLK_RWL = 1.2 " in text
    assert model.with_defaults(text, PARAMS) == text
    with pytest.raises(MeasureError):
        model.with_defaults(source.replace(model.BEGIN, ""), PARAMS)


def test_model_defaults_equal_the_typical_file():
    with open(os.path.join(ROOT, "model", "nailrf.sv")) as f:
        source = f.read()
    with open(os.path.join(ROOT, "model", "params", "tt.svh")) as f:
        typical = model.parse_params(f.read())
    assert model.with_defaults(source, typical) == source


def test_every_corner_file_names_every_parameter():
    folder = os.path.join(ROOT, "model", "params")
    files = sorted(f for f in os.listdir(folder) if f.endswith(".svh"))
    assert files == ["ff_cold.svh", "fs_cold.svh", "sf_hot.svh", "ss_hot.svh", "tt.svh"]
    for name in files:
        with open(os.path.join(folder, name)) as f:
            params = model.parse_params(f.read())
        assert params["T_SENSE"] > 0 and params["T_DOUT"] > 0, name


# the model in Icarus

def icarus(tmp_path, top_text, params_file=None):
    bench = tmp_path / "bench.sv"
    bench.write_text(top_text)
    if params_file:
        (tmp_path / "params.svh").write_text(case(params_file))
    out = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(out), str(bench),
                    os.path.join(ROOT, "model", "nailrf.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True,
                          text=True).stdout


def test_model_bench_known_access(tmp_path):
    # 0.1 + 100 fF * 0.2 V / 50 uA + 0.3 + 0.2 = 1.0 ns; swing 1.1 - 0.5 * 100 / 125 = 0.7 V
    import gen_benches
    contents, rows = gen_benches.read_contents(), gen_benches.READ_ROWS
    cases = model.access_cases()
    out = icarus(tmp_path, model.model_bench(contents, rows, cases), "model_params.svh")
    times = model.parse_cases(out, "acc", cases)
    assert all(t == pytest.approx(1.0, abs=1e-3) for t in times.values())
    assert float(re.search(r"swing_v = (\S+)", out).group(1)) == pytest.approx(0.7, abs=1e-6)
    assert model.read_errors(model.model_words(out, rows), contents, rows) == 0


@pytest.mark.parametrize("name, value, access", [
    ("C_BL", 200, 1.4), ("I_CELL", 25, 1.4), ("T_SENSE", 0.6, 1.3), ("T_DOUT", 0.4, 1.2)])
def test_model_access_moves_with_each_term(tmp_path, name, value, access):
    # each term doubled once: the bitline term (0.4 ns), T_SENSE (0.3) and T_DOUT (0.2) each count
    cases = model.access_cases()
    params = case("model_params.svh")
    params = re.sub(r"^\.%s(\s*)\([^)]*\)" % name, lambda m: ".%s%s(%g)" % (name, m.group(1), value),
                    params, flags=re.M)
    (tmp_path / "params.svh").write_text(params)
    import gen_benches
    out = icarus(tmp_path, model.model_bench(gen_benches.read_contents(), gen_benches.READ_ROWS,
                                             cases))
    times = model.parse_cases(out, "acc", cases)
    assert all(t == pytest.approx(access, abs=1e-3) for t in times.values())


def test_read_errors_count_unknown_and_wrong_bits():
    contents = [[0] * 16 for _ in range(16)]
    contents[3][0] = 1
    words = {0: "0" * 15 + "1", 1: "x" + "0" * 14 + "0"}
    assert model.read_errors(words, contents, [3, 3]) == 2
    with pytest.raises(MeasureError):
        model.model_words("q_0 = 0000000000000000\n", [3, 3])


def test_model_x_cases(tmp_path):
    out = icarus(tmp_path, case("model_x.sv"))
    got = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert got["read_3"] == "0001001000110100"
    assert got["read_written_row"] == "x" * 16
    assert got["read_after_write"] == "1" * 16
    assert got["unknown_re"] == "x" * 16
    assert got["read_3_after_unknown_wa"] == "x" * 8 + "1" * 8
    assert got["held_early"] == "0" * 8 + "1" * 8
    assert got["held_late"] == "x" * 8 + "1" * 8


# the transistor read split at V_TRIP

def synthetic_waves(t_rwl, t_trip, t_x, t_q, vdd=1.8, v_pre=1.1, v_trip=0.9):
    """Rows of the read deck's wave file: every word line, RBL, X and Q moving once in each
    cycle at the given offsets from its CLK rise, linear over 20 ps."""
    names = model.wave_vectors()
    times = [i * 10e-12 for i in range(7001)]
    rows = []
    for t in times:
        k = int((t * 1e9 - 10.0) // 10) if t >= 10e-9 else -1
        rise = (10.0 + 10.0 * k) * 1e-9
        def step(at, lo, hi):
            if k < 0:
                return lo
            x = min(max((t - rise - at) / 20e-12 + 0.5, 0.0), 1.0)
            return lo + (hi - lo) * x
        values = []
        for n in names:
            if n.startswith("v(xdut.rwl"):
                row = int(n[len("v(xdut.rwl"):-1])
                on = k >= 0 and model.gen_benches.READ_ROWS[k] == row
                values.append(step(t_rwl, 0.0, vdd) if on else 0.0)
            elif n.startswith("v(xdut.rbl"):
                values.append(step(t_trip, v_pre, 2 * v_trip - v_pre))
            elif n.startswith("v(xdut.x"):
                values.append(step(t_x, vdd, 0.0))
            else:
                values.append(step(t_q, 0.0, vdd))
        row_out = []
        for v in values:
            row_out += [t, v]
        rows.append(row_out)
    return rows


def test_split_access_known_answer():
    rows = synthetic_waves(1.0e-9, 1.3e-9, 1.9e-9, 2.1e-9)
    bitline, sense, dout = model.split_access(rows, model.access_cases(), 0.9, 1.8)
    assert bitline == pytest.approx(0.3e-9, abs=2e-12)
    assert sense == pytest.approx(0.6e-9, abs=2e-12)
    assert dout == pytest.approx(0.2e-9, abs=2e-12)


def test_split_access_refuses_missing_edges():
    rows = synthetic_waves(1.0e-9, 1.3e-9, 1.9e-9, 9.0e-9)
    with pytest.raises(MeasureError):
        model.split_access(rows, model.access_cases(), 0.9, 1.8)
    # X falling before the trip is a swapped edge, not a sense time
    rows = synthetic_waves(1.0e-9, 1.3e-9, 1.2e-9, 2.1e-9)
    with pytest.raises(MeasureError):
        model.split_access(rows, model.access_cases(), 0.9, 1.8)
    with pytest.raises(MeasureError):
        model.split_access([r[:-2] for r in rows], model.access_cases(), 0.9, 1.8)
