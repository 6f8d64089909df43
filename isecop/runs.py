import argparse
import fcntl
import json
import re
import subprocess
import sys
from pathlib import Path

from isecop import ngspice

FOLDER = Path("build/runs")
RECORD = Path("doc/runs.json")
GENERATOR = "python3 -m isecop.runs (make runs)"
SOURCES = ("spice", "tb", "rtl", "layout", "isecop", "tests/cases")
COMMIT = re.compile(r"[0-9a-f]{7,40}( with uncommitted changes)?")


class RunsError(Exception):
    pass


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                text=True)
    except FileNotFoundError:
        raise RunsError("git is not installed") from None
    if result.returncode != 0:
        raise RunsError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def current_commit():
    commit = git("rev-parse", "--short=7", "HEAD")
    changed = bool(git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES))
    return commit, changed


# the commit a run starts at, since the tree may move on while it runs
def stamp(name, folder=FOLDER):
    commit, changed = current_commit()
    if changed:
        commit += " with uncommitted changes"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.commit").write_text(commit + "\n")


def started_at(name, folder=FOLDER):
    path = folder / f"{name}.commit"
    if not path.is_file():
        raise RunsError(f"{path} is missing, so the run's commit is unknown")
    text = path.read_text().strip()
    if not COMMIT.fullmatch(text):
        raise RunsError(f"{path} does not hold a commit: {text!r}")
    return text


def run_figures(name, bench, names, folder=FOLDER):
    logs = sorted((folder / name / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RunsError(f"{folder / name}: {len(logs)} run logs of bench {bench}, expected one")
    try:
        return ngspice.figures(logs[0].read_text(errors="replace"), names)
    except ngspice.SimulationError as error:
        raise RunsError(f"{logs[0]}: {error}") from None


def record(name, bench, names, folder=FOLDER, path=RECORD):
    if not names:
        raise RunsError(f"no figures named for run {name}")
    entry = {"bench": bench, "commit": started_at(name, folder),
             "figures": run_figures(name, bench, names, folder)}

    # runs made side by side (make -j) share the record
    with open(folder / "record.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        data = json.loads(path.read_text()) if path.is_file() else {}
        data["generator"] = GENERATOR
        data.setdefault("runs", {})[name] = entry
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return entry


def recorded(path, name, names):
    if not Path(path).is_file():
        raise RunsError(f"{path} is missing (make runs)")
    try:
        entry = json.loads(Path(path).read_text())["runs"][name]
        figures = {key: float(entry["figures"][key]) for key in names}
        commit = entry["commit"]
    except (ValueError, KeyError, TypeError) as error:
        raise RunsError(f"{path}: no usable record of run {name} ({error})") from None
    if not COMMIT.fullmatch(str(commit)):
        raise RunsError(f"{path}: run {name} has no commit")
    return commit, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isecop.runs")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("stamp", help="note the commit a recorded run starts at")
    start.add_argument("name")
    done = commands.add_parser("record", help="enter a finished run's figures in doc/runs.json")
    done.add_argument("name")
    done.add_argument("bench")
    done.add_argument("figures", nargs="+")
    options = parser.parse_args(argv)

    try:
        if options.command == "stamp":
            stamp(options.name)
        else:
            entry = record(options.name, options.bench, options.figures)
            print(f"{options.name}: {entry['commit']}, " +
                  ", ".join(f"{key} = {value:g}" for key, value in entry["figures"].items()))
    except RunsError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
