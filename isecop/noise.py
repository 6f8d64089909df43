import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from isecop import ngspice

CELLS_LINE = ".include cells.spice"
MEMORY_CELL = Path("spice/memory_cell.spice")

FIXTURE = """
* sampling cell with its own master path, code 14
Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC 0 VDDA VDDA VDDA 0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA 0 master_mirror
Xcell VDDA 0 VBP BUS OUT VDDA 0 VDDA 0 0 VDDA memory_cell
VDDA VDDA 0 {vdd}
VTEST TEST 0 DC 1.0 AC 1
VOUT OUT 0 {vload}
XWBUS BUS 0 cparasitic c=100f
"""

# The bank's bench holds no master path, so its sampling cell is fed as in that
# bench, and the master's own noise enters from the table below.
BANK_FIXTURE = """
* sampling cell fed from the bank bench's master source
Xcell VDDA 0 VBP BUS OUT VDDA 0 VDDA 0 0 VDDA memory_cell
VDDA VDDA 0 {vdd}
IBP VBP 0 1u
XMBP VBP VBP VDDA VDDA sg13_hv_pmos w=70u l=70u ng=70
XWVBP VBP 0 cparasitic c=50f
IMASTER VDDA BUS DC {imaster} AC 1
RMASTER VDDA BUS {rbus}
XCMASTER BUS 0 cparasitic c={cbus}
VOUT OUT 0 {vload}
XWBUS BUS 0 cparasitic c=100f
"""

TRANSFER = "transfer.txt"

BANK_CONTROL = f"""
.control
noise v(Xcell.G) IMASTER dec 20 1 10g 1
print all
setplot noise1
let transfer = (onoise_spectrum / inoise_spectrum)^2
set wr_vecnames
wrdata {TRANSFER} transfer
op
let gmid = @n.xcell.xcore.xmm.nsg13_hv_nmos[gm] / @n.xcell.xcore.xmm.nsg13_hv_nmos[ids]
let cell_ua = @n.xcell.xcore.xmm.nsg13_hv_nmos[ids] * 1e6
echo "memory_gmid = $&gmid"
echo "memory_ua = $&cell_ua"
.endc
.end
"""

# Short-circuit current noise of the master at BUS, A^2/Hz at code 14, from
# .noise of reference, trim DAC and master_mirror.spice with the keeper open and
# BUS held at a sampling cell's voltage through a noiseless 100 kOhm. The master
# at code 14 is the first value, in uA; the spectrum is scaled to the cell's
# current, so the master keeps its relative noise. Written by
# python3 -m isecop.master_port, which also gives tb/bank.sp its port values.
MASTER_NOISE = {
    "tt": (1.00206, ((1, 1.033310e-20), (10, 1.006620e-21), (100, 1.001020e-22), (1000, 1.126700e-23),
                     (10000, 1.964490e-24), (100000, 2.346900e-25), (1e+06, 1.106150e-25), (1e+07, 1.232490e-25))),
    "ss": (0.753616, ((1, 7.035550e-21), (10, 6.859800e-22), (100, 6.834350e-23), (1000, 7.782070e-24),
                      (10000, 1.384650e-24), (100000, 1.550130e-25), (1e+06, 8.231560e-26), (1e+07, 9.224700e-26))),
    "ff": (1.30527, ((1, 1.405120e-20), (10, 1.365740e-21), (100, 1.354990e-22), (1000, 1.514450e-23),
                     (10000, 2.616430e-24), (100000, 3.437590e-25), (1e+06, 1.408640e-25), (1e+07, 1.554430e-25))),
}

CONTROL = """
.control
noise v(Xcell.G) VTEST dec 20 1 10g 1
print all
op
let gmid = @n.xcell.xcore.xmm.nsg13_hv_nmos[gm] / @n.xcell.xcore.xmm.nsg13_hv_nmos[ids]
echo "memory_gmid = $&gmid"
.endc
.end
"""

# the reference's rppd, an r3_cmc device inside the kit's subcircuit
RESISTOR = "n.xref.xrs.nr1"

# integrated output noise of one generator, in volts rms; some names hold spaces.
# ngspice's own sum over an OSDI device's generators is wrong (tens of kV), so a
# device is summed here from its generators.
PART_LINE = re.compile(r"^onoise_total_(\S.*?)\s*=\s*(\S+)\s*$")


def noise_deck(run_deck, fixture=FIXTURE, control=CONTROL):
    lines = run_deck.splitlines()
    if CELLS_LINE not in lines:
        raise ValueError(f"no '{CELLS_LINE}' line in the run deck")
    header = lines[:lines.index(CELLS_LINE) + 1]
    params = [line for line in lines[lines.index(CELLS_LINE):] if line.startswith(".param")]
    return "\n".join(["* sampled noise of a memory cell"] + header[1:] + [".param vload=1.5"]
                     + params + [fixture, control])


def cell_includes(cells_text, memory_cell=MEMORY_CELL):
    # the sampling cell is the schematic one, also when the run holds the bank extracted
    if any(line.lower().startswith(".subckt memory_cell ") for line in cells_text.splitlines()):
        return []
    if not memory_cell.is_file():
        raise ValueError(f"no memory_cell in the run and no {memory_cell}")
    return [f".include {memory_cell.resolve()}"]


