import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isecop import ngspice, tools, trim

DRAW_SEEDS = tuple(range(1, 201))
MISMATCH_SEEDS = tuple(range(1, 13))
TRIM_TEMP_C = 27.0
TRIM_VDDA_V = 3.3
TEMPERATURES_C = (-40.0, 85.0)
SUPPLIES_V = (2.7, 3.6)
LEG_BITS = (4, 3, 2, 1, 0)
BIT_CODES = {bit: 1 << bit for bit in LEG_BITS}
BLOCK_CODES = (0, 16, 8, 4, 2, 1, trim.NOMINAL_CODE)
CODES = range(trim.LAST_CODE + 1)

MODEL_SOURCES = ("model/reference.sv", "model/trim_dac.sv", "model/master_mirror.sv",
                 "model/master_tb.sv")
MODEL_TOP = "master_tb"
LIB_LINE = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)(\s*)$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)

# IDAC is read as the drain current of the mirror's input cascode, since no
# other element of the node carries DC current and nothing has to be added to it
IDAC_PROBE = "@n.xmir.xmnc1.nsg13_hv_nmos[ids]"


class ModelError(RuntimeError):
    pass


@dataclass
class Spread:
    unit_sigma: float
    reference_sigma: float
    ratio_sigma: float


@dataclass
class Outcome:
    seed: int
    untrimmed_ua: float
    code: int | None
    trimmed_ua: float
    passed: bool
    message: str

    @property
    def trimmed_error_pct(self):
        if math.isnan(self.trimmed_ua):
            return math.inf
        return abs(self.trimmed_ua / trim.TARGET_UA - 1) * 100


# transistor block benches

def mismatch_header(text, seed):
    lines = []
    for line in text.splitlines():
        if SEED_LINE.match(line):
            continue
        match = LIB_LINE.match(line)
        if match and not match.group(4).lower().endswith("_mismatch"):
            library = Path(match.group(2))
            section = match.group(4) + "_mismatch"
            if library.is_file() and re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$",
                                               library.read_text(errors="replace"),
                                               re.IGNORECASE | re.MULTILINE):
                line = f"{match.group(1)}{library}{match.group(3)}{section}"
        lines.append(line)
    if not any(LIB_LINE.match(line) and line.lower().rstrip().endswith("_mismatch")
               for line in lines):
        raise ModelError("the header has no library with a mismatch section")
    lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def pin_alters(code, vdda):
    levels = trim.pin_levels(code)
    return [f"alter v{pin.lower()} dc={vdda if levels[pin] else 0}" for pin in trim.PINS]


def block_deck(header, netlist, title, with_coefficients):
    lines = [
        title,
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vdda VDDA 0 {TRIM_VDDA_V}",
        *[f"v{pin.lower()} {pin} 0 0" for pin in trim.PINS],
        f"vtest TEST 0 {trim.TEST_VOLTAGE}",
        "",
        "Xref VDDA 0 VBP VBPC VBN VBNC reference",
        "Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac",
        "Xmir VDDA 0 IDAC VBNC VBPC BUS TEST VDDA 0 0 master_mirror",
        "",
        ".control",
    ]

    def point(name, code, vdda, temp):
        return [
            f"option temp={temp}",
            f"alter vdda dc={vdda}",
            *pin_alters(code, vdda),
            "op",
            f"let idac_{name} = {IDAC_PROBE} * 1e6",
            # current out of the TEST pin enters the tester's source at its positive node
            f"let test_{name} = i(vtest) * 1e6",
            f"print idac_{name} test_{name}",
        ]

    # codes at the trim point
    for code in BLOCK_CODES:
        lines += point(f"code{code}", code, TRIM_VDDA_V, TRIM_TEMP_C)

    # temperature and supply at the nominal code
    if with_coefficients:
        for index, temp in enumerate(TEMPERATURES_C):
            lines += point(f"temp{index}", trim.NOMINAL_CODE, TRIM_VDDA_V, temp)
        for index, vdda in enumerate(SUPPLIES_V):
            lines += point(f"supply{index}", trim.NOMINAL_CODE, vdda, TRIM_TEMP_C)

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def block_names(with_coefficients):
    points = [f"code{code}" for code in BLOCK_CODES]
    if with_coefficients:
        points += [f"temp{index}" for index in range(len(TEMPERATURES_C))]
        points += [f"supply{index}" for index in range(len(SUPPLIES_V))]
    return [f"{kind}_{point}" for point in points for kind in ("idac", "test")]


