import argparse
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from isecop import ngspice, runs  # noqa: E402

CONFIG = "tb/curves.toml"
CORNER = "tt"
WORK = Path("build/curves")
RECORD = Path("doc/curves.json")
GENERATOR = "python3 -m isecop.curves (make curves)"

# bench deck, vectors written by wrdata, figures taken from its log
CURVES = {
    "temp": ("tb/temp.sp", ["master"], ["drift_pct"]),
    "line": ("tb/line.sp", ["master"], ["regulation_pct_per_v"]),
    "dac": ("tb/dac.sp", ["master"], ["lsb_pct", "range_margin_pct"]),
    "startup": ("tb/startup.sp", ["master", "supply"], ["settle_us"]),
    "macro": ("tb/macro.sp",
              ["master"] + [f"abs(xbank:out{k}#branch)" for k in range(4)],
              ["copy_error_transient_pct", "supply_ua", "glitch_fc"]),
}

PNG = {
    "temp": "doc/curve_temperature.png",
    "line": "doc/curve_supply.png",
    "dac": "doc/curve_trim_code.png",
    "startup": "doc/curve_startup.png",
    "macro": "doc/curve_refresh.png",
}

# a handover of the second round, at the rising CLK edge at 150 us
HANDOVER_US = 150.0
HANDOVER_SPAN_US = 0.2
BIN_S = 1e-6
FIGURE_SIZE = (5.0, 3.0)
DPI = 90



class CurveError(RuntimeError):
    pass


