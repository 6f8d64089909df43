import json
import shutil
from pathlib import Path

import pytest

from isecop import runs

CASES = Path(__file__).resolve().parent / "cases" / "runs"


def made_run(folder, name="clock_stop_ff", bench="clock_stop", commit="1e1b226"):
    run = folder / name / "spec" / bench / "ff_gap_1m"
    run.mkdir(parents=True)
    shutil.copy(CASES / "run.log", run / "run.log")
    if commit is not None:
        (folder / f"{name}.commit").write_text(commit + "\n")
    return folder


def test_record_then_read(tmp_path):
    folder = made_run(tmp_path / "runs")
    record = tmp_path / "runs.json"
    runs.record("clock_stop_ff", "clock_stop", ["droop_rate_pct_per_ms", "gap_limit_us"], folder, record)
    assert json.loads(record.read_text())["generator"] == runs.GENERATOR
    commit, figures = runs.recorded(record, "clock_stop_ff", ["gap_limit_us", "droop_rate_pct_per_ms"])
    assert commit == "1e1b226"
    assert figures == {"gap_limit_us": 3493.08, "droop_rate_pct_per_ms": 0.413051}


def test_second_run_keeps_the_first(tmp_path):
    folder = made_run(tmp_path / "runs")
    made_run(folder, name="test_stopped", commit="7b4b22b with uncommitted changes")
    record = tmp_path / "runs.json"
    runs.record("clock_stop_ff", "clock_stop", ["droop_pct"], folder, record)
    runs.record("test_stopped", "clock_stop", ["gap_limit_us"], folder, record)
    assert runs.recorded(record, "clock_stop_ff", ["droop_pct"]) == ("1e1b226", {"droop_pct": 0.408508})
    assert runs.recorded(record, "test_stopped", ["gap_limit_us"])[0] == "7b4b22b with uncommitted changes"


def test_missing_stamp_fails(tmp_path):
    folder = made_run(tmp_path / "runs", commit=None)
    with pytest.raises(runs.RunsError, match="commit is unknown"):
        runs.record("clock_stop_ff", "clock_stop", ["droop_pct"], folder, tmp_path / "runs.json")


def test_garbled_stamp_fails(tmp_path):
    folder = made_run(tmp_path / "runs", commit="HEAD")
    with pytest.raises(runs.RunsError, match="does not hold a commit"):
        runs.record("clock_stop_ff", "clock_stop", ["droop_pct"], folder, tmp_path / "runs.json")


@pytest.mark.parametrize("name", ["hold_droop_mv_per_ms", "garbled_figure"])
def test_missing_or_garbled_figure_fails(tmp_path, name):
    folder = made_run(tmp_path / "runs")
    record = tmp_path / "runs.json"
    with pytest.raises(runs.RunsError, match=name):
        runs.record("clock_stop_ff", "clock_stop", ["droop_pct", name], folder, record)
    assert not record.exists()


def test_two_logs_fail(tmp_path):
    folder = made_run(tmp_path / "runs")
    second = folder / "clock_stop_ff" / "spec" / "clock_stop" / "tt"
    second.mkdir()
    shutil.copy(CASES / "run.log", second / "run.log")
    with pytest.raises(runs.RunsError, match="2 run logs"):
        runs.record("clock_stop_ff", "clock_stop", ["droop_pct"], folder, tmp_path / "runs.json")


def test_unrecorded_run_fails(tmp_path):
    folder = made_run(tmp_path / "runs")
    record = tmp_path / "runs.json"
    runs.record("clock_stop_ff", "clock_stop", ["droop_pct"], folder, record)
    with pytest.raises(runs.RunsError, match="test_running"):
        runs.recorded(record, "test_running", ["droop_pct"])
    with pytest.raises(runs.RunsError, match="gap_us"):
        runs.recorded(record, "clock_stop_ff", ["gap_us"])
    with pytest.raises(runs.RunsError, match="missing"):
        runs.recorded(tmp_path / "none.json", "clock_stop_ff", ["droop_pct"])
