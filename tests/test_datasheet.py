import hashlib
import subprocess
from pathlib import Path

import pytest

from isecop import datasheet
from isecop.datasheet import Config, DatasheetError, Row, Run

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).parent.parent


def case_run(values="values.csv"):
    config = Config("demo", Path("signoff/demo.toml"))
    config.rows = [
        Row("copy_error", "macro.copy_error_pct", "Worst output against the master", "macro", "%"),
        Row("margin", "loop.hold_phase_margin_deg", "Phase margin of the hold loop", "loop", "deg"),
        Row("slack", "flow.fast_slack_ns", "Worst slack at the fast corner", "flow", "ns"),
        Row("model_trim_yield", "model_trim.yield_pct", "Share of draws within 3 %", "model_trim", "%"),
    ]
    config.benches = {"macro": {"deck": "tb/macro.sp"}, "loop": {"deck": "tb/loop.sp"},
                      "flow": {"command": "python3 -m isecop.flow"}}
    return Run(config, datasheet.read_values(CASES / values), datasheet.read_table(CASES / "table.md"),
               {"verdict": "OPEN", "inputs": {}}, CASES)


def test_case_gives_expected_lines():
    run = case_run()
    lines = datasheet.characteristic_rows(run, run.config.rows, ("tt", "ss", "ff"),
                                          {"demo:spec:model_trim_yield"}, ROOT)
    assert lines == [
        ["Worst output against the master", "at most 1.5", "0.260", "0.240 to 0.300", "", "%",
         "schematic"],
        ["Phase margin of the hold loop", "at least 45", "88.3", "88.5", "87.9", "deg", "schematic"],
        ["Worst slack at the fast corner", "at least 0", "0.105", "", "", "ns",
         "OpenROAD flow reports"],
        ["Trim yield on the model, 200 draws", "at least 95", "not yet available",
         "not yet available", "not yet available", "%", "model"],
    ]


def test_span_in_both_orders():
    low = datasheet.Value("r", "tt", 0.24, "%", "schematic")
    high = datasheet.Value("r", "tt", 0.3, "%", "schematic")
    assert datasheet.span([low, high]) == "0.240 to 0.300"
    assert datasheet.span([high, low]) == "0.240 to 0.300"


def test_numbers_keep_three_figures():
    assert datasheet.number(232.907) == "233"
    assert datasheet.number(0.260127) == "0.260"
    assert datasheet.number(1.0) == "1"
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(3490.06) == "3490"
    assert datasheet.number(-0.413022) == "-0.413"


def test_missing_figure_fails_unless_pending():
    run = case_run()
    with pytest.raises(DatasheetError, match="model_trim_yield"):
        datasheet.characteristic_rows(run, run.config.rows, ("tt",), set(), ROOT)


def test_row_missing_from_table_fails():
    run = case_run()
    row = Row("startup", "startup.settle_us", "Master within 2 %", "startup", "us")
    with pytest.raises(DatasheetError, match="table.md"):
        datasheet.characteristic_rows(run, [row], ("tt",), set(), ROOT)


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "garbled_values.csv")


def test_missing_files_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(DatasheetError, match="inputs"):
        datasheet.read_report(tmp_path / "report.json")


def test_missing_log_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("copy_error_pct = 0.26\nsupply_ua = nan\n")
    assert datasheet.read_figures(log, ["copy_error_pct"]) == {"copy_error_pct": 0.26}
    with pytest.raises(DatasheetError, match="glitch_fc"):
        datasheet.read_figures(log, ["glitch_fc"])
    with pytest.raises(DatasheetError, match="supply_ua"):
        datasheet.read_figures(log, ["supply_ua"])


def test_main_fails_without_a_run(tmp_path, capsys):
    assert datasheet.main(["--build", str(tmp_path), "-o", str(tmp_path / "datasheet.rst")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


def test_latency_without_reset_synchroniser(tmp_path):
    # a sequencer whose RST_N clears the slot registers directly
    timing = datasheet.latencies(CASES / "sequencer_async_release.sv", tmp_path)
    assert timing["first_sample_edge"] == 1
    assert timing["outputs_valid_edge"] == 5
    assert timing["all_sampled_edge"] == 9
    assert timing["test_start_edge"] == 3


def test_latency_of_project_rtl(tmp_path):
    timing = datasheet.latencies(ROOT / "rtl" / "sequencer.sv", tmp_path)
    assert timing["first_sample_edge"] == 3
    assert timing["outputs_valid_edge"] == 7
    assert timing["all_sampled_edge"] == 11
    assert timing["test_start_edge"] == 3
    assert timing["test_end_edge"] == 3


def test_run_commit_by_input_hash():
    text = subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:README.md"], stdout=subprocess.PIPE,
                          check=True).stdout
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"],
                          stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    report = {"inputs": {"README.md": hashlib.sha256(text).hexdigest(), "build/x.gds": "0"}}
    first, newest = datasheet.run_commit(report, ROOT)
    assert newest == head
    assert datasheet.commit_span((first, newest)).startswith(f"inputs of commit {first}")
    report["inputs"]["README.md"] = "0" * 64
    with pytest.raises(DatasheetError, match="match no commit"):
        datasheet.run_commit(report, ROOT, depth=5)


def test_ports_grouped_into_buses():
    ports = ["VDDA", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST", "OUT0", "OUT1"]
    assert [name for _, name in datasheet.grouped(ports)] == [
        "VDDA", "TRIM[4:0]", "TEST", "OUT[1:0]"]


def head_report(path):
    text = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{path}"], stdout=subprocess.PIPE,
                          check=True).stdout
    return {"inputs": {path: hashlib.sha256(text).hexdigest()}}


def test_run_label_takes_the_commit_of_make_signoff(tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"],
                          stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "commit").write_text(f"{head}\n")
    assert datasheet.run_label(head_report("README.md"), ROOT, tmp_path) == f"commit {head}"


def test_run_label_refuses_a_commit_with_other_inputs(tmp_path):
    (tmp_path / "signoff").mkdir()
    first = subprocess.run(["git", "-C", str(ROOT), "rev-list", "--max-parents=0", "HEAD"],
                           stdout=subprocess.PIPE, text=True, check=True).stdout.split()[0]
    (tmp_path / "signoff" / "commit").write_text(f"{first[:7]}\n")
    with pytest.raises(datasheet.DatasheetError, match="differ"):
        datasheet.run_label(head_report("README.md"), ROOT, tmp_path)


def test_run_label_refuses_a_garbled_commit_file(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "commit").write_text("not a commit\n")
    with pytest.raises(datasheet.DatasheetError, match="does not hold a commit"):
        datasheet.run_label(head_report("README.md"), ROOT, tmp_path)
