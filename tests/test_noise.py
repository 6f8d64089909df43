import numpy as np
import pytest

from isecop.noise import (BANK_CONTROL, BANK_FIXTURE, cell_includes, copy_error, gate_to_percent, master_gate_noise, master_spectrum,
                          noise_deck, noise_parts, read_transfer, resistor_noise)

RUN_DECK = """* run at tt
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.option seed=3
.temp 27
.param vdd=3.3
.include cells.spice
macro bench title
.param vdd=3.3 vload=1.5
.control
tran 1u 170u
.endc
.param vload=2.0
.end
"""


def test_deck_keeps_header_and_last_parameters():
    deck = noise_deck(RUN_DECK)
    lines = deck.splitlines()
    assert lines[0].startswith("* sampled noise")
    assert ".option seed=3" in lines
    assert lines.index(".include cells.spice") < lines.index(".param vload=2.0")
    assert [line for line in lines if line.startswith(".param vload")][-1] == ".param vload=2.0"
    assert "tran 1u 170u" not in deck
    assert "noise v(Xcell.G)" in deck


def test_deck_without_cells_fails():
    with pytest.raises(ValueError, match="cells.spice"):
        noise_deck(RUN_DECK.replace(".include cells.spice", ""))


def test_copy_error_adds_both_parts():
    assert copy_error(0.055, 0.19) == pytest.approx(0.245, abs=1e-9)
    assert copy_error(0.19, 0.055) == pytest.approx(0.245, abs=1e-9)
    assert copy_error(0.1, 0.2) != pytest.approx(0.6)


def test_negative_or_missing_part_fails():
    with pytest.raises(ValueError):
        copy_error(-0.1, 0.2)
    with pytest.raises(ValueError):
        copy_error(0.1, float("nan"))


NOISE_LOG = """onoise_total = 2.000000e-05
onoise_total_n.xref.xrs.nr1 = 5.547329e+04
onoise_total_n.xref.xrs.nr1_body 1/f noise = 1.200000e-05
onoise_total_n.xref.xrs.nr1_body thermal noise = 3.000000e-06
onoise_total_n.xref.xrs.nr1_end 1 parasitic shot noise = 0.000000e+00
onoise_total_n.xref.xrs.nr1_end 1 resistance thermal noise = 4.000000e-06
onoise_total_n.xcell.xcore.xmm.nsg13_hv_nmos_idid = 1.500000e-05
inoise_total_n.xref.xrs.nr1_body thermal noise = 9.000000e+03
"""


def test_resistor_noise_from_its_generators():
    parts = noise_parts(NOISE_LOG)
    assert parts["n.xref.xrs.nr1_body thermal noise"] == 3e-6
    thermal, whole = resistor_noise(parts, 2e-5)
    assert thermal == pytest.approx(5e-6, rel=1e-9)
    assert whole == pytest.approx(13e-6, rel=1e-9)


def test_gate_noise_to_percent():
    assert gate_to_percent(1e-4, 5.0) == pytest.approx(0.15, rel=1e-9)
    assert gate_to_percent(2e-4, 5.0) == pytest.approx(0.30, rel=1e-9)


def test_missing_or_silent_resistor_fails():
    parts = noise_parts(NOISE_LOG)
    with pytest.raises(ValueError, match="no noise"):
        resistor_noise({name: value for name, value in parts.items() if "xrs" not in name}, 2e-5)
    silent = {name: (0.0 if "thermal" in name else value) for name, value in parts.items()}
    with pytest.raises(ValueError, match="no thermal"):
        resistor_noise(silent, 2e-5)
    with pytest.raises(ValueError, match="exceeds"):
        resistor_noise(parts, 1e-5)


def test_garbled_noise_line_fails():
    with pytest.raises(ValueError, match="garbled"):
        noise_parts("onoise_total_n.xref.xrs.nr1_body thermal noise = 3.0e-6V\n")
    with pytest.raises(ValueError, match="magnitude"):
        resistor_noise(noise_parts("onoise_total_n.xref.xrs.nr1_body thermal noise = nan\n"), 1.0)


