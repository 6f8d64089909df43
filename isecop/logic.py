import os
import re
import sys
from pathlib import Path

from isecop import tools

TESTBENCH = Path("tb/sequencer_reset_tb.sv")
TOP = "sequencer_reset_tb"
RTL = Path("rtl/sequencer.sv")
LOGIC_BENCH = Path("tb/logic_tb.sv")
LOGIC_TOP = "logic_tb"
MODEL = tuple(Path("model") / f"{name}.sv" for name in
              ("isecop", "reference", "trim_dac", "master_mirror", "copier_bank", "memory_cell"))
# The logic bench runs the model without copy errors, so that every current
# it checks is the master itself or nothing.
IDEAL_MODEL = {
    "reference_unit_ua": 1 / 70,
    "reference_temp_linear_per_k": 0,
    "reference_temp_square_per_k2": 0,
    "reference_supply_per_v": 0,
    "trim_dac_base_units": 56,
    "trim_dac_leg4_units": 16,
    "trim_dac_leg3_units": 8,
    "trim_dac_leg2_units": 4,
    "trim_dac_leg1_units": 2,
    "trim_dac_leg0_units": 1,
    "master_mirror_ratio": 1,
    "memory_cell_injection": 0,
    "memory_cell_first_injection": 0,
    "memory_cell_twin_kick": 0,
    "memory_cell_conductance_per_v": 0,
    "memory_cell_bus_v": 1.5,
    "memory_cell_droop_ua_per_us": 0,
    "memory_cell_glitch_fc": 0,
}
NETLIST = Path("build/sequencer/sequencer.v")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
VIEWS = ("rtl", "netlist")
RESULT = re.compile(r"unknown outputs: (\d+) in reset, (\d+) after release")
BENCH_RESULT = re.compile(r"logic bench: (\d+) checks, (\d+) failures")


class LogicError(Exception):
    pass


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the cell models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in CELL_MODELS]


def sources(view):
    if view == "rtl":
        files = [RTL]
    else:
        files = [NETLIST, *cell_models()]
    for path in [TESTBENCH, *files]:
        if not path.is_file():
            hint = " (make sequencer)" if path == NETLIST else ""
            raise LogicError(f"{path} is missing{hint}")
    return files


def run(command, log):
    return tools.run(command, log, LogicError)


def parse(output, view):
    found = [match for match in map(RESULT.fullmatch, output.splitlines()) if match]
    if len(found) != 1:
        raise LogicError(f"the {view} simulation gave {len(found)} result lines, not one")
    return int(found[0][1]), int(found[0][2])


def simulate(view, folder):
    files = sources(view)
    image = folder / f"reset_{view}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(TESTBENCH), *map(str, files)],
        folder / f"reset_{view}_iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / f"reset_{view}.log")
    return parse(output, view)


def parse_bench(output):
    found = [match for match in map(BENCH_RESULT.fullmatch, output.splitlines()) if match]
    if len(found) != 1:
        raise LogicError(f"the logic bench gave {len(found)} result lines, not one")
    checks, failures = int(found[0][1]), int(found[0][2])
    if checks == 0:
        raise LogicError("the logic bench made no checks")
    return failures


def bench(folder):
    files = [LOGIC_BENCH, RTL, *MODEL]
    for path in files:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    image = folder / "logic_bench.vvp"
    run(["iverilog", "-g2012", "-s", LOGIC_TOP, "-o", str(image), *map(str, files)],
        folder / "logic_bench_iverilog.log")
    arguments = [f"+{name}={value!r}" for name, value in IDEAL_MODEL.items()]
    output = run(["vvp", "-n", str(image), *arguments], folder / "logic_bench.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return parse_bench(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for view in VIEWS:
            in_reset, after_release = simulate(view, folder)
            print(f"{view}: {in_reset} unknown outputs in reset, {after_release} after release",
                  file=sys.stderr)
            total += in_reset + after_release

        failures = bench(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"reset_unknowns = {total}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
