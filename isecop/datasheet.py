import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isecop import ngspice, tools
from isecop import runs as run_records

GENERATOR = "python3 -m isecop.datasheet"
OUTPUT = Path("doc/datasheet.rst")
WIDTH = 92
CONFIGS = ("isecop", "copier_bank", "crossed")
CORNERS = ("tt", "ss", "ff")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8

LATENCY_BENCH = Path("tb/sequencer_latency_tb.sv")
LATENCY_TOP = "sequencer_latency_tb"
LATENCY_FIGURES = ("first_sample_edge", "outputs_valid_edge", "all_sampled_edge",
                   "test_start_edge", "test_end_edge", "resume_edge")
CLOCK_PERIOD_US = 10.0
# A DRIVE latch that powers up on its A cell has that cell passed over in the
# first round, so its output waits for the B cell's sample, one slot a pair later.
A_CELL_DELAY_EDGES = 4

# the process specification rates the hv devices at 3.3 V
RATED_VOLTAGE_V = 3.3

ROW_LABELS = {
    "function_corners": "Copy error, loads at 1.5 V",
    "copy_accuracy": "Copy error, loads at 1.0 and 2.0 V, 4 seeds",
    "drawn_copy_accuracy": "Copy error, loads at 1.0 and 2.0 V",
    "supply_current": "VDDA current less the outputs, in refresh",
    "handover_glitch": "Handover glitch charge",
    "trimmed_master": "Master after trim, error, 10 seeds",
    "untrimmed_spread": "Master before trim, error, 10 seeds",
    "trim_lsb": "Largest trim step",
    "trim_range": "Trim reach past 1.00 uA",
    "temperature_drift": "Master drift, -40 to 85 C",
    "line_regulation": "Line regulation, 2.7 to 3.6 V",
    "startup": "Start-up, 100 us ramp, VDDA 2.7 and 3.6 V",
    "ripple_master": "Master peak to peak, 100 mV on VDDA at 1 MHz and 100 kHz",
    "ripple_output": "Copy error against the master's mean, the same ripple",
    "headroom": "Saturation margin, 4 seeds, loads at 1.0 and 2.0 V",
    "hold_loop_margin": "Regulator loop phase margin",
    "sample_loop_margin": "Sampling loop phase margin",
    "model_agreement": "Model against transistors",
    "model_trim_yield": "Trim yield on the model, 200 draws",
    "sequencer_schedule": "Sequencer schedule faults",
    "bus_gap": "BUS break-before-make gap",
    "output_overlap": "Output make-before-break overlap",
    "bus_park": "BUS keeper faults",
    "phase_order": "Phase order faults",
    "shifter_skew": "Level-shifter skew, 4 seeds",
    "valid_flip_order": "VALID shifter's flip after the others on a VDDL ramp, 4 seeds",
    "dummy_compensation": "Share of the gate switch's held error taken up by the dummy",
    "logic_bench": "Self-checking logic bench failures",
    "logic_reset": "Outputs unknown after reset",
    "flow_routing": "Routing violations",
    "flow_slack_slow": "Worst slack, 1.08 V and 125 C",
    "flow_slack_fast": "Worst slack, 1.32 V and -40 C",
}

# function_typical is the tt column of function_corners
SKIPPED_ROWS = {"function_typical"}
CLOCK_RATE_RUNS = ("clock_200k_tt", "clock_200k_ss", "clock_50k_ff")
CLOCK_RATE_FIGURES = ["clock_khz", "copy_error_round1_pct", "copy_error_round2_pct",
                      "valid_after_reset_us"]
POWER_UP_FIGURES = ["power_up_sink_peak_ua", "power_up_sink_clear_vdda_v"]
VDDL_FIGURES = ["bus_pairs", "passed_over_slots", "vddl_glitch_fc", "recovered_error_pct"]
RIPPLE_PHASES = (0, 45, 90, 135)
RIPPLE_FIGURES = ["master_pp_pct", "output_error_pct"]
COPY_LIMIT_PCT = 1.5
TIMING_BENCHES = {"sequencer", "phase_generator"}
LOGIC_BENCHES = {"logic", "flow"}
MODEL_BENCHES = {"model", "model_trim"}
COMMAND_SOURCES = {"logic": "RTL and gate netlist in Icarus", "flow": "OpenROAD flow reports"}

PORT_FUNCTIONS = {
    "VDDA": ("supply", "2.7 to 3.6 V", "analog supply"),
    "VDDL": ("supply", "1.2 V", "sequencer supply"),
    "VSS": ("ground", "", "common ground"),
    "CLK": ("input", "VDDL", "100 kHz refresh clock, one slot a period"),
    "RST_N": ("input", "VDDL", "active-low reset of the sequencer, asserted at once and released on the second CLK edge"),
    "TEST_EN": ("input", "VDDL", "test request, taken at a slot boundary"),
    "TRIM": ("input", "VDDA", "static trim code, TRIM4 the MSB, 0 gives the least current"),
    "TEST": ("output", "analog", "master current in test mode, held at 1.0 V by the tester"),
    "OUT": ("output", "analog", "1 uA sinking outputs, compliance 1.0 to 2.0 V"),
}

SEQUENCER_FUNCTIONS = {
    "CLK": "refresh clock",
    "RST_N": "reset, active low, asserted at once and released through two flip-flops",
    "TEST_EN": "test request",
    "SAMPLE": "cell s samples the master while SAMPLE[s] is high (A0 to A3, then B0 to B3)",
    "DRIVE": "OUT_k is driven by A_k while DRIVE[k] is high, otherwise by B_k",
    "TEST": "test mode, BUS steered to the TEST pin",
    "VALID": "exactly one of SAMPLE and TEST is high, with DRIVE on the sampling cell's twin, decoded from the flip-flops",
}


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