def parameters_from(figures, with_coefficients=True):
    base_ua = figures["idac_code0"]
    if not base_ua > 0:
        raise ModelError(f"no DAC current at code 0 ({base_ua} uA)")
    unit_ua = base_ua / trim.BASE_UNITS
    nominal_code = trim.NOMINAL_CODE
    parameters = {
        "reference_unit_ua": unit_ua,
        "trim_dac_base_units": float(trim.BASE_UNITS),
    }
    for bit, code in BIT_CODES.items():
        parameters[f"trim_dac_leg{bit}_units"] = (figures[f"idac_code{code}"] - base_ua) / unit_ua
    parameters["master_mirror_ratio"] = figures[f"test_code{nominal_code}"] / figures[f"idac_code{nominal_code}"]

    if with_coefficients:
        trim_point = figures[f"test_code{nominal_code}"]

        # quadratic through the two temperature ends and the trim point
        offsets = [temp - TRIM_TEMP_C for temp in TEMPERATURES_C]
        changes = [figures[f"test_temp{index}"] / trim_point - 1 for index in range(len(offsets))]
        linear, square = np.linalg.solve([[x, x * x] for x in offsets], changes)
        parameters["reference_temp_linear_per_k"] = float(linear)
        parameters["reference_temp_square_per_k2"] = float(square)

        low, high = (figures[f"test_supply{index}"] / trim_point for index in range(2))
        parameters["reference_supply_per_v"] = (high - low) / (SUPPLIES_V[1] - SUPPLIES_V[0])

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
    return parameters


def block_run(header_text, netlist, folder, name, with_coefficients):
    header = Path(folder) / f"{name}_header.spice"
    header.write_text(header_text)
    deck = block_deck(header, netlist, f"ISECOP master path, model parameters, {name}",
                      with_coefficients)
    log = ngspice.run(deck, folder, name)
    return parameters_from(ngspice.figures(log, block_names(with_coefficients)), with_coefficients)


def spread_from(samples):
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch runs are too few for a spread")
    units = np.array([sample["reference_unit_ua"] for sample in samples])
    ratios = np.array([sample["master_mirror_ratio"] for sample in samples])

    # A leg of n units, counted in units of base/56, varies by n + n^2/56 squared
    # unit sigmas, its own mismatch and that of the base leg. A leg that carries
    # no current shows no mismatch and is left out.
    per_leg = []
    for bit in LEG_BITS:
        legs = np.array([sample[f"trim_dac_leg{bit}_units"] for sample in samples])
        size = legs.mean()
        if size >= 0.5:
            per_leg.append(np.var(legs, ddof=1) / (size + size ** 2 / trim.BASE_UNITS))
    if not per_leg:
        raise ModelError("no DAC leg carries current in the mismatch runs")
    unit_variance = float(np.mean(per_leg))

    unit_current_variance = np.var(units / units.mean(), ddof=1)
    reference_variance = max(unit_current_variance - unit_variance / trim.BASE_UNITS, 0.0)
    spread = Spread(math.sqrt(unit_variance), math.sqrt(reference_variance),
                    float(np.std(ratios / ratios.mean(), ddof=1)))
    values = (spread.unit_sigma, spread.reference_sigma, spread.ratio_sigma)
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"mismatch spread is not finite: {spread}")
    if not any(values):
        raise ModelError("every mismatch run gave the same currents, so mismatch did not act")
    return spread


# model draws

def draw(seed, nominal, spread):
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal(2 + len(LEG_BITS) + 1)
    parameters = dict(nominal)
    parameters["reference_unit_ua"] = nominal["reference_unit_ua"] * (1 + spread.reference_sigma * normal[0])
    parameters["master_mirror_ratio"] = nominal["master_mirror_ratio"] * (1 + spread.ratio_sigma * normal[-1])

    # a leg of n units spreads by sqrt(n) unit sigmas
    names = ["trim_dac_base_units"] + [f"trim_dac_leg{bit}_units" for bit in LEG_BITS]
    for name, value in zip(names, normal[1:-1]):
        size = nominal[name]
        parameters[name] = size + spread.unit_sigma * math.sqrt(max(size, 0.0)) * value
    return parameters


