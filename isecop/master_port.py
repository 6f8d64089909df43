import argparse
import sys
from pathlib import Path

from isecop import ngspice

# the locked corners, as in signoff/isecop.limits.toml
CORNERS = {"tt": ("tt", 3.3, 27, "typ", "typ"), "ss": ("ss", 2.7, -40, "wcs", "wcs"),
           "ff": ("ff", 3.6, 85, "bcs", "bcs")}
BLOCKS = ("reference", "trim_dac", "master_mirror", "memory_cell")
FREQUENCIES = (1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7)
HOLD_OHM = 1e5

# master path at code 14 with PARK low, so the keeper is open as while a cell samples
MASTER_PATH = """
Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC 0 VDDA VDDA VDDA 0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA 0 master_mirror
VDDA VDDA 0 {vdd}
VTEST TEST 0 1.0
XWVBP VBP 0 cparasitic c=50f
XWVBPC VBPC 0 cparasitic c=50f
XWVBN VBN 0 cparasitic c=50f
XWVBNC VBNC 0 cparasitic c=50f
"""

# BUS where a sampling cell holds it
SAMPLING = """
Xcell VDDA 0 VBP BUS OUT VDDA 0 VDDA 0 0 VDDA memory_cell
VOUT OUT 0 1.5
.control
op
let vbus = v(bus)
let master_ua = @n.xcell.xcore.xmm.nsg13_hv_nmos[ids] * 1e6
echo "bus_v = $&vbus"
echo "master_ua = $&master_ua"
.endc
.end
"""

# BUS held at that voltage: its admittance, and its short-circuit current
# noise through a noiseless resistor far below the output resistance
PORT = """
VBUS BUSS 0 DC {bus_v} AC 1
RHOLD BUSS BUS {hold} noisy=0
.control
ac dec 10 1k 100meg
let y = i(vbus)
let conductance = real(y)
let susceptance = imag(y)
meas ac g_1k find conductance at=1k
meas ac b_1m find susceptance at=1meg
let rout = abs(1 / g_1k - {hold})
let cout_ff = abs(b_1m) / (2 * pi * 1e6) * 1e15
echo "rout_gohm = $&rout"
echo "cout_ff = $&cout_ff"
noise v(BUS) VBUS dec 1 1 10meg
setplot noise1
let density = onoise_spectrum * onoise_spectrum / ({hold} * {hold})
{prints}
.endc
.end
"""


def cells(root):
    return "\n".join(f".include {Path(root, 'spice', block + '.spice').resolve()}" for block in BLOCKS)


def corner_figures(corner, root=".", build="build/master_port"):
    process, vdd, temp, res, cap = CORNERS[corner]
    head = ngspice.header(process, vdd, temp, res, cap)
    options = ".option method=gear reltol=1e-4 rshunt=1e12"
    folder = Path(build) / corner

    text = "\n".join([f"* master path into a sampling cell, {corner}", head, cells(root), options,
                      MASTER_PATH, SAMPLING])
    point = ngspice.figures(ngspice.run(text, folder, "sampling"), ["bus_v", "master_ua"])

    prints = "\n".join(f"let n{index} = density[{index}]\nlet f{index} = real(frequency[{index}])\n"
                       f"echo \"density_{index} = $&n{index}\"\necho \"frequency_{index} = $&f{index}\""
                       for index in range(len(FREQUENCIES)))
    port = PORT.format(bus_v=point["bus_v"], hold=HOLD_OHM, prints=prints)
    text = "\n".join([f"* master port at BUS, {corner}", head, cells(root), options, MASTER_PATH, port])
    names = ["rout_gohm", "cout_ff", *[f"density_{index}" for index in range(len(FREQUENCIES))]]
    log = ngspice.run(text, folder, "port")
    values = ngspice.figures(log, names)
    steps = ngspice.figures(log, [f"frequency_{index}" for index in range(len(FREQUENCIES))])
    for index, frequency in enumerate(FREQUENCIES):
        if abs(steps[f"frequency_{index}"] / frequency - 1) > 1e-6:
            raise ngspice.SimulationError(f"noise point {index} at {steps[f'frequency_{index}']:g} Hz, "
                                          f"not {frequency:g}")
    values["rout_gohm"] /= 1e9
    return {**point, **values}


def table_text(results):
    lines = ["MASTER_NOISE = {"]
    for corner, values in results.items():
        points = ", ".join(f"({frequency:g}, {values[f'density_{index}']:.6e})"
                           for index, frequency in enumerate(FREQUENCIES))
        lines.append(f"    \"{corner}\": ({values['master_ua']:.6g}, ({points})),")
    lines.append("}")
    lines.append("")
    for corner, values in results.items():
        lines.append(f"* {corner} {values['rout_gohm']:.3g} GOhm {values['cout_ff']:.3g} fF, "
                     f"BUS at {values['bus_v']:.4g} V, master {values['master_ua']:.4g} uA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isecop.master_port",
                                     description="the master's output impedance and current noise at BUS")
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        results = {corner: corner_figures(corner) for corner in args.corner or CORNERS}
    except ngspice.SimulationError as error:
        print(f"master_port: {error}", file=sys.stderr)
        return 1
    print(table_text(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
