import os
import re
import sys
from pathlib import Path

from isecop import tools

TESTBENCH = Path("tb/sequencer_reset_tb.sv")
TOP = "sequencer_reset_tb"
RTL = Path("rtl/sequencer.sv")
POWERUP_BENCH = Path("tb/sequencer_powerup_tb.sv")
POWERUP_TOP = "sequencer_powerup_tb"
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
    "memory_cell_bus_gap_ns": 26,
}
NETLIST = Path("build/sequencer/sequencer.v")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
VIEWS = ("rtl", "netlist")
RESULT = re.compile(r"unknown outputs: (\d+) in reset, (\d+) after release")
BENCH_RESULT = re.compile(r"logic bench: (\d+) checks, (\d+) failures")
POWERUP_RESULT = re.compile(r"power-up states: (\d+) checked, (\d+) failing")
# SAMPLE, pointer, TEST and DRIVE in every state
POWERUP_STATES = 1 << 16

# the value that the power-up bench loads into each flop of the netlist, by the net on its Q
FLOP_STATES = {
    "SAMPLE": "sample_state",
    "pointer": "pointer_state",
    "DRIVE": "drive_state",
    "TEST": "test_state",
    "reset_meta": "1'b1",
    "reset_n": "1'b1",
    "test_meta": "1'b0",
    "test_sync": "1'b0",
}
FLOP_BITS = {"SAMPLE": 8, "pointer": 3, "DRIVE": 4}
FLOP = re.compile(r"^\s*(sg13g2_dfrbp\w*)\s+(\\\S+\s|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
SEQUENTIAL = re.compile(r"^\s*(sg13g2_s?d[fl]\w*)\s", re.MULTILINE)
FLOP_OUTPUT = re.compile(r"\.Q\(\s*(\\\S+\s|[\w\[\]]+)\s*\)")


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


# the value forced on the data input of each flop, in flop order
def flop_loads(netlist):
    flops = FLOP.findall(netlist)
    if len(flops) != len(SEQUENTIAL.findall(netlist)):
        raise LogicError(f"{NETLIST} holds flops or latches other than sg13g2_dfrbp, "
                         "which the power-up bench cannot load")
    wanted = {(name, bit) for name in FLOP_STATES for bit in range(FLOP_BITS.get(name, 1))}
    loads = {}
    for kind, instance, pins in flops:
        output = FLOP_OUTPUT.search(pins)
        if not output:
            raise LogicError(f"{kind} {instance.strip()} has no Q connection in {NETLIST}")
        net = output[1].strip().lstrip("\\")
        match = re.fullmatch(r"(\w+?)(?:\[(\d+)\])?", net)
        if not match or match[1] not in FLOP_STATES:
            raise LogicError(f"{kind} {instance.strip()} drives {net}, which the power-up bench cannot load")
        name, bit = match[1], int(match[2] or 0)
        if (name, bit) in loads or (name, bit) not in wanted:
            raise LogicError(f"{net} of {NETLIST} is not one flop of the power-up state")
        value = FLOP_STATES[name]
        if name in FLOP_BITS:
            value += f"[{bit}]"
        # an escaped name ends at white space
        instance = instance.strip() + (" " if instance.startswith("\\") else "")
        loads[name, bit] = (instance, value)
    missing = sorted(f"{name}[{bit}]" for name, bit in wanted - set(loads))
    if missing:
        raise LogicError(f"{NETLIST} has no flop for {', '.join(missing)}")
    return [loads[key] for key in sorted(loads)]


def write_flop_loads(netlist, path):
    loads = flop_loads(netlist)
    lines = ["task automatic force_data();"]
    lines += [f"    force dut.{instance}.D = {value};" for instance, value in loads]
    lines += ["endtask", "", "task automatic release_data();"]
    lines += [f"    release dut.{instance}.D;" for instance, _ in loads]
    lines += ["endtask", ""]
    path.write_text("\n".join(lines))


def parse_powerup(output, view):
    found = [match for match in map(POWERUP_RESULT.fullmatch, output.splitlines()) if match]
    if len(found) != 1:
        raise LogicError(f"the {view} power-up bench gave {len(found)} result lines, not one")
    checked, failing = int(found[0][1]), int(found[0][2])
    if checked != POWERUP_STATES:
        raise LogicError(f"the {view} power-up bench checked {checked} states, not {POWERUP_STATES}")
    return failing


def powerup(view, folder):
    files = [POWERUP_BENCH, *sources(view)]
    for path in files:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    options = []
    if view == "netlist":
        write_flop_loads(NETLIST.read_text(), folder / "sequencer_flops.svh")
        options = ["-DNETLIST", "-I", str(folder)]
    image = folder / f"powerup_{view}.vvp"
    run(["iverilog", "-g2012", *options, "-s", POWERUP_TOP, "-o", str(image), *map(str, files)],
        folder / f"powerup_{view}_iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / f"powerup_{view}.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{view}: {line}", file=sys.stderr)
    return parse_powerup(output, view)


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

        for view in VIEWS:
            failing = powerup(view, folder)
            print(f"{view}: {failing} of {POWERUP_STATES} power-up states fail", file=sys.stderr)
            failures += failing
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"reset_unknowns = {total}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