def write_deck(name, source, vectors, folder):
    text = Path(source).read_text()
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise CurveError(f"{source}: expected one .endc, found {len(ends)}")
    if not re.search(r"^\s*let\s+master\s*=", text, re.MULTILINE | re.IGNORECASE):
        raise CurveError(f"{source}: no master vector to write")
    added = ["* added by isecop.curves", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.data {' '.join(vectors)}"]
    lines[ends[0]:ends[0]] = added
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_data(path, count):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    rows = path.read_text().split("\n")
    body = [row.split() for row in rows[1:] if row.strip()]
    if len(body) < 2:
        raise CurveError(f"{path}: fewer than two points")
    columns = count + 1
    data = []
    for number, row in enumerate(body, start=2):
        if len(row) != columns:
            raise CurveError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: not finite")
        data.append(values)
    return [list(column) for column in zip(*data)]


def read_figures(log, names):
    try:
        return ngspice.figures(Path(log).read_text(errors="replace"), names)
    except ngspice.SimulationError as error:
        raise CurveError(f"{log}: {error}") from None


def simulate(name):
    source, vectors, _ = CURVES[name]
    write_deck(name, source, vectors, WORK / "decks")
    command = ["signoff", "sim", CONFIG, f"{name}_curve", "--corner", CORNER,
               "--samples", "0", "-j", "1", "--out", str(WORK / name)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (WORK / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise CurveError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout[-2000:]}")
    return " ".join(command), round(cpu, 1)


def collect(name):
    _, vectors, names = CURVES[name]
    out = WORK / name
    found = sorted(out.glob(f"spec/{name}_curve/*/{name}.data"))
    if len(found) != 1:
        raise CurveError(f"{name}: {len(found)} data files under {out}, expected one")
    return read_data(found[0], len(vectors)), read_figures(found[0].parent / "run.log", names)


def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(figure)


def plot_sweep(columns, path, label, scale=1.0, steps=False):
    figure, axes = new_axes()
    x = [value * scale for value in columns[0]]
    if steps:
        axes.plot(x, columns[1], marker=".", markersize=4, linewidth=0.8)
    else:
        axes.plot(x, columns[1], linewidth=1.2)
    axes.set_xlabel(label)
    axes.set_ylabel("master (uA)")
    save(figure, path)


def plot_startup(columns, path, settle_us):
    figure, axes = new_axes()
    time_us = [t * 1e6 for t in columns[0]]
    axes.plot(time_us, columns[1], linewidth=1.2, label="master (uA)")
    axes.axvline(settle_us, color="tab:red", linewidth=0.8, linestyle=":")
    # the uic start puts a large negative spike on the first points
    axes.set_ylim(-0.1, 1.5 * max(columns[1][-1], 0.1))
    axes.set_xlabel("time from ramp start (us)")
    axes.set_ylabel("master (uA)")
    supply = axes.twinx()
    supply.plot(time_us, columns[2], color="tab:gray", linewidth=0.8)
    supply.set_ylabel("VDDA (V)", color="tab:gray")
    save(figure, path)


def bin_means(time, values, width):
    edges = numpy.arange(time[0], time[-1] + width, width)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    integral = numpy.interp(edges, time, cumulative)
    return (edges[1:] + edges[:-1]) / 2, numpy.diff(integral) / width


def plot_refresh(columns, path):
    time = numpy.array(columns[0])
    currents = [numpy.abs(numpy.array(column)) * 1e6 for column in columns[1:]]
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(5.0, 4.6), dpi=DPI)

    # 1 us means, because the raw edges of the 1 pF loads would hide the levels
    for k, current in enumerate(currents[1:]):
        centre, mean = bin_means(time, current, BIN_S)
        whole.step(centre * 1e6, mean, where="mid", linewidth=0.8, label=f"OUT{k}")
    centre, mean = bin_means(time, currents[0], BIN_S)
    whole.step(centre * 1e6, mean, where="mid", color="black", linewidth=0.6, linestyle="--",
               label="master")
    whole.set_ylim(0.98, 1.005)
    whole.set_xlabel("time (us), 1 us means")
    whole.set_ylabel("current (uA)")
    whole.legend(fontsize=7, ncol=5, loc="lower right")
    whole.grid(True, linewidth=0.4)

    inside = numpy.abs(time * 1e6 - HANDOVER_US) <= HANDOVER_SPAN_US
    if numpy.count_nonzero(inside) < 2:
        raise CurveError(f"no points within {HANDOVER_SPAN_US} us of {HANDOVER_US} us")
    for k, current in enumerate(currents[1:]):
        zoom.plot((time[inside] * 1e6 - HANDOVER_US) * 1e3, current[inside], linewidth=0.8,
                  label=f"OUT{k}")
    zoom.set_xlabel(f"time from the CLK edge at {HANDOVER_US:g} us (ns)")
    zoom.set_ylabel("current (uA)")
    zoom.grid(True, linewidth=0.4)
    save(figure, path)


def store(name, entry):
    record = json.loads(RECORD.read_text()) if RECORD.is_file() else {}
    record.update({"generator": GENERATOR, "config": CONFIG, "corner": CORNER})
    record.setdefault("runs", {})[name] = entry
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isecop.curves")
    parser.add_argument("names", nargs="*", default=list(CURVES))
    parser.add_argument("--plot-only", action="store_true",
                        help="redraw from the last run's data in build/curves, simulating nothing")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.names if name not in CURVES]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}")

    try:
        commit, changed = runs.current_commit()
    except runs.RunsError as error:
        parser.error(str(error))

    try:
        for name in arguments.names:
            if not arguments.plot_only:
                command, cpu = simulate(name)
            columns, figures = collect(name)
            if name == "temp":
                plot_sweep(columns, PNG[name], "temperature (C)")
            elif name == "line":
                plot_sweep(columns, PNG[name], "VDDA (V)")
            elif name == "dac":
                plot_sweep(columns, PNG[name], "trim code", steps=True)
            elif name == "startup":
                plot_startup(columns, PNG[name], figures["settle_us"])
            else:
                plot_refresh(columns, PNG[name])
            if not arguments.plot_only:
                store(name, {"png": PNG[name], "deck": CURVES[name][0], "commit": commit,
                             "uncommitted_changes": changed, "command": command,
                             "cpu_s": cpu, "figures": figures})
                print(f"{name}: {PNG[name]}, {cpu} s of CPU, {figures}")
            else:
                print(f"{name}: {PNG[name]} redrawn from the run in {WORK / name}")
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
