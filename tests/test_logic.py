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
    output = "in reset: VALID TEST DRIVE SAMPLE = 0 0 0000 00000000\nunknown outputs: 3 in reset, 12 after release\n"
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


# power-up states without a reset

def faulty_rtl(tmp_path, old, new):
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def test_powerup_line_gives_failing_states():
    output = f"FAIL power-up SAMPLE 00000011 ...\npower-up states: {logic.POWERUP_STATES} checked, 5 failing\n"
    assert logic.parse_powerup(output, "rtl") == 5


@pytest.mark.parametrize("output", [
    "",
    "power-up states: 65536 checked\n",
    "power-up states: 100 checked, 0 failing\n",
    f"power-up states: {logic.POWERUP_STATES} checked, x failing\n",
    f"power-up states: {logic.POWERUP_STATES} checked, 0 failing\n" * 2,
])
def test_powerup_line_missing_or_garbled(output):
    with pytest.raises(logic.LogicError):
        logic.parse_powerup(output, "rtl")


@pytest.mark.parametrize("view", logic.VIEWS)
def test_every_powerup_state_passes(project, view):
    assert logic.powerup(view, project) == 0


def test_powerup_counts_valid_high_with_two_cells(project, monkeypatch):
    # VALID as any of SAMPLE and TEST passes every bench that starts from reset
    rtl = faulty_rtl(project, "assign VALID = (selected != '0) && ((selected & (selected - 9'd1)) == '0) && (clash == '0);",
                     "assign VALID = selected != '0;")
    monkeypatch.setattr(logic, "RTL", rtl)
    assert logic.simulate("rtl", project) == (0, 0)
    assert logic.bench(project) == 0
    # every state with two or more of SAMPLE and TEST set, (512 - 1 - 9) * 16 * 8,
    # and with one SAMPLE bit whose DRIVE bit selects that cell, 8 * 8 * 8
    assert logic.powerup("rtl", project) == 64768


def test_powerup_counts_a_second_cell_carried_on(project, monkeypatch):
    # a next state that keeps the previous SAMPLE shifted on is one-hot from reset only
    rtl = faulty_rtl(project, "SAMPLE  <= 8'b1 << pointer;", "SAMPLE  <= (8'b1 << pointer) | {SAMPLE[6:0], 1'b0};")
    monkeypatch.setattr(logic, "RTL", rtl)
    assert logic.bench(project) == 0
    assert logic.powerup("rtl", project) > 0


def test_netlist_flop_without_state_fails():
    netlist = (ROOT / logic.NETLIST).read_text()
    with pytest.raises(logic.LogicError, match="cannot load"):
        logic.flop_loads(netlist.replace(".Q(pointer[0])", ".Q(spare)"))


def test_netlist_flop_left_out_fails():
    netlist = (ROOT / logic.NETLIST).read_text()
    with pytest.raises(logic.LogicError, match="other than sg13g2_dfrbp"):
        logic.flop_loads(netlist.replace("sg13g2_dfrbpq_1", "sg13g2_dlhq_1", 1))