@dataclass
class Row:
    name: str
    figure: str
    about: str
    bench: str
    unit: str = ""


@dataclass
class Config:
    name: str
    path: Path
    rows: list = field(default_factory=list)
    benches: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    layouts: set = field(default_factory=set)


@dataclass
class Run:
    config: Config
    values: list
    table: dict
    report: dict
    folder: Path


# reading

def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def load_toml(path):
    try:
        return tomllib.loads(need(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root="."):
    path = Path(path)
    data = load_toml(Path(root) / path)
    parts = [data]
    if "include" in data:
        parts.insert(0, load_toml(Path(root) / data["include"]))
    config = Config(path.stem, path)
    for part in parts:
        for corner in part.get("corner", []):
            config.corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            config.benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if "layout" in cell:
                config.layouts.add(cell["name"])
        for spec in part.get("spec", []):
            bench = spec["figure"].split(".")[0]
            config.rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]),
                                   bench, spec.get("unit", "")))
    return config


def read_values(path):
    with open(need(path), newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected 5")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not where:
            raise DatasheetError(f"{path}:{number}: unusable line {','.join(line)}")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_table(path):
    table = {}
    lines = need(path).read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        if not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != TABLE_COLUMNS:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, expected {TABLE_COLUMNS}")
        if cells[0] == "Row":
            continue
        table[cells[0]] = {"limit": cells[1], "status": cells[7]}
    if not table:
        raise DatasheetError(f"{path}: no rows")
    return table


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_figures(path, names):
    try:
        return ngspice.figures(need(path).read_text(errors="replace"), names)
    except ngspice.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_run(name, build, root="."):
    folder = Path(build) / "signoff" / name
    config = load_config(Path("signoff") / f"{name}.toml", root)
    return Run(config, read_values(folder / "spec" / "values.csv"),
               read_table(folder / "spec" / "table.md"),
               read_report(folder / "report.json"), folder)


def pending_keys(path):
    keys = {}
    for line in need(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            keys[key] = reason.strip()
    return keys


# the commit whose files equal the inputs that report.json hashed

def git(root, *arguments, binary=False):
    result = subprocess.run(["git", "-C", str(root), *arguments], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE)
    if result.returncode != 0:
        return None
    return result.stdout if binary else result.stdout.decode().strip()


def input_matcher(report, root):
    tracked = {path: digest for path, digest in report["inputs"].items()
               if not path.startswith("build/")}
    if not tracked:
        raise DatasheetError("report.json lists no committed input")
    digests = {}

    def matches(commit):
        for path, digest in tracked.items():
            blob = git(root, "rev-parse", f"{commit}:{path}")
            if blob is None:
                return False
            if blob not in digests:
                content = git(root, "cat-file", "blob", blob, binary=True)
                digests[blob] = hashlib.sha256(content).hexdigest()
            if digests[blob] != digest:
                return False
        return True

    return matches


def run_commit(report, root=".", depth=200):
    matches = input_matcher(report, root)
    commits = (git(root, "rev-list", f"--max-count={depth}", "HEAD") or "").split()

    # several commits can share the inputs, so the span from the first to the newest is given
    found = []
    for commit in commits:
        if matches(commit):
            found.append(commit[:7])
        elif found:
            break
    if not found:
        raise DatasheetError("the inputs in report.json match no commit of the last "
                             f"{len(commits)}, so the run's commit is unknown")
    return found[-1], found[0]


# the newest commit would change with every commit of the datasheet itself
def commit_span(span):
    first, _ = span
    return f"inputs of commit {first}"


# make signoff writes the commit it ran at, and the report's inputs must agree with it
def run_label(report, root, build):
    path = Path(build) / "signoff" / "commit"
    if not path.is_file():
        return commit_span(run_commit(report, root))
    words = path.read_text().split()
    if not words or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]):
        raise DatasheetError(f"{path} does not hold a commit")
    if not input_matcher(report, root)(words[0]):
        raise DatasheetError(f"the inputs in report.json differ from those of commit {words[0]} "
                             f"named in {path}")
    return " ".join(["commit", *words])


# figures

def number(value, digits=3):
    if value == 0:
        return "0"
    if float(value).is_integer() or abs(value) >= 10 ** digits:
        return str(round(value))
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return text
    return text.rstrip(".")


def span(values):
    low = min(value.value for value in values)
    high = max(value.value for value in values)
    if number(low) == number(high):
        return number(low)
    return f"{number(low)} to {number(high)}"


def row_source(row, values, config, root="."):
    if row.bench in MODEL_BENCHES:
        return "model"
    labels = {value.netlist for value in values}
    if len(labels) != 1:
        raise DatasheetError(f"{row.name}: netlists {sorted(labels)} in one row")
    label = labels.pop()
    if label == "configured":
        if row.bench not in COMMAND_SOURCES:
            raise DatasheetError(f"{row.name}: no source known for the {row.bench} command")
        return COMMAND_SOURCES[row.bench]
    if label == "schematic" and "copier_bank" in config.layouts and holds_bank(row, config, root):
        return "schematic, bank extracted"
    return label


def holds_bank(row, config, root="."):
    bench = config.benches.get(row.bench)
    if bench is None:
        raise DatasheetError(f"{row.name}: bench {row.bench} is not in {config.path}")
    if "deck" in bench:
        text = need(Path(root) / bench["deck"]).read_text()
        return re.search(r"^X\S*\s.*\scopier_bank\s*$", text, re.MULTILINE | re.IGNORECASE) is not None
    return "copier_bank" in bench.get("cell", [])


