import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

TRACKS = ("BUS", "OUT0", "OUT1", "OUT2", "OUT3", "VBP")
GROUNDS = ("VSS", "0")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# coupling capacitance of every pair of nets, in fF, from an extracted netlist
def couplings(netlist_text):
    pairs = {}
    capacitors = 0
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"garbled capacitor line: {line.strip()}")
        capacitors += 1
        first, second = fields[1], fields[2]
        if first in GROUNDS or second in GROUNDS or first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads(fields[3]) * 1e15
    if not capacitors:
        raise ValueError("no capacitor in the netlist")
    return pairs


def track_table(pairs, tracks=TRACKS):
    missing = [net for net in tracks if not any(net in key for key in pairs)]
    if missing:
        raise ValueError(f"no coupling at all to {', '.join(missing)}")
    return [(first, second, pairs.get(tuple(sorted((first, second))), 0.0))
            for first, second in combinations(tracks, 2)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="track couplings of the extracted copier bank")
    parser.add_argument("netlist", nargs="?", default="build/signoff/copier_bank/netlists/copier_bank.spice")
    args = parser.parse_args(argv)
    try:
        rows = track_table(couplings(Path(args.netlist).read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"coupling: {error}")
    print("| Tracks | Coupling, fF |")
    print("|---|---|")
    for first, second, femtofarads in rows:
        print(f"| {first} to {second} | {femtofarads:.3f} |")


if __name__ == "__main__":
    main()
