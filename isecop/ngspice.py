import math
import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
)

FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    root = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise SimulationError(f"kit not found at {root}")
    return root


def write_spiceinit(folder):
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# the header, netlist and run folder that signoff gives a command bench
def bench_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    header, netlist = (Path(os.environ[name]).resolve() for name in names[:2])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return header, netlist, folder


def header(process, vdd, temp, res="typ", cap="typ", seed=None):
    models = kit_root() / "models"
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()

    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log.name, deck.name],
            cwd=folder, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    if not log.is_file():
        raise SimulationError(f"{name}: ngspice wrote no log\n{result.stdout[-2000:]}")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}\n{text[-2000:]}")

    for line in (text + "\n" + result.stdout).splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimulationError(f"{name}: {line.strip()}")
    return text


def figures(log_text, names):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)

    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"figure {name} missing from the log")
        text = found[name.lower()]
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {text}")
        values[name] = value
    return values
