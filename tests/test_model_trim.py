import math
from pathlib import Path

import numpy as np
import pytest

from isecop import logic, model_trim, ngspice, trim

ROOT = Path(__file__).resolve().parents[1]

IDEAL = {name: float(value) for name, value in logic.IDEAL_MODEL.items()
         if not name.startswith("memory_cell_")}
SPREAD = model_trim.Spread(unit_sigma=0.005, reference_sigma=0.02, ratio_sigma=0.01)


def ideal(**changes):
    parameters = dict(IDEAL)
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_trim.compile_model(tmp_path_factory.mktemp("model"), ROOT)


def read_model(image, tmp_path, parameters, temp_c=27.0, vdda_v=3.3):
    return model_trim.model_readings(image, parameters, temp_c, vdda_v, tmp_path / "vvp.log")


# draws

def test_draws_repeat_by_seed():
    first = model_trim.draw(7, IDEAL, SPREAD)
    assert model_trim.draw(7, IDEAL, SPREAD) == first
    assert model_trim.draw(8, IDEAL, SPREAD) != first
    assert set(first) == set(IDEAL)


def test_draws_without_spread_are_nominal():
    assert model_trim.draw(3, IDEAL, model_trim.Spread(0.0, 0.0, 0.0)) == IDEAL


def test_draw_spread_follows_sigmas():
    draws = [model_trim.draw(seed, IDEAL, SPREAD) for seed in range(4000)]

    def sigma(name):
        values = np.array([parameters[name] for parameters in draws])
        return values.std() / values.mean()

    assert sigma("reference_unit_ua") == pytest.approx(0.02, rel=0.06)
    assert sigma("master_mirror_ratio") == pytest.approx(0.01, rel=0.06)
    assert sigma("trim_dac_leg4_units") == pytest.approx(0.005 / 4, rel=0.06)
    assert sigma("trim_dac_leg0_units") == pytest.approx(0.005, rel=0.06)
    assert sigma("trim_dac_base_units") == pytest.approx(0.005 / math.sqrt(56), rel=0.06)


# model readings

def test_ideal_model_reads_known_master(image, tmp_path):
    readings = read_model(image, tmp_path, ideal())
    assert sorted(readings) == list(range(32))
    for code in (0, 1, 8, 14, 31):
        assert readings[code] == pytest.approx((56 + code) / 70, rel=1e-9)


def test_mirror_ratio_scales_reading(image, tmp_path):
    readings = read_model(image, tmp_path, ideal(master_mirror_ratio=2.0))
    assert readings[14] == pytest.approx(2.0, rel=1e-9)


def test_leg_on_wrong_bit_moves_codes(image, tmp_path):
    readings = read_model(image, tmp_path, ideal(trim_dac_leg3_units=12.0, trim_dac_leg2_units=0.0))
    assert readings[8] == pytest.approx(68 / 70, rel=1e-9)
    assert readings[4] == pytest.approx(56 / 70, rel=1e-9)
    assert readings[12] == pytest.approx(68 / 70, rel=1e-9)


def test_temperature_and_supply_coefficients_apply(image, tmp_path):
    parameters = ideal(reference_temp_linear_per_k=0.003, reference_temp_square_per_k2=1e-5,
                       reference_supply_per_v=-0.01)
    hot = read_model(image, tmp_path, parameters, temp_c=85.0)
    assert hot[14] == pytest.approx(1 + 0.003 * 58 + 1e-5 * 58 ** 2, rel=1e-9)
    low = read_model(image, tmp_path, parameters, vdda_v=2.7)
    assert low[14] == pytest.approx(1 + 0.006, rel=1e-9)


def test_missing_parameter_fails(image, tmp_path):
    parameters = ideal()
    del parameters["trim_dac_leg2_units"]
    with pytest.raises(model_trim.ModelError, match="leg2"):
        read_model(image, tmp_path, parameters)


def model_output(**replace):
    lines = [f"test_ua_code{code} = {(56 + code) / 70:.9e}" for code in range(32)]
    for code, text in replace.items():
        lines[int(code.removeprefix("code"))] = text
    return "\n".join(lines + ["master_tb.sv:25: $finish called at 32000 (1ps)"])


def test_model_output_parses():
    assert model_trim.readings_from(model_output())[31] == pytest.approx(87 / 70, rel=1e-9)


