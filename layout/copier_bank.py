import os
import subprocess
import sys
from pathlib import Path

OUT = Path("build/layout")
PITCH = 58.0
CELLS = ["A0", "B0", "A1", "B1", "A2", "B2", "A3", "B3"]
PHASES = ["PG", "PG_N", "PB", "PB_N", "PO", "PO_N"]

ACTIV, POLY, CONT, PSD, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOP_VIA1, TOP_METAL1 = (125, 0), (126, 0)

# kit pcells, sizes as in spice/copier_bank.spice
PCELLS = {
    # gmid nmos L=7.5 table
    "memory": ("nmosHV", 1.0, 7.5),
    # switch table, nmos L 0.45
    "switch": ("nmosHV", 0.6, 0.45),
    "dummy": ("nmosHV", 0.3, 0.45),
    # gmid nmos L=1.0 table
    "cascode": ("nmosHV", 2.0, 1.0),
    "amplifier": ("nmosHV", 0.6, 1.0),
    # switch table, tgate L 0.6/0.5
    "tgate_n": ("nmosHV", 1.0, 0.6),
    "tgate_p": ("pmosHV", 2.0, 0.5),
    # gmid pmos L=10.0 table
    "load": ("pmosHV", 2.0, 10.0),
    # 2025 um2 and 64 um2 of cmim
    "hold_cap": ("cmim", 45.0, 45.0),
    "loop_cap": ("cmim", 8.0, 8.0),
}

# device row: pcell, x of its active area, left, gate and right nets
DEVICE_Y = 4.0
DEVICES = [
    ("memory", 1.4, "VSS", "G", "D"),
    ("switch", 10.5, "X", "PG", "G"),
    ("dummy", 12.3, "G", "PG_N", "G"),
    ("cascode", 14.3, "D", "R", "X"),
    ("amplifier", 17.0, "VSS", "D", "R"),
    ("tgate_n", 19.8, "BUS", "PB", "X"),
    ("tgate_n", 22.0, "OUT", "PO", "X"),
    ("tgate_p", 25.3, "BUS", "PB_N", "X"),
    ("tgate_p", 27.3, "OUT", "PO_N", "X"),
    ("load", 29.3, "VDDA", "VBP", "R"),
]
NTAP_X = 41.0
WELL_SPAN = (24.3, 43.0)

# horizontal metal3 tracks; local ones stay inside a cell, and G stays away from X and BUS
TRACKS = {"G": 9.5, "D": 10.3, "X": 11.1, "R": 11.9, "BUS": 13.5,
          "OUT0": 15.1, "OUT1": 16.7, "OUT2": 18.3, "OUT3": 19.9,
          "VBP": 21.5, "VDDA": 22.5, "VSS": 24.2}
# A VSS track runs between BUS, each output and VBP. Side by side at 0.8 um
# pitch two of them shared 38 fF along the bank, enough for a 1 V/us step on
# one output to take 3.8 % from its neighbour, and for VBP to carry VDDA
# ripple into OUT3.
SHIELDS = [12.7, 14.3, 15.9, 17.5, 19.1, 20.7]
WIDE = {"VDDA": 1.0, "VSS": 1.0}
CAP_Y = 25.8
HOLD_X, LOOP_X = 1.2, 48.6
HOLD_TAP, LOOP_TAP = 7.5, 52.6


