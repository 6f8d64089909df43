from pathlib import Path

import pytest

from isecop import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"


@pytest.fixture
def project(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def refused(capsys):
    status = logic.main()
    output = capsys.readouterr()
    assert status != 0
    assert "reset_unknowns" not in output.out
    assert "failures" not in output.out
    return output.err


# result line

def test_result_line_gives_both_counts():
    output = "in reset: TEST DRIVE SAMPLE = 0 0000 00000000\nunknown outputs: 3 in reset, 12 after release\n"
    assert logic.parse(output, "rtl") == (3, 12)


@pytest.mark.parametrize("output", [
    "",
    "unknown outputs: x in reset, 0 after release\n",
    "unknown outputs: -1 in reset, 0 after release\n",
    "unknown outputs: 0 in reset\n",
    "unknown outputs: 0 in reset, 0 after release\n" * 2,
])
def test_result_line_missing_or_garbled(output):
    with pytest.raises(logic.LogicError):
        logic.parse(output, "netlist")


# simulations

def test_rtl_has_no_unknown_outputs(project):
    assert logic.simulate("rtl", project) == (0, 0)


def test_missing_simulator_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(project))
    assert "iverilog is not installed" in refused(capsys)


def test_missing_netlist_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(logic, "NETLIST", project / "sequencer.v")
    assert "sequencer.v is missing" in refused(capsys)


def test_missing_kit_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(logic, "NETLIST", ROOT / "rtl" / "sequencer.sv")
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert "sg13g2_stdcell.v is missing" in refused(capsys)


def test_fatal_testbench_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TESTBENCH", CASES / "fatal_tb.sv")
    assert "vvp exited with status" in refused(capsys)


def test_garbled_result_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TESTBENCH", CASES / "garbled_tb.sv")
    assert "gave 0 result lines" in refused(capsys)


# logic bench around the model

def test_bench_line_gives_failures():
    output = "FAIL at 10 ns: output 2 driven by 2 cells\nlogic bench: 1001 checks, 37 failures\n"
    assert logic.parse_bench(output) == 37


@pytest.mark.parametrize("output", [
    "",
    "logic bench: 1001 checks\n",
    "logic bench: 0 checks, 0 failures\n",
    "logic bench: 10 checks, x failures\n",
    "logic bench: 10 checks, 0 failures\n" * 2,
])
def test_bench_line_missing_or_garbled(output):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(output)


def test_model_bench_passes(project):
    assert logic.bench(project) == 0


def test_model_bench_counts_a_wrong_handover(project, monkeypatch):
    # a cell that holds twice the master makes its output fail every check after its sample
    wrong = dict(logic.IDEAL_MODEL, memory_cell_injection=1.0)
    monkeypatch.setattr(logic, "IDEAL_MODEL", wrong)
    assert logic.bench(project) > 0


def test_missing_model_parameter_fails(project, monkeypatch):
    partial = dict(logic.IDEAL_MODEL)
    del partial["memory_cell_glitch_fc"]
    monkeypatch.setattr(logic, "IDEAL_MODEL", partial)
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.bench(project)


def test_missing_model_file_fails(project, monkeypatch):
    monkeypatch.setattr(logic, "MODEL", (project / "isecop.sv",))
    with pytest.raises(logic.LogicError, match="isecop.sv is missing"):
        logic.bench(project)