def characteristic_rows(run, rows, corners, pending, root="."):
    lines = []
    for row in rows:
        values = [value for value in run.values if value.row == row.name]
        if row.about not in run.table:
            raise DatasheetError(f"{row.name}: not in {run.folder}/spec/table.md")
        limit = run.table[row.about]["limit"]
        label = ROW_LABELS.get(row.name, row.about)
        if not values:
            key = f"{run.config.name}:spec:{row.name}"
            if key not in pending:
                raise DatasheetError(f"{row.name}: no figure in {run.folder}/spec/values.csv "
                                     f"and no {key} in signoff/pending")
            cells = ["not yet available"] * len(corners)
            source = "model" if row.bench in MODEL_BENCHES else COMMAND_SOURCES.get(row.bench, "")
        else:
            cells = []
            for corner in corners:
                chosen = [value for value in values if value.corner == corner]
                cells.append(span(chosen) if chosen else "")
            source = row_source(row, values, run.config, root)
        lines.append([label, limit, *cells, row.unit, source])
    return lines


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def corner_text(corner):
    parts = [corner["process"], f"{corner['temp']:g} C", f"VDDA {corner['vdd']:g} V"]
    if "res" in corner:
        parts.append(f"res and cap {corner['res']}")
    return ", ".join(parts)


# sequencer timing from the RTL