@pytest.mark.parametrize("line", ["", "test_ua_code14 = 0.99x", "test_ua_code14 = nan",
                                  "test_ua_code14 ="])
def test_missing_or_garbled_model_output_fails(line):
    with pytest.raises(model_trim.ModelError):
        model_trim.readings_from(model_output(code14=line))


# trim over draws

def device(untrimmed_ua):
    unit = untrimmed_ua / 70
    return {code: unit * (56 + code) for code in range(32)}


def test_yield_counts_planted_miss():
    outcomes = [model_trim.trim_draw(seed, device(untrimmed))
                for seed, untrimmed in ((1, 1.00), (2, 0.92), (3, 0.75), (4, 1.08))]
    assert model_trim.yield_pct(outcomes) == pytest.approx(75.0)
    misses = model_trim.miss_lines(outcomes)
    assert len(misses) == 1
    assert "seed 3," in misses[0] and "code 31" in misses[0]
    # 0.75 uA at code 14 reaches only 0.75 / 70 * 87 uA
    assert outcomes[2].trimmed_error_pct == pytest.approx((1 - 0.75 / 70 * 87) * 100, rel=1e-9)


def test_refused_reading_is_a_miss():
    readings = device(1.0)
    readings[14] = 0.1
    outcome = model_trim.trim_draw(9, readings)
    assert not outcome.passed and outcome.code is None
    assert model_trim.worst_error_pct([outcome]) is None
    assert model_trim.yield_pct([outcome, model_trim.trim_draw(10, device(1.0))]) == 50.0


def test_worst_error_in_either_order():
    small, large = model_trim.trim_draw(1, device(1.0)), model_trim.trim_draw(2, device(0.75))
    assert model_trim.worst_error_pct([small, large]) == pytest.approx(large.trimmed_error_pct)
    assert model_trim.worst_error_pct([large, small]) == pytest.approx(large.trimmed_error_pct)
    assert large.trimmed_error_pct > 6


def test_no_draws_fail():
    with pytest.raises(model_trim.ModelError):
        model_trim.yield_pct([])


# block bench figures

def block_log(base_ua=0.8, ratio=1.002, linear=0.003, square=1e-6, supply=0.005, legs=None):
    unit = base_ua / 56
    legs = legs or {16: 16, 8: 8, 4: 4, 2: 2, 1: 1}
    idac = {0: base_ua, 14: unit * 70}
    idac.update({code: base_ua + unit * units for code, units in legs.items()})
    figures = {}
    for code, value in idac.items():
        figures[f"idac_code{code}"] = value
        figures[f"test_code{code}"] = value * ratio
    master = figures["test_code14"]
    for index, temp in enumerate(model_trim.TEMPERATURES_C):
        offset = temp - 27
        figures[f"idac_temp{index}"] = 0.0
        figures[f"test_temp{index}"] = master * (1 + linear * offset + square * offset ** 2)
    for index, vdda in enumerate(model_trim.SUPPLIES_V):
        figures[f"idac_supply{index}"] = 0.0
        figures[f"test_supply{index}"] = master * (1 + supply * (vdda - 3.3))
    return "\n".join(f"{name} = {value:.9e}" for name, value in figures.items())


def parameters_of(log):
    names = model_trim.block_names(True)
    return model_trim.parameters_from(ngspice.figures(log, names))


def test_block_figures_give_known_parameters():
    parameters = parameters_of(block_log())
    assert parameters["reference_unit_ua"] == pytest.approx(0.8 / 56, rel=1e-8)
    assert parameters["trim_dac_leg4_units"] == pytest.approx(16, rel=1e-7)
    assert parameters["trim_dac_leg0_units"] == pytest.approx(1, rel=1e-6)
    assert parameters["master_mirror_ratio"] == pytest.approx(1.002, rel=1e-8)
    assert parameters["reference_temp_linear_per_k"] == pytest.approx(0.003, rel=1e-6)
    assert parameters["reference_temp_square_per_k2"] == pytest.approx(1e-6, rel=1e-4)
    assert parameters["reference_supply_per_v"] == pytest.approx(0.005, rel=1e-6)


