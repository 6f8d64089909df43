import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from isecop import ngspice

TARGET_UA = 1.00
BASE_UNITS = 56
NOMINAL_CODE = 14
LAST_CODE = 31
PASS_TOLERANCE = 0.03
PREDICTION_STEPS = 2
READING_RANGE_UA = (0.5, 2.0)
TEST_VOLTAGE = 1.0
PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
BLOCKS = ("spice/reference.spice", "spice/trim_dac.spice", "spice/master_mirror.spice")


class TrimError(Exception):
    pass


class ReadingRefused(TrimError):
    pass


class MissingReading(ReadingRefused):
    pass


class GarbledReading(ReadingRefused):
    pass


class ReadingOutOfRange(ReadingRefused):
    pass


def pin_levels(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise TrimError(f"trim code {code!r} is not in 0..{LAST_CODE}")
    return {pin: (code >> (4 - index)) & 1 for index, pin in enumerate(PINS)}


def pin_text(levels):
    return "".join(str(levels[pin]) for pin in PINS)


def checked(reading, code):
    if reading is None:
        raise MissingReading(f"no reading at code {code}")
    if isinstance(reading, bool):
        raise GarbledReading(f"reading {reading!r} at code {code} is not a current")
    try:
        value = float(reading.strip() if isinstance(reading, str) else reading)
    except (TypeError, ValueError):
        raise GarbledReading(f"reading {reading!r} at code {code} is not a number") from None
    if not math.isfinite(value):
        raise GarbledReading(f"reading {reading!r} at code {code} is not finite")
    low, high = READING_RANGE_UA
    if not low <= value <= high:
        raise ReadingOutOfRange(
            f"reading {value:.4g} uA at code {code} is outside {low} to {high} uA "
            "(no current on TEST means CLK is stopped or test mode is off)")
    return value


def code_for(unit_ua):
    # half-up rounding, since Python's round() goes to the even code on a tie
    code = math.floor(TARGET_UA / unit_ua - BASE_UNITS + 0.5)
    return min(max(code, 0), LAST_CODE)


@dataclass
class TrimResult:
    untrimmed_ua: float
    unit_ua: float
    code: int
    pins: dict
    predicted_ua: float
    trimmed_ua: float
    passed: bool
    message: str

    @property
    def untrimmed_error_pct(self):
        return abs(self.untrimmed_ua / TARGET_UA - 1) * 100

    @property
    def trimmed_error_pct(self):
        return abs(self.trimmed_ua / TARGET_UA - 1) * 100

    @property
    def bit_order_suspect(self):
        return abs(self.trimmed_ua - self.predicted_ua) > PREDICTION_STEPS * self.unit_ua


def trim(read, pins=pin_levels):
    untrimmed = checked(read(NOMINAL_CODE), NOMINAL_CODE)
    unit = untrimmed / (BASE_UNITS + NOMINAL_CODE)
    code = code_for(unit)
    levels = pins(code)
    if sorted(levels) != sorted(PINS) or any(level not in (0, 1) for level in levels.values()):
        raise TrimError(f"pin mapping gave {levels!r} for code {code}")

    trimmed = checked(read(code), code)
    predicted = unit * (BASE_UNITS + code)
    result = TrimResult(untrimmed, unit, code, levels, predicted, trimmed, False, "")

    steps = abs(trimmed - predicted) / unit
    if result.bit_order_suspect:
        result.message = (
            f"fail: {trimmed:.4f} uA at code {code} is {steps:.1f} steps from the predicted "
            f"{predicted:.4f} uA, so the TRIM bit order is suspect "
            f"(expected TRIM4..TRIM0 = {pin_text(levels)}, TRIM4 the MSB)")
    elif abs(trimmed / TARGET_UA - 1) > PASS_TOLERANCE + 1e-12:
        result.message = (f"fail: {trimmed:.4f} uA at code {code} is "
                          f"{result.trimmed_error_pct:.2f}% from {TARGET_UA:.2f} uA")
    else:
        result.passed = True
        result.message = f"pass: {trimmed:.4f} uA at code {code}"
    return result


# ngspice reading of the master path

class SpiceReader:
    def __init__(self, header, netlist, folder, pins=pin_levels):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.pins = pins
        self.count = 0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TrimError(f"missing file {path}")

    def deck(self, code):
        levels = self.pins(code)
        lines = [
            f"master current at TEST, trim code {code}",
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            "vdda VDDA 0 {vdd}",
            "vss VSS 0 0",
        ]
        lines += [f"v{pin.lower()} {pin} 0 {'{vdd}' if levels[pin] else '0'}" for pin in PINS]
        lines += [
            "vtest_h TEST_H 0 {vdd}",
            "vtest_hb TEST_HB 0 0",
            f"vtest TEST 0 {TEST_VOLTAGE}",
            "",
            "Xref VDDA VSS VBP VBPC VBN VBNC reference",
            "Xdac VDDA VSS VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac",
            "Xmir VDDA VSS IDAC VBNC VBPC BUS TEST TEST_H TEST_HB VSS master_mirror",
            "",
            ".control",
            "op",
            # current out of the TEST pin enters the tester's source at its positive node
            "let itest_ua = i(vtest) * 1e6",
            "print itest_ua",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def __call__(self, code):
        self.count += 1
        log = ngspice.run(self.deck(code), self.folder, f"reading{self.count}_code{code}")
        return ngspice.figures(log, ["itest_ua"])["itest_ua"]


# command line

def bench():
    header, netlist, folder = ngspice.bench_environment()
    reader = SpiceReader(header, netlist, folder)
    result = trim(reader)
    print(f"untrimmed_error_pct = {result.untrimmed_error_pct:.4f}")
    print(f"trimmed_error_pct = {result.trimmed_error_pct:.4f}")
    print(f"trim_code = {result.code}")
    print(result.message, file=sys.stderr)
    # an accuracy miss is left to the limit on the figure, but a wrong bit order
    # means the procedure itself did not work
    return 1 if result.bit_order_suspect else 0


def hand_run(seed, netlists, out):
    folder = Path(out) if out else Path("build/trim") / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "netlist.spice"
    header.write_text(ngspice.header("tt", 3.3, 27, "typ", "typ", seed=seed))
    parts = []
    for name in netlists:
        path = Path(name)
        if not path.is_file():
            raise TrimError(f"missing netlist {path}")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    ngspice.write_spiceinit(folder)

    result = trim(SpiceReader(header, netlist, folder))
    print(f"seed {seed}, tt, 27 C, 3.3 V")
    print(f"untrimmed reading at code {NOMINAL_CODE}: {result.untrimmed_ua:.4f} uA")
    print(f"trim code: {result.code} (TRIM4..TRIM0 = {pin_text(result.pins)})")
    print(f"trimmed reading: {result.trimmed_ua:.4f} uA "
          f"(predicted {result.predicted_ua:.4f} uA)")
    print(f"untrimmed_error_pct = {result.untrimmed_error_pct:.4f}")
    print(f"trimmed_error_pct = {result.trimmed_error_pct:.4f}")
    print(f"trim_code = {result.code}")
    print(result.message)
    return 0 if result.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isecop.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="trim under signoff, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    hand = commands.add_parser("run", help="trim one mismatch sample at tt, 27 C, 3.3 V")
    hand.add_argument("--seed", type=int, required=True)
    hand.add_argument("--netlist", nargs="+", default=list(BLOCKS))
    hand.add_argument("--out", help="run folder (default build/trim/seedN)")
    options = parser.parse_args(argv)

    try:
        if options.command == "bench":
            return bench()
        return hand_run(options.seed, options.netlist, options.out)
    except (TrimError, ngspice.SimulationError) as error:
        print(f"trim: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
