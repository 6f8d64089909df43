import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMANDS = {"make sim": ["signoff/isecop.toml"], "make test": None}
ROOT_PATH = re.compile(r"\$ROOT/(\S+?)[\"'\]\s]")


def readme_commands():
    text = (ROOT / "README.md").read_text()
    setup = text[text.index("## Set-up"):]
    block = setup[setup.index("```") + 3:]
    block = block[:block.index("```")]
    return [line.split("#")[0].strip() for line in block.strip().splitlines()]


def configurations():
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


# files that signoff reads for a configuration: cell netlists and layouts,
# decks, patches, the project's files that a deck names through $ROOT, and the
# Python environment for command and post scripts
def files_read(config):
    data = tomllib.loads((ROOT / config).read_text())
    library = data.get("library", {})
    cells = {name: {"schematic": library.get("schematic", ""), "layout": library.get("layout", "")}
             for name in library.get("cells", [])}
    for cell in data.get("cell", []):
        entry = cells.setdefault(cell["name"], {"schematic": library.get("schematic", ""),
                                                "layout": library.get("layout", "")})
        entry.update({key: cell[key] for key in ("schematic", "layout") if key in cell})
    files = set()
    for name, entry in cells.items():
        files |= {value.replace("{cell}", name) for value in entry.values() if value}
    for bench in data.get("bench", []):
        if "deck" in bench:
            files.add(bench["deck"])
            files |= set(ROOT_PATH.findall((ROOT / bench["deck"]).read_text()))
        if "python3" in bench.get("command", "") + bench.get("post", ""):
            files.add("build/venv/installed")
    files |= {fault["patch"] for fault in data.get("fault", [])}
    return files


def test_readme_names_both_commands():
    assert readme_commands()[:2] == ["make sim", "make test"]


def test_every_configuration_is_read():
    files = files_read("signoff/isecop.toml")
    assert {"build/sequencer/sequencer.spice", "build/layout/copier_bank.gds", "tb/macro.sp",
            "build/sequencer/sequencer.vvp", "build/venv/installed"} <= files


@pytest.mark.parametrize("command", list(COMMANDS))
def test_command_builds_what_it_reads_in_a_fresh_clone(command, tmp_path):
    if not shutil.which("git") or not (ROOT / ".git").exists():
        pytest.fail("no git clone of the project to copy")
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    configs = COMMANDS[command] or configurations()
    needed = set().union(*(files_read(config) for config in configs))
    missing = sorted(path for path in needed if not (clone / path).exists())
    assert missing, "a fresh clone holds every file already, so the check tests nothing"

    dry = subprocess.run(command.split() + ["-n", "-d"], cwd=clone, capture_output=True, text=True)
    assert dry.returncode == 0, dry.stderr[-2000:]
    considered = set(re.findall(r"Considering target file '([^']+)'", dry.stdout))
    assert not [path for path in missing if path not in considered]