def latencies(rtl, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "latency.vvp"
    for path in (LATENCY_BENCH, rtl):
        need(path)
    commands = [["iverilog", "-g2012", "-s", LATENCY_TOP, "-o", str(image), str(LATENCY_BENCH), str(rtl)],
                ["vvp", "-n", str(image)]]
    tools.run(commands[0], folder / "latency_iverilog.log", DatasheetError)
    log = folder / "latency.log"
    tools.run(commands[1], log, DatasheetError)
    figures = read_figures(log, LATENCY_FIGURES)
    for name, value in figures.items():
        if value < 1 or not value.is_integer():
            raise DatasheetError(f"{name} = {number(value)}: the latency bench saw no such edge")
    return {name: int(value) for name, value in figures.items()}


def ports_of_subcircuit(path, name):
    text = need(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def grouped(ports):
    groups = []
    for port in ports:
        match = re.fullmatch(r"([A-Z_]*[A-Z])(\d+)", port)
        stem, bit = (match.group(1), int(match.group(2))) if match else (port, None)
        if groups and groups[-1][0] == stem and bit is not None and groups[-1][1]:
            groups[-1][1].append(bit)
        else:
            groups.append([stem, [bit] if bit is not None else []])
    names = []
    for stem, bits in groups:
        names.append((stem, f"{stem}[{max(bits)}:{min(bits)}]" if bits else stem))
    return names


def rtl_ports(path):
    text = need(path).read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", text, re.MULTILINE)
    if not ports:
        raise DatasheetError(f"{path}: no ports")
    return [(direction, name + (width or "").replace(" ", "")) for direction, width, name in ports]


# recorded runs

def recorded(path, name, names):
    try:
        return run_records.recorded(path, name, names)
    except run_records.RunsError as error:
        raise DatasheetError(str(error)) from None


def recorded_section(runs_text, title):
    match = re.search(rf"^{re.escape(title)}\n~+\n(.*?)(?=^\S[^\n]*\n[~-]+\n|\Z)", runs_text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the recorded runs have no section {title!r}")
    return match.group(1)


def check_recorded(section, title, name, shown):
    if name not in section:
        raise DatasheetError(f"the recorded runs' section {title!r} does not name the run {name}")
    for text in shown:
        if text not in section:
            raise DatasheetError(f"the recorded runs' section {title!r} does not give {text} "
                                 f"as doc/runs.json does, so one of them is stale")


# writing

def render(data):
    out = []

    def add(*lines):
        out.extend(lines)

    def par(*parts):
        add(textwrap.fill(" ".join(parts), WIDTH, break_on_hyphens=False), "")

    def heading(text, mark):
        add(text, mark * len(text), "")

    timing = data["latency"]
    period = CLOCK_PERIOD_US
    commits = data["commits"]
    runs = data["runs"]
    header = ["Parameter", "Limit", *CORNERS, "Unit", "Source"]
    widths = [28, 14, 11, 11, 11, 7, 18]

    heading("ISECOP datasheet", "=")
    add(f".. generated by {GENERATOR} (make datasheet); edit the generator, not this file", "")
    par("ISECOP is a trimmed bias-current hard macro for IHP SG13G2. One constant-gm reference is",
        "trimmed once at production test by a 5-bit current DAC and copied into four 1 uA sinking",
        "outputs by eight second-generation current memory cells. The cells are paired, so every",
        "output is driven by one charged cell while its twin is refreshed from the master. An",
        "output is therefore a copy of the master itself, and its error is set by charge",
        "injection, output conductance, droop, handover and sampled noise rather than by device",
        "matching.")
    par(f"This datasheet is generated by ``{GENERATOR}`` (``make datasheet``) from the last",
        "signoff run of each configuration, the recorded runs and the curve runs. Each figure",
        "names the run that made it. A signoff run is named by the commit at which ``make signoff``",
        "ran it, checked against the inputs that signoff hashed in its report, or, where that",
        "record is missing, by the first commit whose files equal those inputs.")

    heading("Block diagram", "-")
    add("::", "")
    for line in BLOCK_DIAGRAM.strip("\n").splitlines():
        add(f"   {line}".rstrip())
    add("")
    par("The reference, trim DAC, master mirror, copier bank and phase generator are transistor",
        "circuits on the kit's sg13_hv devices, rppd resistors and cap_cmim capacitors. The",
        "sequencer is synthesised to sg13g2_stdcell at 1.2 V. The copier bank is drawn, and the",
        "other blocks are simulated from their schematics with estimated wire loads.")

    heading("Ports", "-")
    rows = []
    for stem, name in data["ports"]:
        if stem not in PORT_FUNCTIONS:
            raise DatasheetError(f"port {name} of spice/isecop.spice has no description")
        rows.append([name, *PORT_FUNCTIONS[stem]])
    add(*list_table(["Port", "Direction", "Domain", "Function"], rows, [14, 12, 16, 58]))
    par("The sequencer (``rtl/sequencer.sv``) drives the phase generator through these ports.")
    rows = []
    for direction, name in data["rtl_ports"]:
        stem = name.split("[")[0]
        if stem not in SEQUENCER_FUNCTIONS:
            raise DatasheetError(f"port {name} of rtl/sequencer.sv has no description")
        rows.append([name, direction, SEQUENCER_FUNCTIONS[stem]])
    add(*list_table(["Port", "Direction", "Function"], rows, [16, 12, 72]))

    heading("Operation", "-")
    par("Refresh runs in slots of one CLK period. In slot s cell s samples the master on BUS (A0",
        "to A3, then B0 to B3), and each output is driven by the cell of its pair that is not",
        "sampling. A_k drives OUT_k in the four slots after its own sample and B_k in the other",
        "four, so each cell holds its copy for four slots (40 us at 100 kHz). BUS is handed over",
        "break-before-make and each output make-before-break.")
    par("The latencies below come from the latency testbench (``tb/sequencer_latency_tb.sv``),",
        "which runs ``rtl/sequencer.sv`` in Icarus, releases RST_N and TEST_EN between CLK edges",
        "and counts the rising edges that follow. An event N edges after a pin changes comes",
        f"between N - 1 and N CLK periods later ({period:g} us at 100 kHz).")
    events = [("first SAMPLE after RST_N rises", "first_sample_edge"),
              ("every output driven by a cell with a completed sample", "outputs_valid_edge"),
              ("every cell sampled once", "all_sampled_edge"),
              ("test mode starts after TEST_EN rises", "test_start_edge"),
              ("test mode ends after TEST_EN falls", "test_end_edge"),
              ("first SAMPLE after TEST_EN falls", "resume_edge")]
    rows = [[event, str(timing[key]), f"at most {timing[key] * period:g} us"] for event, key in events]
    add(*list_table(["Event", "Rising CLK edges", "Time at 100 kHz"], rows, [50, 20, 30]))
    par("The latency testbench has no DRIVE latches, so the row \"every output driven by a cell",
        "with a completed sample\" counts the sequencer's edges with each DRIVE latch starting on",
        f"its B cell. It comes {A_CELL_DELAY_EDGES} edges later for a latch that powers up on its A",
        "cell.")

    startup = data["startup"]
    heading("Start-up and reset", "~")
    par(f"The master settles within 2 % of its final value by {startup['worst']} us from the start",
        f"of a 100 us VDDA ramp from 0 V, at the worst corner and supply ({startup['where']},",
        f"startup row, {startup['source']}, signoff run, {commits['isecop']}).")
    late = data["vddl_late"]
    par("RST_N should rise after the master has settled, because a cell that samples a master",
        "that is still moving holds that error until its next sample. When VDDL is up before VDDA",
        "starts to rise, every DRIVE latch starts on its B cell, and the outputs are valid from",
        f"the {ordinal(timing['outputs_valid_edge'])} rising CLK edge after RST_N rises, at most",
        f"{timing['outputs_valid_edge'] * period:g} us later, when every output is driven by a",
        "cell that has completed a sample. When VDDA rises with or before VDDL, a DRIVE latch can",
        f"power up on its A cell, as pair 0 did on A0 in the recorded run {late['name']}. That",
        "cell is passed over in the first round, so the outputs are valid",
        f"{A_CELL_DELAY_EDGES} CLK periods later, and the",
        f"{ordinal(timing['outputs_valid_edge'])}-edge figure fails. With RST_N released at the",
        "settle time, the outputs are valid at most",
        f"{number(startup['worst_value'] + timing['outputs_valid_edge'] * period)} us after the start",
        f"of the ramp with VDDL up first, and {A_CELL_DELAY_EDGES * period:g} us later otherwise.")

    heading("CLK rate", "~")
    rates = data["clock_rate"]
    fastest = max(float(run["clock_khz"]) for run in rates)
    par("The copies hold 1.5 % with CLK from 50 to 200 kHz, the range that the recorded runs",
        "below cover (extracted bank, ``make runs-rate``). At 200 kHz the first sample after reset",
        "starts from a discharged C_H and does not settle within its 5 us slot, so the first round",
        "of copies is low and the outputs are valid from the second round on. At 50 kHz every",
        "cell holds for 80 us, and its droop stays far inside the limit. The table gives the worst",
        "output of each round and the time after RST_N rises from which every output stays within",
        "1.5 %. The second round and the \"Valid after\" column hold with the DRIVE latches",
        "starting on their B cells, as the deck starts them. When a latch powers up on its A cell",
        f"they come {A_CELL_DELAY_EDGES} CLK periods later",
        f"({A_CELL_DELAY_EDGES * 1000 / fastest:g} us at {fastest:g} kHz).")
    rows = [[f"{run['clock_khz']} kHz", run["corner"], run["copy_error_round1_pct"],
             run["copy_error_round2_pct"], run["valid_after_reset_us"],
             f"{run['name']}, {run['commit']}"] for run in rates]
    add(*list_table(["CLK", "Corner", "First round (%)", "Second round (%)", "Valid after (us)",
                     "Run"], rows, [8, 30, 12, 12, 12, 26]))

    heading("Power-up order", "~")
    power = data["power_up"]
    par("Each output's steering has a pMOS whose drain is the output and whose n-well is VDDA, so",
        "a load that stands more than a junction drop above VDDA forward-biases that junction and",
        "sinks current from the load. VDDA should therefore come up before the loads, or the loads",
        "must carry the current below. In the recorded runs (``make runs-power``) VDDA ramps from",
        "0 V in 100 us while every load already stands at 1.5 V behind its 10 kOhm.")
    par("Bringing VDDL up before VDDA gives the shorter valid time of Start-up and reset.")
    rows = [[run["corner"], run["power_up_sink_peak_ua"], run["power_up_sink_clear_vdda_v"],
             f"{run['name']}, {run['commit']}"] for run in power]
    add(*list_table(["Corner", "Peak sink per output (uA)", "VDDA when under 2 uA (V)", "Run"], rows,
                    [10, 30, 30, 30]))

    heading("Logic supply loss", "~")
    vddl = data["vddl_loss"]
    par("While VDDL is below the phase generator's monitor threshold (0.53 V at ff to 0.75 V at",
        "ss), every gate",
        "switch, BUS steering and TEST steering is open, the master parks on its keeper and every",
        "output stays on the cell that was driving it, so the outputs droop at the hold rate. When",
        "VDDL returns, nothing moves until the sequencer holds exactly one of SAMPLE and TEST with",
        "DRIVE on the sampling cell's twin. Each output then stays on its cell until a cell of its own",
        "pair has sampled and moves only to that cell, and a cell asked to sample while it still",
        "holds its output is passed over for that slot. The same holds after a reset.",
        f"In the recorded run VDDL falls to 0 V mid-slot for 1 ms and returns ({vddl['name']},",
        f"{vddl['commit']}, ``make runs-vddl``): two steerings held BUS together {vddl['bus_pairs']} times,",
        f"{vddl['passed_over_slots']} slots were passed over, the largest glitch charge an output took",
        "over either VDDL ramp or at any slot boundary after the return was",
        f"{vddl['vddl_glitch_fc']} fC, and two rounds after the return every output was within",
        f"{vddl['recovered_error_pct']} % of the master. With VDDL powered 100 us after VDDA, RST_N",
        "high and the flops in a power-up state that VALID rejects",
        f"({late['name']}, {late['commit']}, ``make runs-vddl-late``) the same figures are",
        f"{late['bus_pairs']}, {late['passed_over_slots']}, {late['vddl_glitch_fc']} fC and",
        f"{late['recovered_error_pct']} %, the last two rounds after VDDL is up.")

    heading("Supply ripple", "~")
    ripple = data["ripple"]
    par("Each cell freezes the master at the phase of any supply ripple that its sampling edge",
        "meets, so ripple on VDDA becomes a copy error that does not average out. With a 100 mV",
        "sine on VDDA at 100 kHz or 1 MHz, sampled at four phases, the master moves at most",
        f"{ripple['ripple_master']} % peak to peak and the worst output holds within",
        f"{ripple['ripple_output']} % of the master's mean at every corner (ripple_master and",
        f"ripple_output, signoff run, {commits['isecop']}). With 300 mV at 1 MHz at tt the master",
        f"moves {ripple['master_300mv']} % and the worst output is {ripple['output_300mv']} % off",
        f"(recorded runs ripple_300mv_0 to ripple_300mv_135, commit {ripple['commits']}, ``make",
        "runs-ripple``), so the outputs " + ("still hold" if ripple["holds_300mv"] else "no longer hold"),
        "1.5 % there.")

    heading("Electrical characteristics", "-")
    isecop = runs["isecop"]
    par("Each figure is the value of its row at the corner, or the range over mismatch seeds,",
        "loads and supplies where a row has several runs. The corners are:")
    for name in CORNERS:
        add(f"- {name}: {corner_text(isecop.config.corners[name])}")
    add("")
    par(f"The figures come from ``signoff run`` on ``signoff/isecop.toml`` ({commits['isecop']},",
        f"verdict {isecop.report['verdict']}). The source column names the netlist that was",
        "simulated. Where it reads \"schematic, bank extracted\" the copier bank was simulated as",
        "its extraction and every other block from its schematic. signoff labels those rows",
        "schematic, because not every block is drawn.")
    add(*list_table(header, data["characteristics"], widths))
    par("The VDDA current is that in refresh, over the macro bench's last round. VDDA draws",
        "more while a slot is passed over (after a power-up with a DRIVE latch on its A cell, a",
        "reset in mid-operation or a return of VDDL), also while CLK is stopped in such a slot,",
        "because the admission wait then holds the BUS gap's RC node low through its 100 kOhm",
        "resistor. No run of the project gives that current.")
    bank = runs["copier_bank"]
    par(f"The drawn bank's configuration (``signoff/copier_bank.toml``, {commits['copier_bank']},",
        f"verdict {bank.report['verdict']}) runs a bench of the extracted bank alone, fed through",
        "sources at its ports, without mismatch.")
    add(*list_table(header, data["bank"], widths))

    heading("Refresh timing and logic", "-")
    par("The phase generator and the sequencer as kit transistors are held by rows of their own",
        "at every corner, and the sequencer's implementation by the logic and flow rows of the",
        "same signoff run.")
    add(*list_table(header, data["timing"], widths))
    crossed = runs["crossed"]
    par(f"The crossed corners (``signoff/crossed.toml``, {commits['crossed']}, verdict",
        f"{crossed.report['verdict']}) rerun the block benches that once stopped there.")
    add(*list_table(["Parameter", "Limit", "Range", "Corners", "Unit", "Source"], data["crossed"],
                    [30, 16, 14, 24, 6, 10]))

    noise = data["noise"]
    heading("Sampled noise", "-")
    par("ngspice devices are silent in a transient, so the sampled thermal noise that a cell",
        "freezes on its hold capacitor is an estimate from ``.noise`` of a sampling cell with the",
        "real master in place, taken at three sigma. The macro bench adds it to the transient",
        "error to give copy_error_pct. The noise figures below are estimates, not simulated",
        "noise.")
    names = [("transient copy error", "copy_error_transient_pct"),
             ("noise estimate, three sigma", "copy_error_noise_estimate_pct"),
             ("of which the reference's rppd", "noise_rppd_thermal_pct"),
             ("copy error, both", "copy_error_pct")]
    rows = [[label, *[noise[corner][key] for corner in CORNERS], "%"] for label, key in names]
    add(*list_table(["Macro bench, loads at 1.5 V", *CORNERS, "Unit"], rows, [40, 15, 15, 15, 15]))
    par(f"From the macro runs of the signoff run on ``signoff/isecop.toml`` ({commits['isecop']}).")

    trim = data["trim"]
    heading("Trim", "-")
    par(f"The production procedure (``isecop/trim.py``, ``make trim``) runs at 27 C and 3.3 V. It",
        f"reads TEST at code {trim['nominal']} and takes one DAC unit as that reading over",
        f"{trim['units']}. The code is the number of units nearest to {trim['target']:g} uA, less the",
        f"{trim['base']} units of the base leg, clamped to 0 to {trim['last']}. The procedure then",
        "reads again, and the part passes on that second reading alone, within",
        f"{trim['tolerance'] * 100:g} % of {trim['target']:g} uA. A missing, garbled or",
        f"out-of-range reading (outside {trim['range'][0]:g} to {trim['range'][1]:g} uA) is refused,",
        "and a second reading more than two steps from the prediction is reported as a suspect",
        "TRIM bit order. CLK must run during test.")
    par("The transistor figures of the procedure (the master before and after trim, the step and",
        "the reach) are in the electrical characteristics.")
    if trim["yield"] is None:
        par("The yield on the model, the share of 200 seeded draws of the real-number model",
            "that the procedure brings within 3 %, is not yet available. The signoff run above",
            "has no figure for model_trim_yield, which stands in the pending list because",
            f"{trim['pending'].rstrip('.')}.")
    else:
        par(f"On the model, the procedure brings {trim['yield']} % of 200 seeded draws within 3 %",
            f"at the worst corner (model_trim_yield, model, {commits['isecop']}).")

    test = data["test_mode"]
    heading("Test mode", "-")
    par(f"Test mode starts at the {ordinal(timing['test_start_edge'])} rising CLK edge after TEST_EN",
        f"rises and ends at the {ordinal(timing['test_end_edge'])} after it falls. While it lasts",
        "no cell samples, the cells keep driving their outputs, and BUS is steered to TEST.",
        "Refresh resumes with the next cell in order.")
    par(f"In the recorded run {test['name']} (extracted bank, tt, {test['commit']}) test mode",
        f"started {test['test_start_edges']} edges after TEST_EN rose and ended",
        f"{test['test_end_edges']} edges after it fell. The first test slot read",
        f"{test['test_reading_error_pct']} % under the master, so the tester should read from the",
        "second test slot on. With CLK stopped, TEST carries no current and the reading is",
        "missing.")

    droop = data["droop"]
    heading("CLK stopped", "-")
    par("A stopped CLK freezes refresh, and every output droops with its held cell. In the",
        f"recorded run {droop['name']} (extracted bank, ff, 85 C, VDDA 3.6 V, {droop['commit']})",
        f"CLK stopped for {droop['gap_ms']} ms.")
    rows = [["output droop rate", droop["droop_rate_pct_per_ms"], "%/ms"],
            ["hold node droop", droop["hold_droop_mv_per_ms"], "mV/ms"],
            ["longest CLK gap with every output within 1.5 % of its copy",
             droop["gap_limit_us"] + (" (extrapolated)" if droop["extrapolated"] else ""), "us"]]
    add(*list_table(["Figure", "Extracted", "Unit"], rows, [60, 25, 15]))
    par("The droop equals the current of the simulator's 1 TOhm node shunts at the hold",
        "voltage, and the devices' own leakage is below it, so the rate is an upper bound and the",
        "gap a lower bound (Recorded runs, CLK stopped at ff).")

    rating = data["rating"]
    heading("Operation at 3.6 V", "-")
    par(f"The supply range reaches {rating['vdd']:g} V (corner {rating['corner']}). The phases swing",
        f"from rail to rail, so hv devices see up to {rating['vdd']:g} V from gate to source and",
        f"from drain to source, {rating['excess']} V ({rating['excess_pct']} %) over the",
        f"{RATED_VOLTAGE_V:g} V rating of the SG13G2 process specification. Every such device uses",
        "the rating's lengths (nMOS 0.6 um, pMOS 0.5 um). The largest device voltages of a run",
        "have not been extracted, so the excess is stated from the supply.")
    par("The master rises little over the supply range. From the line bench of the signoff run on",
        f"``signoff/isecop.toml`` ({commits['isecop']}):")
    rows = [[corner, *[rating["line"][corner][key] for key in ("master_2v7_ua", "master_3v6_ua",
                                                               "change_pct")]] for corner in CORNERS]
    add(*list_table(["Corner", "Master at 2.7 V (uA)", "Master at 3.6 V (uA)", "Change (%)"], rows,
                    [16, 28, 28, 28]))
    par(f"The supply current in refresh is held at tt and 3.3 V only ({rating['supply']} uA",
        "against the specification's 15 uA), so no figure gives it at 3.6 V.")

    curves = data["curves"]
    heading("Curves", "-")
    par("The curves are made at tt by ``make curves`` (``python3 -m isecop.curves``) through",
        f"``signoff sim {curves['config']}``. Each comes from a deck written from the bench of",
        "the same name with a wrdata line added, and the refresh curve simulates the bank",
        "extracted.")
    for name, caption in CURVE_CAPTIONS:
        run = curves["runs"][name]
        add(f".. figure:: {Path(run['png']).name}", "   :width: 70%", "")
        add(textwrap.fill(f"{caption} (``{run['deck']}``, {run['commit_text']}, "
                          f"{number(run['cpu_s'], 2)} s of CPU)", WIDTH - 3,
                          initial_indent="   ", subsequent_indent="   "), "")
    add(".. figure:: copier_bank_layout.png", "   :width: 90%", "")
    add("   Drawn copier bank (``layout/plot.py``)", "")
    return "\n".join(out).rstrip() + "\n"


def ordinal(count):
    return {1: "first", 2: "second", 3: "third", 4: "fourth", 5: "fifth", 6: "sixth",
            7: "seventh", 8: "eighth", 9: "ninth", 10: "tenth"}.get(count, f"{count}th")


BLOCK_DIAGRAM = """
                VBP VBPC VBN VBNC                 TRIM[4:0] (VDDA levels)
  reference ───────────────────────► trim_dac ◄───────────
  beta multiplier, rppd, start-up        │ IDAC
                                         ▼
                                   master_mirror ──► TEST pin (test mode)
                                         │ BUS (1.00 uA)
                                         ▼
  CLK RST_N TEST_EN                copier_bank  4 pairs of memory cells ──► OUT[3:0] (sinking)
  ──► sequencer ── SAMPLE[7:0] ──►       ▲
      (1.2 V cells) DRIVE[3:0]    phase_generator ── interlocked phases at VDDA levels
                    TEST VALID    14 level shifters, VDDL monitor
"""

CURVE_CAPTIONS = [
    ("temp", "Master at code 14 against temperature, 3.3 V"),
    ("line", "Master at code 14 against VDDA, 27 C"),
    ("dac", "Master against trim code, 27 C and 3.3 V"),
    ("startup", "Master on a 100 us VDDA ramp from 0 V"),
    ("macro", "Outputs and master over two refresh rounds, and a handover"),
]


# gathering

def gather(root=".", build="build", pending_path="signoff/pending", runs_path="doc/runs.rst",
           records_path="doc/runs.json", curves_path="doc/curves.json", rtl="rtl/sequencer.sv"):
    root = Path(root)
    build = Path(build)
    pending = pending_keys(root / pending_path)
    data = {"runs": {}, "commits": {}}
    for name in CONFIGS:
        run = load_run(name, build, root)
        data["runs"][name] = run
        data["commits"][name] = run_label(run.report, root, build)

    data["ports"] = grouped(ports_of_subcircuit(root / "spice/isecop.spice", "isecop"))
    data["rtl_ports"] = rtl_ports(root / rtl)
    data["latency"] = latencies(root / rtl, build / "datasheet")

    isecop = data["runs"]["isecop"]
    analog, timing = [], []
    for row in isecop.config.rows:
        if row.name in SKIPPED_ROWS:
            continue
        (timing if row.bench in TIMING_BENCHES | LOGIC_BENCHES else analog).append(row)
    data["characteristics"] = characteristic_rows(isecop, analog, CORNERS, pending, root)
    data["timing"] = characteristic_rows(isecop, timing, CORNERS, pending, root)
    bank = data["runs"]["copier_bank"]
    data["bank"] = characteristic_rows(bank, bank.config.rows, CORNERS, pending, root)
    data["crossed"] = crossed_rows(data["runs"]["crossed"], root)

    startups = [value for value in isecop.values if value.row == "startup"]
    if not startups:
        raise DatasheetError("no startup figure in the signoff run")
    worst = max(startups, key=lambda value: value.value)
    startup_row = next(row for row in isecop.config.rows if row.name == "startup")
    data["startup"] = {"worst": number(worst.value), "worst_value": worst.value,
                       "source": row_source(startup_row, startups, isecop.config, root),
                       "where": worst.where}

    data["noise"] = {}
    for corner in CORNERS:
        folder = isecop.folder / "spec" / "macro" / corner
        figures = read_figures(folder / "run.log", ["copy_error_transient_pct"])
        figures.update(read_figures(folder / "post.log",
                                    ["copy_error_noise_estimate_pct", "noise_rppd_thermal_pct",
                                     "copy_error_pct"]))
        data["noise"][corner] = {name: number(value) for name, value in figures.items()}

    from isecop import trim
    yields = [value.value for value in isecop.values if value.row == "model_trim_yield"]
    data["trim"] = {"nominal": trim.NOMINAL_CODE, "units": trim.BASE_UNITS + trim.NOMINAL_CODE,
                    "base": trim.BASE_UNITS, "last": trim.LAST_CODE, "target": trim.TARGET_UA,
                    "tolerance": trim.PASS_TOLERANCE, "range": trim.READING_RANGE_UA,
                    "yield": number(min(yields)) if yields else None,
                    "pending": pending.get("isecop:spec:model_trim_yield", "not listed")}

    runs_text = need(root / runs_path).read_text()
    title = "Test mode with CLK running"
    section = recorded_section(runs_text, title)
    commit, figures = recorded(root / records_path, "test_running",
                               ["test_start_edges", "test_end_edges", "test_reading_error_pct"])
    check_recorded(section, title, "test_running", [number(figures["test_reading_error_pct"]) + " %"])
    data["test_mode"] = {"name": "test_running", "commit": f"commit {commit}",
                         **{key: number(value) for key, value in figures.items()}}

    title = "CLK stopped at ff"
    section = recorded_section(runs_text, title)
    commit, figures = recorded(root / records_path, "clock_stop_ff",
                               ["gap_us", "droop_rate_pct_per_ms", "hold_droop_mv_per_ms",
                                "gap_limit_us", "gap_limit_extrapolated"])
    check_recorded(section, title, "clock_stop_ff", [number(figures["droop_rate_pct_per_ms"]) + " %/ms"])
    data["droop"] = {"name": "clock_stop_ff", "commit": f"commit {commit}",
                     "gap_ms": number(figures["gap_us"] / 1000),
                     "droop_rate_pct_per_ms": number(figures["droop_rate_pct_per_ms"]),
                     "hold_droop_mv_per_ms": number(figures["hold_droop_mv_per_ms"]),
                     "gap_limit_us": number(figures["gap_limit_us"]),
                     "extrapolated": figures["gap_limit_extrapolated"] != 0}

    data["clock_rate"] = []
    title = "CLK rate"
    section = recorded_section(runs_text, title)
    for name in CLOCK_RATE_RUNS:
        commit, figures = recorded(root / records_path, name, CLOCK_RATE_FIGURES)
        check_recorded(section, title, name, [number(figures["copy_error_round2_pct"]) + " %"])
        corner = name.rsplit("_", 1)[1]
        data["clock_rate"].append({"name": name, "commit": f"commit {commit}",
                                   "corner": corner_text(isecop.config.corners[corner]),
                                   **{key: number(value) for key, value in figures.items()}})

    data["power_up"] = []
    title = "Power-up under loads"
    section = recorded_section(runs_text, title)
    for corner in CORNERS:
        name = f"power_up_{corner}"
        commit, figures = recorded(root / records_path, name, POWER_UP_FIGURES)
        check_recorded(section, title, name, [number(figures["power_up_sink_peak_ua"]) + " uA"])
        data["power_up"].append({"name": name, "commit": f"commit {commit}", "corner": corner,
                                 **{key: number(value) for key, value in figures.items()}})

    for name, title in (("vddl_loss", "VDDL lost and restored"),
                        ("vddl_late", "VDDL powered after VDDA")):
        section = recorded_section(runs_text, title)
        commit, figures = recorded(root / records_path, name, VDDL_FIGURES)
        check_recorded(section, title, name, [number(figures["vddl_glitch_fc"]) + " fC"])
        data[name] = {"name": name, "commit": f"commit {commit}",
                      **{key: number(value) for key, value in figures.items()}}

    data["ripple"] = {}
    for row in ("ripple_master", "ripple_output"):
        values = [value.value for value in isecop.values if value.row == row]
        if not values:
            raise DatasheetError(f"no {row} figure in the signoff run")
        data["ripple"][row] = number(max(values))
    title = "Supply ripple at 300 mV"
    section = recorded_section(runs_text, title)
    recorded_ripple = []
    for phase in RIPPLE_PHASES:
        name = f"ripple_300mv_{phase}"
        commit, figures = recorded(root / records_path, name, RIPPLE_FIGURES)
        check_recorded(section, title, name, [number(figures["output_error_pct"]) + " %"])
        recorded_ripple.append((commit, figures))
    worst = max(figures["output_error_pct"] for _, figures in recorded_ripple)
    data["ripple"].update({
        "commits": ", ".join(sorted({commit for commit, _ in recorded_ripple})),
        "master_300mv": number(max(figures["master_pp_pct"] for _, figures in recorded_ripple)),
        "output_300mv": number(worst), "holds_300mv": worst <= COPY_LIMIT_PCT})

    data["rating"] = rating(isecop)
    data["curves"] = curves(root / curves_path, root)
    return data


def crossed_rows(run, root="."):
    lines = []
    for row in run.config.rows:
        values = [value for value in run.values if value.row == row.name]
        if not values:
            raise DatasheetError(f"{row.name}: no figure in {run.folder}/spec/values.csv")
        if row.about not in run.table:
            raise DatasheetError(f"{row.name}: not in {run.folder}/spec/table.md")
        corners = ", ".join(dict.fromkeys(value.corner for value in values))
        lines.append([ROW_LABELS.get(row.name, row.about), run.table[row.about]["limit"], span(values),
                      corners, row.unit, row_source(row, values, run.config, root)])
    return lines


def rating(run):
    corner = max(run.config.corners.values(), key=lambda corner: corner["vdd"])
    vdd = corner["vdd"]
    excess = vdd - RATED_VOLTAGE_V
    line = {}
    for name in CORNERS:
        log = run.folder / "spec" / "line" / name / "run.log"
        figures = read_figures(log, ["master_2v7_ua", "master_3v6_ua"])
        change = (figures["master_3v6_ua"] / figures["master_2v7_ua"] - 1) * 100
        line[name] = {key: number(value) for key, value in figures.items()}
        line[name]["change_pct"] = number(change, 2)
    supply = [value.value for value in run.values if value.row == "supply_current"]
    if not supply:
        raise DatasheetError("no supply_current figure in the signoff run")
    return {"vdd": vdd, "corner": corner["name"], "excess": number(excess, 2),
            "excess_pct": number(excess / RATED_VOLTAGE_V * 100, 2), "line": line,
            "supply": number(max(supply))}


def curves(path, root="."):
    try:
        record = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for name, _ in CURVE_CAPTIONS:
        run = record.get("runs", {}).get(name)
        if run is None:
            raise DatasheetError(f"{path}: no {name} curve (make curves)")
        need(Path(root) / run["png"])
        run["commit_text"] = (f"commit {run['commit']}"
                              + (" with uncommitted changes" if run["uncommitted_changes"] else ""))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--build", default="build")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        text = render(gather(build=arguments.build))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"datasheet: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