def write_pcells(path):
    import klayout.db as db

    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, width, length) in PCELLS.items():
        cell = layout.create_cell(name)
        variant = layout.create_cell(pcell, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(-1, True)
    layout.write(str(path))


def main():
    import gdstk

    OUT.mkdir(parents=True, exist_ok=True)
    pcells = OUT / "pcells.gds"
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--pcells", str(pcells)], check=True)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(pcells)).cells}

    library = gdstk.Library()
    cell = library.new_cell("copier_cell")
    top = library.new_cell("copier_bank")
    library.add(*kit.values())

    def box(target, layer, x0, y0, x1, y1):
        target.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(target, layer, x, y, size):
        box(target, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(target, layers, x, y):
        for layer in layers:
            square(target, layer, x, y, 0.19 if layer in (V1, V2, V3, V4) else 0.3)

    def vertical(x, y0, y1):
        box(cell, M2, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)

    track_ends = {}
    phase_x = {}
    out_x = []

    def terminal(net, x, y):
        via(cell, (M1, V1, M2), x, y)
        if net in PHASES:
            vertical(x, y, 0.15)
            phase_x[net] = x
        elif net == "OUT":
            vertical(x, y, max(TRACKS[f"OUT{index}"] for index in range(4)))
            out_x.append(x)
        else:
            vertical(x, y, TRACKS[net])
            via(cell, (V2,), x, TRACKS[net])
            track_ends.setdefault(net, []).append(x)

    # devices
    for name, x, left, gate, right in DEVICES:
        _, width, length = PCELLS[name]
        cell.add(gdstk.Reference(kit[name], (x, DEVICE_Y)))
        gate_x = x + 0.34 + length / 2
        box(cell, POLY, x + 0.34, DEVICE_Y - 0.6, x + 0.34 + length, DEVICE_Y - 0.18)
        square(cell, CONT, gate_x, DEVICE_Y - 0.39, 0.16)
        terminal(gate, gate_x, DEVICE_Y - 0.39)
        for net, strip in ((left, x + 0.15), (right, x + length + 0.53)):
            top_y = DEVICE_Y + width
            box(cell, M1, strip - 0.08, top_y - 0.1, strip + 0.08, top_y + 0.1)
            # the switch's X riser steps away from its G riser, 0.5 fF less on the hold node
            step = -0.6 if (name, net) == ("switch", "X") else 0.0
            box(cell, M1, strip + min(step, 0) - 0.15, top_y + 0.05, strip + 0.15, top_y + 0.35)
            terminal(net, strip + step, top_y + 0.2)

    # wells, implant and thick oxide
    box(cell, NWELL, WELL_SPAN[0], DEVICE_Y - 1.0, WELL_SPAN[1], DEVICE_Y + 3.0)
    pmos = [(x, x + PCELLS[name][2] + 0.68) for name, x, *_ in DEVICES if PCELLS[name][0] == "pmosHV"]
    box(cell, PSD, pmos[0][0] - 0.18, DEVICE_Y - 0.4, pmos[-1][1] + 0.18, DEVICE_Y + 2.4)
    box(cell, THICK_OXIDE, 0, 0.7, PITCH, 8.8)

    # well tap
    box(cell, ACTIV, NTAP_X, DEVICE_Y, NTAP_X + 1.0, DEVICE_Y + 1.0)
    for dx in (0.25, 0.59):
        for dy in (0.25, 0.59):
            box(cell, CONT, NTAP_X + dx, DEVICE_Y + dy, NTAP_X + dx + 0.16, DEVICE_Y + dy + 0.16)
    box(cell, M1, NTAP_X + 0.15, DEVICE_Y + 0.15, NTAP_X + 0.85, DEVICE_Y + 0.85)
    terminal("VDDA", NTAP_X + 0.5, DEVICE_Y + 0.5)

    # substrate tap along the cell
    box(cell, ACTIV, 0.3, 1.3, PITCH - 0.3, 1.8)
    box(cell, PSD, 0, 1.1, PITCH, 2.0)
    box(cell, M1, 0.3, 1.35, PITCH - 0.3, 1.75)
    for index in range(28):
        square(cell, CONT, 1.0 + 2.0 * index, 1.55, 0.16)
    terminal("VSS", 0.6, 1.55)
    for y in SHIELDS:
        square(cell, V2, 0.6, y, 0.19)

    # local tracks
    for net, xs in track_ends.items():
        if net in ("G", "R"):
            xs.append(HOLD_TAP if net == "G" else LOOP_TAP)
        if net not in ("BUS", "VBP", "VDDA", "VSS"):
            y = TRACKS[net]
            box(cell, M3, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)

    # capacitors, top plates reached from the G and R tracks
    cell.add(gdstk.Reference(kit["hold_cap"], (HOLD_X, CAP_Y)))
    cell.add(gdstk.Reference(kit["loop_cap"], (LOOP_X, CAP_Y)))
    for x, net, plate_y in ((HOLD_TAP, "G", CAP_Y + 0.6), (LOOP_TAP, "R", CAP_Y + 0.4)):
        y = TRACKS[net]
        square(cell, V3, x, y, 0.19)
        square(cell, M4, x, y, 0.62)
        square(cell, V4, x, y, 0.19)
        square(cell, M5, x, y, 0.62)
        square(cell, TOP_VIA1, x, y, 0.42)
        box(cell, TOP_METAL1, x - 0.82, y - 0.82, x + 0.82, plate_y)

    # metal4 on VSS between the hold node's strap and the tracks below it
    box(cell, M4, HOLD_TAP - 0.82, TRACKS["G"] + 0.6, HOLD_TAP + 0.82, TRACKS["VSS"])

    # bank
    length = PITCH * len(CELLS)
    for index, name in enumerate(CELLS):
        x0 = index * PITCH
        top.add(gdstk.Reference(cell, (x0, 0)))
        out = "OUT" + name[1]
        for x in out_x:
            square(top, V2, x0 + x, TRACKS[out], 0.19)
        for phase in PHASES:
            x = x0 + phase_x[phase]
            box(top, (10, 2), x - 0.15, 0, x + 0.15, 0.5)
            top.add(gdstk.Label(f"{phase[:2]}_{name}{phase[2:]}", (x, 0.25), layer=10, texttype=2))

    # tracks along the bank; VSS also takes the bottom plates on metal5
    for net in ("BUS", "OUT0", "OUT1", "OUT2", "OUT3", "VBP", "VDDA", "VSS"):
        y, half = TRACKS[net], WIDE.get(net, 0.3) / 2
        box(top, M3, 0, y - half, length, y + half)
        box(top, (30, 2), 0, y - half, 1.0, y + half)
        top.add(gdstk.Label(net, (0.5, y), layer=30, texttype=2))
    for y in SHIELDS:
        box(top, M3, 0, y - 0.15, length, y + 0.15)
    y = TRACKS["VSS"]
    box(top, M4, 0, y - 0.5, length, y + 0.5)
    box(top, M5, 0, y - 0.5, length, CAP_Y - 0.5)
    for index in range(int(length / 2)):
        square(top, V3, 1.0 + 2.0 * index, y, 0.19)
        square(top, V4, 1.0 + 2.0 * index, y, 0.19)

    library.write_gds(str(OUT / "copier_bank.gds"))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--pcells"]:
        write_pcells(sys.argv[2])
    else:
        main()
