
import numpy as np
import pytest

from isecop import logic, model

# the logic bench's model without copy errors
MASTER_PARAMETERS = {name: float(value) for name, value in logic.IDEAL_MODEL.items()
                     if not name.startswith("memory_cell_")}
IDEAL_CELL = {name: float(value) for name, value in logic.IDEAL_MODEL.items()
              if name.startswith("memory_cell_")}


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
    bench = model.CellBench(1.5)
    found = model.cell_parameters(cell_record(bench, cell), bench)
    assert set(found) == set(model.CELL_PARAMETERS)
    for name in ("memory_cell_injection", "memory_cell_first_injection", "memory_cell_conductance_per_v",
                 "memory_cell_twin_kick"):
        assert found[name] == pytest.approx(cell[name], abs=2e-5), name
    assert found["memory_cell_droop_ua_per_us"] == pytest.approx(cell["memory_cell_droop_ua_per_us"], rel=0.02)
    assert found["memory_cell_glitch_fc"] == pytest.approx(cell["memory_cell_glitch_fc"], rel=0.05)
    assert found["memory_cell_bus_v"] == pytest.approx(cell["memory_cell_bus_v"])


def test_cell_without_current_fails():
    bench = model.CellBench(1.5)
    record = cell_record(bench, KNOWN_CELLS[0])
    record["out0"] = 0 * record["out0"]
    with pytest.raises(model.ModelError, match="no current"):
        model.cell_parameters(record, bench)


# phase lines

def crossing(edges, level):
    return [when for when, new in edges[1:] if new == level]


def test_bus_is_break_before_make_and_outputs_make_before_break():
    edges = model.phase_edges(model.sampling_schedule(slots=3))
    opened = crossing(edges["pb_a0"], 0)[0]
    closed = crossing(edges["pb_a1"], 1)[0]
    assert closed - opened == pytest.approx(model.BUS_GAP_S)
    assert crossing(edges["pg_a0"], 0)[0] < opened
    # A0 takes OUT0 from B0 after its own BUS steering opened
    made = crossing(edges["po_a0"], 1)[0]
    broken = crossing(edges["po_b0"], 0)[0]
    assert opened < made < broken
    assert broken - made == pytest.approx(model.OUTPUT_OVERLAP_S)
    assert crossing(edges["park"], 0)[1] < closed


def test_drive_pattern_follows_the_sequencer():
    schedule = model.sampling_schedule()
    pointer, drive = schedule[5][1], schedule[5][2]
    assert pointer == 5
    assert drive == (False, True, True, True)


def test_pwl_has_real_edges():
    text = model.pwl([(0.0, 0), (1e-6, 1)], "{vdd}")
    assert text == f"PWL(0 0 1e-06 0 {1e-6 + model.EDGE_S:.12g} {{vdd}})"
    assert model.pwl([(0.0, 1)], "{vdd}") == "{vdd}"


# the model in Icarus

def model_errors(folder, cell):
    record = model.model_record(folder, {**MASTER_PARAMETERS, **IDEAL_CELL, **cell}, 27.0, 3.3, 1.5)
    times, columns = model.step_record(record["time_ns"] * 1e-9,
                                       [record[f"{name}_ua"] for name in ("master", "out0", "out1", "out2", "out3")])
    return model.copy_errors(times, columns[0], columns[1:]), model.model_copy_error(record)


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
    assert model.model_copy_error(record) == pytest.approx(0.02, abs=1e-3)


def test_model_without_a_parameter_fails(tmp_path):
    parameters = {**MASTER_PARAMETERS, **IDEAL_CELL}
    del parameters["memory_cell_glitch_fc"]
    with pytest.raises(model.ModelError, match="memory_cell_glitch_fc"):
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