def noise_parts(log_text):
    parts = {}
    for line in log_text.splitlines():
        match = PART_LINE.match(line)
        if match:
            try:
                parts[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled noise line: {line.strip()}") from None
    return parts


def resistor_noise(parts, total, device=RESISTOR):
    prefix = device + "_"
    own = {name[len(prefix):]: value for name, value in parts.items() if name.startswith(prefix)}
    if not own:
        raise ValueError(f"no noise of {device} in the noise analysis")
    if not all(math.isfinite(value) and value >= 0 for value in own.values()):
        raise ValueError(f"noise of {device} is not a magnitude")
    thermal = math.sqrt(sum(value ** 2 for name, value in own.items() if "thermal" in name))
    whole = math.sqrt(sum(value ** 2 for value in own.values()))
    if not thermal > 0:
        raise ValueError(f"{device} makes no thermal noise")
    if not whole <= total:
        raise ValueError(f"noise of {device} exceeds the total on the gate")
    return thermal, whole


def gate_to_percent(volts, gmid):
    return 3 * gmid * volts * 100


def copy_error(transient_pct, noise_pct):
    for name, value in (("transient", transient_pct), ("noise", noise_pct)):
        if not value >= 0:
            raise ValueError(f"{name} error {value} is not a magnitude")
    return transient_pct + noise_pct


def read_transfer(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", "transfer"]:
        raise ValueError("the transfer record has no 'frequency transfer' header")
    try:
        rows = [(float(frequency), float(gain)) for frequency, gain in lines[1:]]
    except ValueError:
        raise ValueError("garbled line in the transfer record") from None
    if len(rows) < 2:
        raise ValueError("the transfer record holds fewer than two frequencies")
    frequencies, gains = (np.array(column) for column in zip(*rows))
    if not (np.all(np.isfinite(gains)) and np.all(gains >= 0)):
        raise ValueError("the transfer is not a squared magnitude")
    if not np.all(np.diff(frequencies) > 0):
        raise ValueError("the transfer's frequencies do not rise")
    return frequencies, gains


def master_spectrum(corner, frequencies, master_ua, table=MASTER_NOISE):
    if corner not in table:
        raise ValueError(f"no master noise for the corner {corner}")
    measured_ua, points = table[corner]
    known, density = (np.log10(np.array(column, dtype=float)) for column in zip(*points))
    # log-log between the table's points, flat beyond its ends
    spectrum = 10 ** np.interp(np.log10(frequencies), known, density)
    return spectrum * (master_ua / measured_ua) ** 2


def master_gate_noise(frequencies, gains, spectrum):
    # volts rms on the gate from the master's current noise at BUS
    return math.sqrt(np.trapezoid(spectrum * gains, frequencies))


def bank_main(folder):
    transient = ngspice.figures((folder / "run.log").read_text(errors="replace"),
                                ["copy_error_transient_pct"])["copy_error_transient_pct"]
    deck = noise_deck((folder / "run.sp").read_text(), BANK_FIXTURE, BANK_CONTROL)
    cells = folder / "cells.spice"
    includes = [f".include {cells}"] + cell_includes(cells.read_text())
    deck = deck.replace(CELLS_LINE, "\n".join(includes))
    noise_folder = folder / "noise"
    log = ngspice.run(deck, noise_folder, "noise")
    values = ngspice.figures(log, ["onoise_total", "memory_gmid", "memory_ua"])
    frequencies, gains = read_transfer((noise_folder / TRANSFER).read_text())
    spectrum = master_spectrum(os.environ["SIGNOFF_CORNER"], frequencies, values["memory_ua"])
    master = master_gate_noise(frequencies, gains, spectrum)
    cell, gmid = values["onoise_total"], values["memory_gmid"]
    noise = gate_to_percent(math.hypot(cell, master), gmid)

    print(f"noise_cell_pct = {gate_to_percent(cell, gmid):.6g}")
    print(f"noise_master_pct = {gate_to_percent(master, gmid):.6g}")
    print(f"copy_error_noise_estimate_pct = {noise:.6g}")
    print(f"copy_error_pct = {copy_error(transient, noise):.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if sys.argv[1:] == ["bank"]:
        return bank_main(folder)
    transient = ngspice.figures((folder / "run.log").read_text(errors="replace"),
                                ["copy_error_transient_pct"])["copy_error_transient_pct"]
    deck = noise_deck((folder / "run.sp").read_text())
    cells = folder / "cells.spice"
    includes = [f".include {cells}"] + cell_includes(cells.read_text())
    deck = deck.replace(CELLS_LINE, "\n".join(includes))
    log = ngspice.run(deck, folder / "noise", "noise")
    values = ngspice.figures(log, ["onoise_total", "memory_gmid"])
    total, gmid = values["onoise_total"], values["memory_gmid"]
    thermal, whole = resistor_noise(noise_parts(log), total)
    noise = gate_to_percent(total, gmid)
    without = gate_to_percent(math.sqrt(total ** 2 - whole ** 2), gmid)

    print(f"noise_rppd_thermal_pct = {gate_to_percent(thermal, gmid):.6g}")
    print(f"noise_without_rppd_pct = {without:.6g}")
    print(f"copy_error_noise_estimate_pct = {noise:.6g}")
    print(f"copy_error_pct = {copy_error(transient, noise):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, ngspice.SimulationError) as error:
        sys.exit(f"noise estimate: {error}")
