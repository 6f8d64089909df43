import argparse
import re
import sys
from pathlib import Path

from isecop import model

DECK = Path("tb/ripple.sp")
FIRST_SLOT_S = 10e-6
SLOTS = 12
BEGIN = "* phase lines, written by python3 -m isecop.ripple_phases"
END = "* end of the phase lines"


def schedule(slots=SLOTS):
    rows = []
    for slot in range(slots):
        pointer = slot % 8
        drive = tuple(1 <= (pointer - k) % 8 <= 4 for k in range(4))
        rows.append((FIRST_SLOT_S + slot * model.SLOT_S, pointer, drive))
    return rows


def microseconds(seconds):
    return f"{seconds * 1e6:.10g}u"


def source(edges):
    level = edges[0][1]
    points = [f"0 {level}"]
    for when, new in edges[1:]:
        if new == level:
            continue
        points += [f"{microseconds(when)} {level}", f"{microseconds(when + model.EDGE_S)} {new}"]
        level = new
    if len(points) == 1:
        return str(level)
    return f"PWL({' '.join(points)})"


def lines(bus_gap_s, output_overlap_s):
    text = [f"{BEGIN} --bus-gap-ns {bus_gap_s * 1e9:g} --overlap-ns {output_overlap_s * 1e9:g}"]
    for line, edges in model.phase_edges(schedule(), bus_gap_s, output_overlap_s).items():
        port = model.line_port(line)
        text += [f"V{port} {port}_L 0 {source(edges)}",
                 f"B{port} {port}_S 0 V=v(VDDA)*v({port}_L)",
                 f"X{port} {port}_S {port} phase_wire"]
    text.append(END)
    return text


def rewrite(deck, bus_gap_s, output_overlap_s):
    text = deck.read_text()
    block = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END) + r"\n", re.S)
    if len(block.findall(text)) != 1:
        raise SystemExit(f"ripple_phases: {deck} holds no single block of phase lines")
    deck.write_text(block.sub(lambda match: "\n".join(lines(bus_gap_s, output_overlap_s)) + "\n", text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isecop.ripple_phases")
    parser.add_argument("--bus-gap-ns", type=float, required=True)
    parser.add_argument("--overlap-ns", type=float, required=True)
    parser.add_argument("--deck", default=str(DECK))
    arguments = parser.parse_args(argv)
    rewrite(Path(arguments.deck), arguments.bus_gap_ns * 1e-9, arguments.overlap_ns * 1e-9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
