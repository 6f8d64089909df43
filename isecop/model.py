import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isecop import model_trim, ngspice, tools, trim

# refresh schedule of the macro bench: CLK rises at 10 us and every 10 us after,
# and the first slot starts at the third edge, after the reset synchroniser
SLOT_S = 10e-6
FIRST_SLOT_S = 30e-6
SLOTS = 16
STOP_S = FIRST_SLOT_S + SLOTS * SLOT_S
MASTER_LEAD_S = 20e-9
HOLD_SLOTS = 4
TRIM_CODE = trim.NOMINAL_CODE
DEFAULT_LOAD_V = 1.5

CELLS = ("a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3")

# phase line edges after a slot boundary, one gate delay a step
GATE_S = 0.5e-9
BOUNDARY_DELAY_S = 5e-9
PARK_LEAD_S = 0.8e-9
EDGE_S = 0.5e-9
PHASE_SOURCE_OHM = "1k"

MODEL_SOURCES = ("model/reference.sv", "model/trim_dac.sv", "model/master_mirror.sv",
                 "model/memory_cell.sv", "model/copier_bank.sv", "model/isecop.sv",
                 "model/copy_bench.sv", "rtl/sequencer.sv")
MODEL_TOP = "copy_bench"

CELL_PARAMETERS = ("memory_cell_injection", "memory_cell_first_injection", "memory_cell_conductance_per_v",
                   "memory_cell_bus_v", "memory_cell_droop_ua_per_us", "memory_cell_twin_kick",
                   "memory_cell_glitch_fc")

MACRO_DECK = Path("tb/macro.sp")
COSIM_IMAGE = Path("build/sequencer/sequencer.vvp")
MACRO_INCLUDE = ".include spice/isecop.spice"
MACRO_FIGURES = ("copy_error_transient_pct", "bus_gap_ns", "bus_gap_min_ns", "bus_gap_max_ns",
                 "output_overlap_ns")
MACRO_CELL_LINE = re.compile(r"^cell (\d+) output (\d+) hold_ua \S+ master_ua \S+ error_pct (\S+)",
                             re.MULTILINE)


class ModelError(RuntimeError):
    pass


# copy error, as the macro bench takes it

@dataclass
class Interval:
    cell: int
    output: int
    start: float
    stop: float
    master_at: float


def counted_intervals():
    # B_k from slot k + 5, A_k again from slot k + 9, so only after each cell's first sample
    intervals = []
    for cell in range(8):
        first = cell + 9 if cell < 4 else cell + 1
        start = FIRST_SLOT_S + first * SLOT_S
        intervals.append(Interval(cell, cell % 4, start, start + HOLD_SLOTS * SLOT_S,
                                  start - MASTER_LEAD_S))
    return intervals


def window_mean(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not times[0] <= start < stop <= times[-1]:
        raise ModelError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"({times[0]:.6g} to {times[-1]:.6g} s)")
    # each segment clipped to the window, so a step written as two points at one time stays a step
    left, right = times[:-1], times[1:]
    width = right - left
    keep = (right > start) & (left < stop) & (width > 0)
    left, right, width = left[keep], right[keep], width[keep]
    first, second = values[:-1][keep], values[1:][keep]
    low, high = np.maximum(left, start), np.minimum(right, stop)
    level_low = first + (second - first) * (low - left) / width
    level_high = first + (second - first) * (high - left) / width
    mean = float(np.sum((level_low + level_high) / 2 * (high - low)) / (stop - start))
    if not math.isfinite(mean):
        raise ModelError(f"the record is not finite between {start:.6g} and {stop:.6g} s")
    return mean


def value_at(times, values, when):
    times = np.asarray(times, dtype=float)
    if not times[0] <= when <= times[-1]:
        raise ModelError(f"time {when:.6g} s lies outside the record")
    value = float(np.interp(when, times, values))
    if not math.isfinite(value):
        raise ModelError(f"the record is not finite at {when:.6g} s")
    return value


