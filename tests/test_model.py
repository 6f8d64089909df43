
import tomllib

import numpy as np
import pytest

from isecop import logic, model, ngspice

# the logic bench's model without copy errors
MASTER_PARAMETERS = {name: float(value) for name, value in logic.IDEAL_MODEL.items()
                     if not name.startswith("memory_cell_")}
IDEAL_CELL = {name: float(value) for name, value in logic.IDEAL_MODEL.items()
              if name.startswith("memory_cell_")}
BUS_GAP_S = 30e-9
OUTPUT_OVERLAP_S = 2e-9


def cell_bench():
    return model.CellBench(1.5, BUS_GAP_S, OUTPUT_OVERLAP_S)


def macro_record(errors, master_ua=1.0):
    # every counted interval held at master * (1 + error), a clean master throughout
    times = np.linspace(0, model.STOP_S, 17001)
    outputs = [np.full_like(times, master_ua * 1e-6) for _ in range(4)]
    for interval, error in zip(model.counted_intervals(), errors):
        inside = (times >= interval.start) & (times <= interval.stop)
        outputs[interval.output][inside] = master_ua * 1e-6 * (1 + error)
    return times, np.full_like(times, -master_ua * 1e-6), outputs


# means and copy error

def test_window_mean_of_a_ramp():
    times = np.array([0.0, 1.0, 2.0])
    assert model.window_mean(times, 2 * times, 0.5, 1.5) == pytest.approx(2.0, abs=1e-12)
    assert model.window_mean(times, 2 * times, 0.0, 1.0) == pytest.approx(1.0, abs=1e-12)


def test_window_outside_the_record_fails():
    with pytest.raises(model.ModelError, match="outside"):
        model.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_copy_error_known_answer():
    errors = [0.002, -0.004, 0.001, 0.0, 0.003, -0.001, 0.0005, 0.0]
    times, master, outputs = macro_record(errors)
    found = model.copy_errors(times, master, outputs)
    # the edges of each interval are linear in the record, so a little is lost there
    assert found == pytest.approx([abs(error) * 100 for error in errors], abs=2e-3)
    assert max(found) == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.003, -0.012), (-0.012, 0.003)])
def test_worst_interval_in_either_order(first, second):
    errors = [0.0] * 8
    errors[1], errors[6] = first, second
    times, master, outputs = macro_record(errors)
    assert max(model.copy_errors(times, master, outputs)) == pytest.approx(1.2, abs=5e-3)


def test_copy_error_follows_the_master():
    times, master, outputs = macro_record([0.01] * 8, master_ua=2.0)
    assert max(model.copy_errors(times, master, outputs)) == pytest.approx(1.0, abs=5e-3)
    doubled = [2 * output for output in outputs]
    assert max(model.copy_errors(times, master, doubled)) == pytest.approx(102.0, abs=0.1)


def test_copy_error_without_master_fails():
    times, master, outputs = macro_record([0.0] * 8)
    with pytest.raises(model.ModelError, match="no master"):
        model.copy_errors(times, 0 * master, outputs)
    with pytest.raises(model.ModelError, match="outputs"):
        model.copy_errors(times, master, outputs[:3])


def test_step_record_holds_each_value():
    times, (values,) = model.step_record([0.0, 1.0, 3.0], [[1.0, 3.0, 3.0]])
    assert model.window_mean(times, values, 0.0, 3.0) == pytest.approx((1 + 3 * 2) / 3, abs=1e-12)
    # a change at either end of the window falls outside it
    assert model.window_mean(times, values, 0.0, 1.0) == pytest.approx(1.0, abs=1e-12)
    assert model.window_mean(times, values, 1.0, 3.0) == pytest.approx(3.0, abs=1e-12)


# records

def test_table_reads_named_columns():
    table = model.read_table("time master\n0 1\n1e-6 2\n", ["master", "time"])
    assert list(table["master"]) == [1.0, 2.0]
    assert list(table["time"]) == [0.0, 1e-6]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time master\n0 1\n", "fewer than two"),
    ("time out0\n0 1\n1 2\n", "lacks"),
    ("time master\n0 1\n1 x2\n", "garbled"),
    ("time master\n0 1\n1\n", "fields"),
    ("time master\n1 1\n0 2\n", "backwards"),
])
def test_bad_record_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_table(text, ["time", "master"])


# cell parameters from a record with known parts