def plusargs(parameters):
    return [f"+{name}={value:.12g}" for name, value in parameters.items()]


def compile_model(folder, root=Path(".")):
    sources = [Path(root) / source for source in MODEL_SOURCES]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing model source {source}")
    image = Path(folder) / "master_model.vvp"
    command = ["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image), *map(str, sources)]
    run_tool(command, Path(folder) / "iverilog.log")
    return image


def run_tool(command, log):
    return tools.run(command, log, ModelError)


def readings_from(output):
    try:
        values = ngspice.figures(output, [f"test_ua_code{code}" for code in CODES])
    except ngspice.SimulationError as error:
        raise ModelError(f"model output: {error}") from None
    return {code: values[f"test_ua_code{code}"] for code in CODES}


def model_readings(image, parameters, temp_c, vdda_v, log):
    command = ["vvp", "-n", str(image), f"+temp_c={temp_c}", f"+vdda_v={vdda_v}",
               *plusargs(parameters)]
    return readings_from(run_tool(command, log))


# trim on the model

def trim_draw(seed, readings):
    def read(code):
        return readings[code]

    try:
        result = trim.trim(read)
    except trim.ReadingRefused as error:
        return Outcome(seed, readings.get(trim.NOMINAL_CODE, math.nan), None, math.nan, False,
                       f"refused: {error}")
    return Outcome(seed, result.untrimmed_ua, result.code, result.trimmed_ua, result.passed,
                   result.message)


def yield_pct(outcomes):
    if not outcomes:
        raise ModelError("no draws")
    return 100.0 * sum(outcome.passed for outcome in outcomes) / len(outcomes)


def worst_error_pct(outcomes):
    errors = [outcome.trimmed_error_pct for outcome in outcomes if outcome.code is not None]
    return max(errors) if errors else None


def miss_lines(outcomes):
    return [f"miss: draw seed {outcome.seed}, code {'none' if outcome.code is None else outcome.code}, "
            f"error {outcome.trimmed_error_pct:.3f}%, {outcome.message}"
            for outcome in outcomes if not outcome.passed]


# command bench

def master_parameters(header_text, netlist, folder):
    nominal = block_run(header_text, netlist, folder, "nominal", True)
    samples = [block_run(mismatch_header(header_text, seed), netlist, folder, f"mismatch{seed}", False)
               for seed in MISMATCH_SEEDS]
    return nominal, spread_from(samples)


def bench():
    # the block runs and the model sit at the trim point, so another corner point is refused
    for name, value in (("SIGNOFF_TEMP", TRIM_TEMP_C), ("SIGNOFF_VDD", TRIM_VDDA_V)):
        if name in os.environ and float(os.environ[name]) != value:
            raise ModelError(f"{name} is {os.environ[name]}, but the trim runs at {value}")
    header, netlist, folder = ngspice.bench_environment()

    nominal, spread = master_parameters(header.read_text(), netlist, folder)
    for name, value in nominal.items():
        print(f"{name} = {value:.6g}")
    print(f"unit_sigma_pct = {spread.unit_sigma * 100:.4f}")
    print(f"reference_sigma_pct = {spread.reference_sigma * 100:.4f}")
    print(f"ratio_sigma_pct = {spread.ratio_sigma * 100:.4f}")

    image = compile_model(folder)
    log = folder / "model_draw.log"
    outcomes = []
    for seed in DRAW_SEEDS:
        readings = model_readings(image, draw(seed, nominal, spread), TRIM_TEMP_C, TRIM_VDDA_V, log)
        outcomes.append(trim_draw(seed, readings))

    untrimmed = np.array([outcome.untrimmed_ua for outcome in outcomes])
    print(f"untrimmed_mean_error_pct = {(untrimmed.mean() / trim.TARGET_UA - 1) * 100:.4f}")
    print(f"untrimmed_sigma_pct = {untrimmed.std(ddof=1) / untrimmed.mean() * 100:.4f}")
    worst = worst_error_pct(outcomes)
    if worst is not None:
        print(f"worst_trimmed_error_pct = {worst:.4f}")
    for line in miss_lines(outcomes):
        print(line, file=sys.stderr)
    print(f"misses = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"yield_pct = {yield_pct(outcomes):.2f}")
    return 0


def main():
    try:
        return bench()
    except (ModelError, trim.TrimError, ngspice.SimulationError) as error:
        print(f"model_trim: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