def test_leg_on_wrong_bit_shows_in_parameters():
    parameters = parameters_of(block_log(legs={16: 16, 8: 12, 4: 0, 2: 2, 1: 1}))
    assert parameters["trim_dac_leg3_units"] == pytest.approx(12, rel=1e-7)
    assert parameters["trim_dac_leg2_units"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_missing_or_garbled_block_figure_fails(damage):
    lines = block_log().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("idac_code8 ")]
    else:
        lines = ["test_code14 = 1.0O2e+00" if line.startswith("test_code14 ") else line
                 for line in lines]
    with pytest.raises(ngspice.SimulationError):
        parameters_of("\n".join(lines))


def test_no_dac_current_fails():
    with pytest.raises(model_trim.ModelError):
        parameters_of(block_log(base_ua=0.0))


def test_block_deck_sets_every_code():
    deck = model_trim.block_deck("header.spice", "netlist.spice", "title", True)
    code14 = deck.split("let idac_code14")[0].rsplit("op\n", 2)[-2]
    assert "alter vtrim4 dc=0" in code14 and "alter vtrim3 dc=3.3" in code14
    assert "alter vtrim0 dc=0" in code14
    assert deck.count("\nop\n") == len(model_trim.BLOCK_CODES) + 4


# mismatch runs

def test_mismatch_header_takes_mismatch_sections():
    nominal = ngspice.header("tt", 3.3, 27) + ".lib /nowhere/cornerDIO.lib dio_tt\n"
    header = model_trim.mismatch_header(nominal, 5)
    assert "mos_tt_mismatch" in header and "res_typ_mismatch" in header
    assert "dio_tt_mismatch" not in header
    assert header.count(".option seed=5") == 1
    assert ".option seed=9" not in model_trim.mismatch_header(header + ".option seed=9\n", 5)


def test_header_without_mismatch_sections_fails():
    with pytest.raises(model_trim.ModelError):
        model_trim.mismatch_header(".temp 27\n.lib /nowhere/cornerDIO.lib dio_tt\n", 5)


def synthetic_samples(count, unit_sigma, reference_sigma, ratio_sigma):
    rng = np.random.default_rng(11)
    samples = []
    for _ in range(count):
        base = 56 * (1 + unit_sigma / math.sqrt(56) * rng.standard_normal())
        unit = 1 / 70 * (1 + reference_sigma * rng.standard_normal()) * base / 56
        sample = {"reference_unit_ua": unit,
                  "master_mirror_ratio": 1 + ratio_sigma * rng.standard_normal()}
        for bit in model_trim.LEG_BITS:
            units = 1 << bit
            leg = units * (1 + unit_sigma / math.sqrt(units) * rng.standard_normal())
            sample[f"trim_dac_leg{bit}_units"] = leg * 56 / base
        samples.append(sample)
    return samples


def test_spread_recovers_known_sigmas():
    spread = model_trim.spread_from(synthetic_samples(3000, 0.005, 0.02, 0.01))
    assert spread.unit_sigma == pytest.approx(0.005, rel=0.06)
    assert spread.reference_sigma == pytest.approx(0.02, rel=0.06)
    assert spread.ratio_sigma == pytest.approx(0.01, rel=0.06)


def test_leg_without_current_leaves_spread_finite():
    samples = synthetic_samples(3000, 0.005, 0.02, 0.01)
    for sample in samples:
        sample["trim_dac_leg3_units"] += sample["trim_dac_leg2_units"]
        sample["trim_dac_leg2_units"] = 0.0
    spread = model_trim.spread_from(samples)
    assert spread.unit_sigma == pytest.approx(0.005, rel=0.06)

    parameters = model_trim.draw(4, ideal(trim_dac_leg3_units=12.0, trim_dac_leg2_units=0.0), spread)
    assert parameters["trim_dac_leg2_units"] == 0.0
    assert parameters["trim_dac_leg3_units"] == pytest.approx(12, rel=0.02)


def test_equal_mismatch_runs_fail():
    with pytest.raises(model_trim.ModelError, match="mismatch did not act"):
        model_trim.spread_from(synthetic_samples(5, 0.0, 0.0, 0.0))


# command bench

def test_bench_without_signoff_files_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_trim.main() == 2

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert model_trim.main() == 2


def test_bench_refuses_other_than_trim_point(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(model_trim.ModelError, match="SIGNOFF_TEMP"):
        model_trim.bench()
