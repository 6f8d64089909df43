import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_rtl_schedule(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(image),
         str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tb" / "sequencer_tb.sv")],
        check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert len(counts) == 1, run.stdout[-2000:]
    passed, failed = map(int, counts[0])
    assert run.returncode == 0, run.stdout[-2000:]
    assert failed == 0 and passed > 0, run.stdout[-2000:]