def cell_record(bench, cell, master_ua=1.0):
    times = np.linspace(0, bench.stop_s(), round(bench.stop_s() / 10e-9) + 1)
    bus_v = cell["memory_cell_bus_v"]
    load = np.full_like(times, bench.load_v)
    load[(times >= bench.slot(5)) & (times < bench.slot(6))] = bench.low_v
    load[(times >= bench.slot(6)) & (times < bench.slot(7))] = bench.high_v
    conductance = 1 + cell["memory_cell_conductance_per_v"] * (load - bus_v)
    droop = cell["memory_cell_droop_ua_per_us"]

    # B0 from slot 2 on, kicked while A0 samples in slot 3, then A0 from slot 4 on
    first = master_ua * (1 + cell["memory_cell_first_injection"]) * conductance
    first = first * np.where(times >= bench.slot(3), 1 + cell["memory_cell_twin_kick"], 1.0)
    first = first - droop * (times - bench.slot(2)) * 1e6
    second = master_ua * (1 + cell["memory_cell_injection"]) * conductance
    second = second - droop * (times - bench.slot(4)) * 1e6
    glitch = (times >= bench.slot(4)) & (times < bench.slot(4) + 1e-6)
    second[glitch] += cell["memory_cell_glitch_fc"] * 1e-15 / 1e-6 * 1e6
    output = np.where(times < bench.slot(2), master_ua, np.where(times < bench.slot(4), first, second))
    return {"time": times, "master": np.full_like(times, -master_ua * 1e-6),
            "out0": output * 1e-6, "bus": np.full_like(times, bus_v)}


KNOWN_CELLS = [
    {"memory_cell_injection": 0.002, "memory_cell_first_injection": 0.001, "memory_cell_conductance_per_v": 0.001,
     "memory_cell_bus_v": 0.9, "memory_cell_droop_ua_per_us": 5e-6, "memory_cell_twin_kick": -0.001,
     "memory_cell_glitch_fc": 10.0},
    {"memory_cell_injection": -0.003, "memory_cell_first_injection": 0.004, "memory_cell_conductance_per_v": 0.004,
     "memory_cell_bus_v": 1.1, "memory_cell_droop_ua_per_us": -2e-6, "memory_cell_twin_kick": 0.002,
     "memory_cell_glitch_fc": -20.0},
]


@pytest.mark.parametrize("cell", KNOWN_CELLS)
def test_cell_parameters_known_answer(cell):
    bench = cell_bench()
    found = model.cell_parameters(cell_record(bench, cell), bench)
    assert set(found) == set(model.CELL_PARAMETERS)
    for name in ("memory_cell_injection", "memory_cell_first_injection", "memory_cell_conductance_per_v",
                 "memory_cell_twin_kick"):
        assert found[name] == pytest.approx(cell[name], abs=2e-5), name
    assert found["memory_cell_droop_ua_per_us"] == pytest.approx(cell["memory_cell_droop_ua_per_us"], rel=0.02)
    assert found["memory_cell_glitch_fc"] == pytest.approx(cell["memory_cell_glitch_fc"], rel=0.05)
    assert found["memory_cell_bus_v"] == pytest.approx(cell["memory_cell_bus_v"])


def test_cell_without_current_fails():
    bench = cell_bench()
    record = cell_record(bench, KNOWN_CELLS[0])
    record["out0"] = 0 * record["out0"]
    with pytest.raises(model.ModelError, match="no current"):
        model.cell_parameters(record, bench)


# phase lines

def crossing(edges, level):
    return [when for when, new in edges[1:] if new == level]


def test_cell_bench_phases_take_the_macro_timing():
    bench = cell_bench()
    edges = model.phase_edges(bench.schedule(), bench.bus_gap_s, bench.output_overlap_s)
    # B0 takes BUS from A0 in slot 1, and A0 takes OUT0 from B0 at the same boundary
    opened = crossing(edges["pb_a0"], 0)[0]
    closed = crossing(edges["pb_b0"], 1)[0]
    assert closed - opened == pytest.approx(BUS_GAP_S)
    assert crossing(edges["pg_a0"], 0)[0] < opened
    made = crossing(edges["po_a0"], 1)[0]
    broken = crossing(edges["po_b0"], 0)[0]
    assert opened < made < broken
    assert broken - made == pytest.approx(OUTPUT_OVERLAP_S)
    assert crossing(edges["park"], 0)[1] < closed


def test_cell_bench_gap_follows_its_argument():
    schedule = cell_bench().schedule()
    short = model.phase_edges(schedule, 12e-9, 1e-9)
    long = model.phase_edges(schedule, 40e-9, 1e-9)
    assert crossing(long["pb_b0"], 1)[0] - crossing(short["pb_b0"], 1)[0] == pytest.approx(28e-9)