def test_extracted_run_gets_the_schematic_memory_cell(tmp_path):
    cell_file = tmp_path / "memory_cell.spice"
    cell_file.write_text(".subckt memory_cell A B\n.ends memory_cell\n")
    extracted = ".subckt copier_bank VDDA VSS\n.ends copier_bank\n"
    lines = cell_includes(extracted, cell_file)
    assert lines == [f".include {cell_file.resolve()}"]


def test_schematic_run_keeps_its_own_memory_cell(tmp_path):
    schematic = ".subckt copier_bank VDDA VSS\n.ends copier_bank\n.SUBCKT memory_cell A B\n.ends\n"
    assert cell_includes(schematic, tmp_path / "absent.spice") == []


def test_missing_memory_cell_file_fails(tmp_path):
    with pytest.raises(ValueError):
        cell_includes(".subckt copier_bank VDDA VSS\n.ends\n", tmp_path / "absent.spice")


TRANSFER = """ frequency       transfer
 1.0e+00  4.0e+10
 1.0e+01  4.0e+10
 1.0e+02  4.0e+10
"""


def test_transfer_record_is_read():
    frequencies, gains = read_transfer(TRANSFER)
    assert list(frequencies) == [1.0, 10.0, 100.0]
    assert list(gains) == [4e10] * 3


def test_garbled_or_empty_transfer_fails():
    with pytest.raises(ValueError, match="garbled"):
        read_transfer(TRANSFER.replace("4.0e+10\n 1.0e+02", "4.0e+10V\n 1.0e+02"))
    with pytest.raises(ValueError, match="header"):
        read_transfer("")
    with pytest.raises(ValueError, match="squared magnitude"):
        read_transfer(TRANSFER.replace(" 1.0e+01  4.0e+10", " 1.0e+01  nan"))
    with pytest.raises(ValueError, match="rise"):
        read_transfer(TRANSFER.replace(" 1.0e+02", " 5.0e+00"))


TABLE = {"tt": (1.0, ((1, 1e-20), (100, 1e-24), (1e4, 1e-24)))}


def test_master_spectrum_between_and_beyond_its_points():
    spectrum = master_spectrum("tt", np.array([0.5, 10, 100, 1e3, 1e6]), 1.0, TABLE)
    assert spectrum == pytest.approx([1e-20, 1e-22, 1e-24, 1e-24, 1e-24], rel=1e-9)
    assert master_spectrum("tt", np.array([100.0]), 2.0, TABLE)[0] == pytest.approx(4e-24, rel=1e-9)


def test_unknown_corner_has_no_master_noise():
    with pytest.raises(ValueError, match="corner"):
        master_spectrum("sf", np.array([1.0, 10.0]), 1.0, TABLE)


def test_master_gate_noise_integrates_the_band():
    # 1e-24 A^2/Hz through 2e5 V/A over 1 MHz
    frequencies = np.array([0.0, 1e6])
    volts = master_gate_noise(frequencies, np.array([4e10, 4e10]), np.array([1e-24, 1e-24]))
    assert volts == pytest.approx(2e-4, rel=1e-9)


def test_bank_deck_feeds_the_cell_from_the_bench_source():
    deck = noise_deck(RUN_DECK, BANK_FIXTURE, BANK_CONTROL)
    assert "Xref" not in deck and "Xmir" not in deck
    assert "noise v(Xcell.G) IMASTER" in deck
    assert "wrdata transfer.txt transfer" in deck


def test_master_port_table_reads_back_as_the_noise_table():
    from isecop import master_port
    values = {"rout_gohm": 135.0, "cout_ff": 4.79, "bus_v": 1.013, "master_ua": 1.00206,
              **{f"density_{index}": 10.0 ** (-20 - index) for index in range(8)}}
    text = master_port.table_text({"tt": values, "ff": {**values, "master_ua": 2.0}})
    namespace = {}
    exec(text[:text.index("}") + 1], namespace)
    table = namespace["MASTER_NOISE"]
    assert table["tt"][0] == pytest.approx(1.00206)
    assert table["ff"][0] == 2.0
    assert [point[0] for point in table["tt"][1]] == list(master_port.FREQUENCIES)
    assert table["tt"][1][3][1] == pytest.approx(1e-23)
    assert "* tt 135 GOhm 4.79 fF" in text