def copy_errors(times, master, outputs, intervals=None):
    if len(outputs) != 4:
        raise ModelError(f"{len(outputs)} outputs in the record, not 4")
    errors = []
    for interval in intervals or counted_intervals():
        held = window_mean(times, np.abs(outputs[interval.output]), interval.start, interval.stop)
        sampled = abs(value_at(times, master, interval.master_at))
        if not sampled > 0:
            raise ModelError(f"no master current at {interval.master_at:.6g} s")
        errors.append(abs(held / sampled - 1) * 100)
    return errors


def step_record(times, columns):
    # a real-number record holds each value until the next line, so every change
    # becomes a vertical step for the trapezoid means
    times = np.asarray(times, dtype=float)
    stepped_times = np.repeat(times, 2)[1:]
    stepped = [np.repeat(np.asarray(column, dtype=float), 2)[:-1] for column in columns]
    return stepped_times, stepped


def read_table(text, names):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ModelError("empty record")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ModelError(f"record lacks the columns {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"record line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"record line {number} is garbled: {' '.join(fields)}") from None
        rows.append(row)
    if len(rows) < 2:
        raise ModelError("record holds fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError("record times go backwards")
    return {name: data[:, header.index(name.lower())] for name in names}


# cell deck: master path and bank, phase lines from sources

def phase_edges(schedule, bus_gap_s, output_overlap_s):
    # each phase line as a list of (time, level 0 or 1), reset state first
    state = {}
    for cell in CELLS:
        b_cell = cell.startswith("b")
        state.update({f"pg_{cell}": 0, f"pg_n_{cell}": 1, f"pb_{cell}": 0, f"pb_n_{cell}": 1,
                      f"po_{cell}": int(b_cell), f"po_n_{cell}": int(not b_cell)})
    state["park"] = 1
    edges = {line: [(0.0, level)] for line, level in state.items()}

    def switch(line, when, level):
        edges[line].append((when, level))

    sampler = None
    drive = (False,) * 4
    for start, incoming, new_drive in schedule:
        boundary = start + BOUNDARY_DELAY_S
        gap_from = boundary
        if sampler is not None:
            cell = CELLS[sampler]
            switch(f"pg_{cell}", boundary, 0)
            switch(f"pb_n_{cell}", boundary + GATE_S, 1)
            switch(f"pb_{cell}", boundary + 2 * GATE_S, 0)
            switch(f"pg_n_{cell}", boundary + 3 * GATE_S, 1)
            switch("park", boundary + 5 * GATE_S, 1)
            gap_from = boundary + 2 * GATE_S

        # make before break on every pair whose DRIVE bit moves
        for pair in range(4):
            if new_drive[pair] == drive[pair]:
                continue
            coming, going = (f"a{pair}", f"b{pair}") if new_drive[pair] else (f"b{pair}", f"a{pair}")
            closed = boundary + 5 * GATE_S
            switch(f"po_n_{coming}", closed - GATE_S, 0)
            switch(f"po_{coming}", closed, 1)
            switch(f"po_n_{going}", closed + output_overlap_s - GATE_S, 1)
            switch(f"po_{going}", closed + output_overlap_s, 0)

        if incoming is not None:
            cell = CELLS[incoming]
            closing = gap_from + bus_gap_s
            switch("park", closing - PARK_LEAD_S, 0)
            switch(f"pb_n_{cell}", closing - GATE_S, 0)
            switch(f"pb_{cell}", closing, 1)
            switch(f"pg_n_{cell}", closing + GATE_S, 0)
            switch(f"pg_{cell}", closing + 2 * GATE_S, 1)
        sampler, drive = incoming, new_drive
    return edges


def pwl(edges, high):
    levels = ("0", high)
    level = edges[0][1]
    points = [f"0 {levels[level]}"]
    for when, new in edges[1:]:
        if new == level:
            continue
        points += [f"{when:.12g} {levels[level]}", f"{when + EDGE_S:.12g} {levels[new]}"]
        level = new
    if len(points) == 1:
        return levels[level]
    return "PWL(" + " ".join(points) + ")"


def bank_ports():
    return " ".join(f"{kind}_{cell.upper()}{suffix}" for cell in CELLS
                    for kind, suffix in (("PG", ""), ("PG", "_N"), ("PB", ""), ("PB", "_N"),
                                         ("PO", ""), ("PO", "_N")))


def line_port(line):
    if line == "park":
        return "PARK"
    kind, rest = line.split("_", 1)
    inverted = rest.startswith("n_")
    cell = rest[2:] if inverted else rest
    return f"{kind.upper()}_{cell.upper()}{'_N' if inverted else ''}"


def hold_nodes(netlist_text):
    # the schematic bank keeps its cells as instances, Magic's extraction flattens their names
    schematic = any(line.lower().startswith(".subckt memory_cell ") for line in netlist_text.splitlines())
    nodes = []
    for cell in CELLS:
        for node in ("g", "x", "d"):
            nodes.append(f"xbank.x{cell}.{node}" if schematic else f"xbank.x{cell}_{node}")
    if not schematic:
        missing = [node for node in nodes if node.split(".", 1)[1] not in netlist_text.lower()]
        if missing:
            raise ModelError(f"the extracted bank has no nets {', '.join(missing[:3])}")
    return nodes


def fixture(header, netlist, schedule, loads, bus_gap_s, output_overlap_s):
    netlist_text = Path(netlist).read_text()
    code_bits = trim.pin_levels(TRIM_CODE)
    lines = [
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "* reltol stays at 1e-4 as in the macro bench, since the Newton tolerance on a held gate is copy error",
        ".option method=gear reltol=1e-4 rshunt=1e12",
        "",
        "Xref VDDA 0 VBP VBPC VBN VBNC reference",
        "Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac",
        "Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA PARK master_mirror",
        f"Xbank VDDA 0 VBP BUS OUT0 OUT1 OUT2 OUT3 {bank_ports()} copier_bank",
        "",
        "VDDA VDDA 0 {vdd}",
        *[f"V{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in code_bits.items()],
        "VTEST TEST 0 1.0",
        "",
        "* wire loads as in spice/isecop.spice",
        *[f"XW{bias} {bias} 0 cparasitic c=50f" for bias in ("VBP", "VBPC", "VBN", "VBNC")],
        "",
        f"* phase lines from sources through {PHASE_SOURCE_OHM}, with the macro's BUS gap and output overlap",
    ]
    for line, edges in phase_edges(schedule, bus_gap_s, output_overlap_s).items():
        port = line_port(line)
        lines.append(f"V{port} {port}_SRC 0 {pwl(edges, '{vdd}')}")
        lines.append(f"R{port} {port}_SRC {port} {PHASE_SOURCE_OHM}")
        lines.append(f"XW{port} {port} 0 cparasitic c=20f")
    lines += ["", "* loads behind 10 kOhm and 1 pF"]
    for output, load in enumerate(loads):
        lines += [f"RL{output} OUT{output} L{output} 10k", f"CL{output} OUT{output} 0 1p",
                  f"VL{output} L{output} 0 {load}"]
    nodes = hold_nodes(netlist_text)
    lines += ["", "* every cell starts discharged, as after power-up",
              ".ic " + " ".join(f"v({node})=0" for node in nodes),
              "",
              ".probe i(Xmir,6)",
              ".probe i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)"]
    return "\n".join(lines)


# block bench of pair 0

@dataclass
class CellBench:
    load_v: float
    bus_gap_s: float
    output_overlap_s: float
    low_v: float = 1.0
    high_v: float = 2.0
    droop_s: float = 200e-6
    window_s: float = 8e-6
    glitch_s: float = 2e-6

    def slot(self, index):
        return FIRST_SLOT_S + index * SLOT_S

    # A0 and B0 each sample from discharged, B0 holds OUT0 while A1 and then its
    # twin A0 sample, and A0 takes OUT0 after that second sample, as in every
    # counted interval. A0 then holds alone while its load steps.
    def schedule(self):
        return [(self.slot(0), 0, (False,) * 4),
                (self.slot(1), 4, (True, False, False, False)),
                (self.slot(2), 1, (False,) * 4),
                (self.slot(3), 0, (False,) * 4),
                (self.slot(4), 1, (True, False, False, False)),
                (self.slot(5), None, (True, False, False, False))]

    def stop_s(self):
        return self.slot(7) + self.droop_s

    def load_steps(self):
        points = [(self.slot(5), self.low_v), (self.slot(6), self.high_v), (self.slot(7), self.load_v)]
        text = [f"0 {self.load_v}"]
        level = self.load_v
        for when, new in points:
            text += [f"{when:.12g} {level}", f"{when + 5e-9:.12g} {new}"]
            level = new
        return "PWL(" + " ".join(text) + ")"

    def windows(self):
        # (name, start, stop, load voltage), each at the end of its slot
        def ending(name, at, volts):
            return (name, at - self.window_s, at, volts)
        return [ending("first", self.slot(3), self.load_v),
                ending("twin", self.slot(4), self.load_v),
                ending("low", self.slot(6), self.low_v),
                ending("high", self.slot(7), self.high_v),
                ending("early", self.slot(8), self.load_v),
                ending("late", self.stop_s(), self.load_v)]


def cell_parameters(record, bench):
    times = record["time"]
    master = np.abs(record["master"])
    output = np.abs(record["out0"])
    first_at = bench.slot(2) - MASTER_LEAD_S
    second_at = bench.slot(4) - MASTER_LEAD_S
    first_ua = value_at(times, master, first_at) * 1e6
    second_ua = value_at(times, master, second_at) * 1e6
    first_bus_v = value_at(times, record["bus"], first_at)
    bus_v = value_at(times, record["bus"], second_at)
    if not (first_ua > 0 and second_ua > 0):
        raise ModelError("no master current at the end of a sample")

    means = {name: (window_mean(times, output, start, stop) * 1e6, (start + stop) / 2)
             for name, start, stop, _ in bench.windows()}

    # droop of A0 at the load voltage, then its slope against the load with the droop taken out
    early, early_at = means["early"]
    late, late_at = means["late"]
    droop = (early - late) / ((late_at - early_at) * 1e6)

    def fresh(name, sampled_at):
        value, at = means[name]
        return value + droop * (at - sampled_at) * 1e6

    slope = (fresh("high", second_at) - fresh("low", second_at)) / (bench.high_v - bench.low_v)
    at_bus = fresh("early", second_at) - slope * (bench.load_v - bus_v)
    if not at_bus > 0:
        raise ModelError("the held cell sinks no current")
    conductance = slope / at_bus

    # B0 after its first sample, and again while its twin samples
    first = fresh("first", first_at)
    twin = fresh("twin", first_at)
    first_injection = first / (first_ua * (1 + conductance * (bench.load_v - first_bus_v))) - 1

    # handover from B0 to A0, against the level just after it
    start = bench.slot(4)
    after = window_mean(times, output, start + bench.glitch_s, start + 2 * bench.glitch_s)
    glitch = (window_mean(times, output, start, start + bench.glitch_s) - after) * bench.glitch_s

    return {
        "memory_cell_injection": at_bus / second_ua - 1,
        "memory_cell_first_injection": first_injection,
        "memory_cell_conductance_per_v": conductance,
        "memory_cell_bus_v": bus_v,
        "memory_cell_droop_ua_per_us": droop,
        "memory_cell_twin_kick": twin / first - 1,
        "memory_cell_glitch_fc": glitch * 1e15,
    }


# runs

RECORD = "record.txt"
# runs end a little after their last window, which the last time point may miss by rounding
RUN_ON_S = 1e-6


def control(stop_s, vectors, step_s="0.1u"):
    names = " ".join(name for name, _ in vectors)
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(expression for _, expression in vectors),
        "option klu",
        f"tran 1u {stop_s:.12g} 0 {step_s}",
        *[f"let {name} = {expression}" for name, expression in vectors],
        f"wrdata {RECORD} {names}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]


def cell_deck(header, netlist, bench):
    loads = [bench.load_steps()] + [bench.load_v] * 3
    lines = ["ISECOP memory cells A0 and B0 of the bank: injection, conductance, droop, twin kick, glitch",
             fixture(header, netlist, bench.schedule(), loads, bench.bus_gap_s, bench.output_overlap_s)]
    vectors = [("master", "xmir:bus#branch"), ("out0", "xbank:out0#branch"), ("bus", "v(BUS)")]
    return "\n".join(lines + control(bench.stop_s() + RUN_ON_S, vectors))


def analysis_seconds(log):
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if not match:
        raise ModelError("ngspice printed no analysis time")
    return float(match.group(1))


def spice_record(folder, name, deck, names):
    log = ngspice.run(deck, folder, name)
    record = Path(folder) / RECORD
    if not record.is_file():
        raise ModelError(f"{name}: ngspice wrote no {RECORD}")
    table = read_table(record.read_text(), ["time", *names])
    record.rename(Path(folder) / f"{name}.txt")
    return table, analysis_seconds(log)


def measured_cell(header, netlist, folder, load_v, timing):
    bench = CellBench(load_v, timing["bus_gap_ns"] * 1e-9, timing["output_overlap_ns"] * 1e-9)
    table, seconds = spice_record(folder, "cell_bench", cell_deck(header, netlist, bench),
                                  ["master", "out0", "bus"])
    return cell_parameters(table, bench), seconds


# the macro bench as signoff gives it a corner: header, cells, the deck, then the corner's parameters

def rename_hold_nodes(deck_text, netlist_text):
    schematic = [f"xbank.x{cell}.{node}" for cell in CELLS for node in ("g", "x", "d")]
    for old, new in zip(schematic, hold_nodes(netlist_text)):
        pattern = re.compile(rf"v\({re.escape(old)}\)", re.IGNORECASE)
        if not pattern.search(deck_text):
            raise ModelError(f"{MACRO_DECK} sets no initial voltage on {old}")
        deck_text = pattern.sub(f"v({new})", deck_text)
    return deck_text


def macro_deck(deck_text, header, netlist, load_v, root=Path(".")):
    root = Path(root).resolve()
    lines = deck_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ModelError(f"{MACRO_DECK} does not end with .end")
    if MACRO_INCLUDE not in lines:
        raise ModelError(f"{MACRO_DECK} has no line '{MACRO_INCLUDE}'")
    body = "\n".join(lines[1:-1])
    body = body.replace(MACRO_INCLUDE, f".include {root / 'spice' / 'isecop.spice'}")
    # ngspice lowers the case of a .model line, so the image sits beside the deck
    body = body.replace(f"$ROOT/{COSIM_IMAGE}", COSIM_IMAGE.name)
    body = body.replace("$ROOT", str(root))
    body = rename_hold_nodes(body, Path(netlist).read_text())

    # the deck's own .param line holds hand-run defaults, so the corner's values follow it
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([lines[0],
                      f".include {Path(header).resolve()}",
                      f".include {Path(netlist).resolve()}",
                      body,
                      *corner,
                      f".param vload={load_v:.12g} code={TRIM_CODE}",
                      ".end", ""])


def macro_figures(log):
    figures = ngspice.figures(log, MACRO_FIGURES)
    cells = {}
    for match in MACRO_CELL_LINE.finditer(log):
        cell, output, error = int(match.group(1)), int(match.group(2)), match.group(3)
        try:
            cells[cell] = float(error)
        except ValueError:
            raise ModelError(f"the macro run gives cell {cell} the error {error}") from None
        if cell % 4 != output or not (math.isfinite(cells[cell]) and cells[cell] >= 0):
            raise ModelError(f"the macro run's line for cell {cell} is wrong: {match.group(0)}")
    if sorted(cells) != list(range(len(CELLS))):
        raise ModelError(f"the macro run printed errors for cells {sorted(cells)}, not all eight")
    errors = [cells[cell] for cell in range(len(CELLS))]
    if not math.isclose(max(errors), figures["copy_error_transient_pct"], rel_tol=1e-5, abs_tol=1e-9):
        raise ModelError("the macro run's copy_error_transient_pct is not its worst cell")
    for name in ("bus_gap_ns", "output_overlap_ns"):
        if not figures[name] > 0:
            raise ModelError(f"the macro run measured {name} = {figures[name]:.6g}")
    return figures, errors


def macro_run(header, netlist, folder, load_v):
    deck = macro_deck(MACRO_DECK.read_text(), header, netlist, load_v)
    Path(folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(COSIM_IMAGE, Path(folder) / COSIM_IMAGE.name)
    log = ngspice.run(deck, folder, "macro")
    figures, errors = macro_figures(log)
    return figures, errors, analysis_seconds(log)


def run_tool(command, log):
    return tools.run(command, log, ModelError)


def model_record(folder, parameters, temp_c, vdda_v, load_v, root=Path(".")):
    sources = [Path(root) / source for source in MODEL_SOURCES]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing model source {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    run_tool(["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image), *map(str, sources)],
             folder / "iverilog.log")
    record = folder / "model_record.txt"
    if record.exists():
        record.unlink()
    stimulus = {"temp_c": temp_c, "vdda_v": vdda_v, "load_v": load_v, "stop_us": (STOP_S + SLOT_S / 2) * 1e6}
    run_tool(["vvp", "-n", str(image), f"+trim_code={TRIM_CODE}", f"+record={record}",
              *[f"+{name}={value:.12g}" for name, value in {**stimulus, **parameters}.items()]],
             folder / "model.log")
    if not record.is_file():
        raise ModelError("the model wrote no record")
    names = ["time_ns", "master_ua", "out0_ua", "out1_ua", "out2_ua", "out3_ua"]
    return read_table(record.read_text(), names)


def model_copy_errors(record):
    times, columns = step_record(record["time_ns"] * 1e-9,
                                 [record[f"{name}_ua"] for name in ("master", "out0", "out1", "out2", "out3")])
    return copy_errors(times, columns[0], columns[1:])


# command bench

def environment():
    names = ("SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdda_v = float(os.environ["SIGNOFF_VDD"])
        load_v = float(os.environ.get("SIGNOFF_VLOAD", DEFAULT_LOAD_V))
    except ValueError as error:
        raise ModelError(f"corner setting is not a number: {error}") from None
    return (*ngspice.bench_environment(), temp_c, vdda_v, load_v)


def bench():
    header, netlist, folder, temp_c, vdda_v, load_v = environment()

    # the whole macro at this corner, with the BUS gap and output overlap of its own phase generator
    macro, macro_errors, macro_seconds = macro_run(header, netlist, folder / "macro", load_v)
    for name in MACRO_FIGURES[1:]:
        print(f"macro {name} = {macro[name]:.6g}", file=sys.stderr)

    # model parameters from block benches at this corner
    master = model_trim.block_run(header.read_text(), netlist, folder, "master_path", True)
    cell, cell_seconds = measured_cell(header, netlist, folder / "cell", load_v, macro)
    for name in CELL_PARAMETERS:
        print(f"{name} = {cell[name]:.6g}", file=sys.stderr)
    print(f"macro run {macro_seconds:.1f} s, cell bench {cell_seconds:.1f} s of ngspice analysis",
          file=sys.stderr)

    parameters = {**master, **cell, "memory_cell_bus_gap_ns": macro["bus_gap_ns"]}
    model_errors = model_copy_errors(model_record(folder / "model", parameters, temp_c, vdda_v, load_v))
    for index, (transistors, modelled) in enumerate(zip(macro_errors, model_errors)):
        print(f"cell {CELLS[index].upper()}: macro {transistors:.4f} %, model {modelled:.4f} %", file=sys.stderr)

    # sampled noise is left out of both figures, since the transient devices are silent
    model, transistors = max(model_errors), macro["copy_error_transient_pct"]
    print(f"bus_gap_ns = {macro['bus_gap_ns']:.6g}")
    print(f"output_overlap_ns = {macro['output_overlap_ns']:.6g}")
    print(f"model_copy_error_pct = {model:.6g}")
    print(f"macro_copy_error_pct = {transistors:.6g}")
    print(f"agreement_pp = {abs(model - transistors):.6g}")
    return 0


def main():
    try:
        return bench()
    except (ModelError, ngspice.SimulationError, model_trim.ModelError, OSError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