def test_pwl_has_real_edges():
    text = model.pwl([(0.0, 0), (1e-6, 1)], "{vdd}")
    assert text == f"PWL(0 0 1e-06 0 {1e-6 + model.EDGE_S:.12g} {{vdd}})"
    assert model.pwl([(0.0, 1)], "{vdd}") == "{vdd}"


# the model in Icarus

def model_errors(folder, cell):
    record = model.model_record(folder, {**MASTER_PARAMETERS, **IDEAL_CELL, **cell}, 27.0, 3.3, 1.5)
    times, columns = model.step_record(record["time_ns"] * 1e-9,
                                       [record[f"{name}_ua"] for name in ("master", "out0", "out1", "out2", "out3")])
    errors = model.copy_errors(times, columns[0], columns[1:])
    assert model.model_copy_errors(record) == errors
    return errors, max(errors)


def test_model_holds_its_injection(tmp_path):
    errors, worst = model_errors(tmp_path, {"memory_cell_injection": 0.01, "memory_cell_first_injection": 0.01})
    assert worst == pytest.approx(1.0, abs=1e-6)


def test_first_sample_counts_for_the_b_cells_only(tmp_path):
    errors, worst = model_errors(tmp_path, {"memory_cell_first_injection": 0.02})
    # A cells are counted after their second sample, B cells after their first
    assert errors[:4] == pytest.approx([0.0] * 4, abs=1e-6)
    assert errors[4:] == pytest.approx([2.0] * 4, abs=1e-6)


def test_twin_kick_acts_in_the_last_slot(tmp_path):
    errors, worst = model_errors(tmp_path, {"memory_cell_twin_kick": -0.004})
    assert worst == pytest.approx(0.1, abs=1e-6)


def test_model_conductance_glitch_and_droop(tmp_path):
    cell = {**IDEAL_CELL, "memory_cell_conductance_per_v": -0.002, "memory_cell_glitch_fc": 40.0,
            "memory_cell_droop_ua_per_us": 1e-5, "memory_cell_bus_v": 1.0}
    record = model.model_record(tmp_path, {**MASTER_PARAMETERS, **IDEAL_CELL, **cell}, 27.0, 3.3, 1.5)
    # -0.1 % from 0.5 V above BUS, +0.1 % from 40 fC over 40 us, -0.02 % from 20 us of mean hold
    assert max(model.model_copy_errors(record)) == pytest.approx(0.02, abs=1e-3)


@pytest.mark.parametrize("name", ["memory_cell_glitch_fc", "memory_cell_bus_gap_ns"])
def test_model_without_a_parameter_fails(tmp_path, name):
    parameters = {**MASTER_PARAMETERS, **IDEAL_CELL}
    del parameters[name]
    with pytest.raises(model.ModelError, match=name):
        model.model_record(tmp_path, parameters, 27.0, 3.3, 1.5)


# bench inputs

def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


def test_hold_nodes_of_both_netlists():
    schematic = ".subckt memory_cell VDDA VSS\n.ends\n"
    assert model.hold_nodes(schematic)[:3] == ["xbank.xa0.g", "xbank.xa0.x", "xbank.xa0.d"]
    extracted = " ".join(f"x{cell}_{node}" for cell in model.CELLS for node in "gxd")
    assert model.hold_nodes(extracted)[-1] == "xbank.xb3_d"
    with pytest.raises(model.ModelError, match="no nets"):
        model.hold_nodes(extracted.replace("xb3_d", "xb3_q"))


def test_log_without_analysis_time_fails():
    assert model.analysis_seconds("Total analysis time (seconds) = 46.37\n") == pytest.approx(46.37)
    with pytest.raises(model.ModelError, match="analysis time"):
        model.analysis_seconds("Transient analysis time = 42\n")


# the macro run

EXTRACTED_BANK = " ".join(f"x{cell}_{node}" for cell in model.CELLS for node in "gxd")


def macro_inputs(tmp_path, netlist_text=EXTRACTED_BANK):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models mos_ss\n.temp -40\n.param vdd=2.7\n.param vddl=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def test_macro_deck_is_the_bench_at_the_corner(tmp_path):
    header, netlist = macro_inputs(tmp_path)
    deck = model.macro_deck(model.MACRO_DECK.read_text(), header, netlist, 2.0, root=tmp_path)
    lines = deck.splitlines()
    assert lines[0] == model.MACRO_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    assert f".include {tmp_path.resolve() / 'spice' / 'isecop.spice'}" in lines
    assert model.MACRO_INCLUDE not in lines
    # ngspice lowers the case of the .model line, so the image is named beside the deck
    assert "$ROOT" not in deck and 'sim_args=["sequencer.vvp"]' in deck
    # the corner's parameters come after the deck's own defaults
    assert lines[-4:] == [".param vdd=2.7", ".param vddl=1.08", ".param vload=2 code=14", ".end"]
    assert deck.index(".param vdd=3.3") < deck.index(".param vdd=2.7")
    assert "v(xbank.xb3_d)=0" in deck and "xbank.xa0.g" not in deck
    # the deck measures the timing that the model takes
    assert 'echo "bus_gap_ns = $&bus_gap"' in deck
    assert 'echo "output_overlap_ns = $&overlap"' in deck


def test_macro_deck_keeps_schematic_nodes(tmp_path):
    header, netlist = macro_inputs(tmp_path, ".subckt memory_cell VDDA VSS\n.ends\n")
    deck = model.macro_deck(model.MACRO_DECK.read_text(), header, netlist, 1.5, root=tmp_path)
    assert "v(xbank.xa0.g)=0" in deck


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(model.MACRO_INCLUDE, "* no include"), "no line"),
    (lambda text: text.replace(".end\n", ""), "does not end"),
    (lambda text: text.replace("v(xbank.xb2.x)=0", ""), "xbank.xb2.x"),
])
def test_macro_deck_refuses_a_changed_bench(tmp_path, change, message):
    header, netlist = macro_inputs(tmp_path)
    text = change(model.MACRO_DECK.read_text())
    with pytest.raises(model.ModelError, match=message):
        model.macro_deck(text, header, netlist, 1.5, root=tmp_path)


def macro_log(errors, gap="26.1", overlap="1.7"):
    lines = [f"cell {cell} output {cell % 4} hold_ua 1.0E-06 master_ua 1.0E-06 error_pct {error} glitch_fc 14"
             for cell, error in enumerate(errors)]
    lines += [f"copy_error_transient_pct = {max(errors)}", "supply_ua = 52", "glitch_fc = 14",
              f"bus_gap_ns = {gap}", "bus_gap_min_ns = 25.9", "bus_gap_max_ns = 26.3",
              f"output_overlap_ns = {overlap}", "output_handovers = 15"]
    return "\n".join(lines) + "\n"


ERRORS = [0.022, 0.0669, 0.0664, 0.0661, 0.0464, 0.045, 0.0435, 0.0432]


def test_macro_figures_known_answer():
    figures, errors = model.macro_figures(macro_log(ERRORS))
    assert errors == ERRORS
    assert figures["copy_error_transient_pct"] == pytest.approx(0.0669)
    assert figures["bus_gap_ns"] == pytest.approx(26.1)
    assert figures["output_overlap_ns"] == pytest.approx(1.7)


def test_macro_figures_leave_out_the_noise():
    log = macro_log(ERRORS) + "copy_error_noise_estimate_pct = 0.19\ncopy_error_pct = 0.2569\n"
    figures, _ = model.macro_figures(log)
    assert figures["copy_error_transient_pct"] == pytest.approx(0.0669)
    assert "copy_error_pct" not in figures


@pytest.mark.parametrize("log, message", [
    (macro_log(ERRORS[:7]), "not all eight"),
    (macro_log(ERRORS).replace("copy_error_transient_pct = 0.0669", "copy_error_transient_pct = 0.05"),
     "worst cell"),
    (macro_log(ERRORS).replace("cell 5 output 1", "cell 5 output 2"), "cell 5"),
    (macro_log(ERRORS).replace("bus_gap_ns = 26.1\n", ""), "bus_gap_ns"),
    (macro_log(ERRORS, overlap="-1"), "output_overlap_ns"),
    (macro_log(ERRORS, gap="nan"), "bus_gap_ns"),
])
def test_macro_figures_refuse_a_bad_log(log, message):
    with pytest.raises((model.ModelError, ngspice.SimulationError), match=message):
        model.macro_figures(log)


def test_bench_config_gives_the_macro_its_blocks():
    with open("signoff/isecop.toml", "rb") as config:
        benches = {bench["name"]: bench for bench in tomllib.load(config)["bench"]}
    assert {"phase_generator", "sequencer", "copier_bank"} <= set(benches["model"]["cell"])
    assert benches["model"]["minutes"] >= benches["macro"]["minutes"]

