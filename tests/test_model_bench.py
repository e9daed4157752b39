import json
import math
import sys
from pathlib import Path

import pytest
from modules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"



model_bench = load("model_bench", ROOT / "benches" / "model" / "model_bench.py")
model_offset = load("model_offset", ROOT / "benches" / "model" / "model_offset.py")
records = load("records", ROOT / "model" / "records.py")
run_model = sys.modules["run_model"]


def case_params(name):
    params = json.loads((CASES / name).read_text())
    params.pop("about", None)
    return params


def test_equal_sensitivities_agree():
    assert model_bench.sens_error_pct(1.5563, 1.5563) == 0.0


def test_error_is_against_the_transistor_figure():
    assert model_bench.sens_error_pct(1.5665, 1.5563) == pytest.approx(0.65540, abs=1e-4)
    # a factor of 2 either way, in both orders
    assert model_bench.sens_error_pct(3.0, 1.5) == pytest.approx(100.0)
    assert model_bench.sens_error_pct(1.5, 3.0) == pytest.approx(50.0)


def test_swapped_sign_is_a_large_error():
    assert model_bench.sens_error_pct(1.5665, -1.5563) == pytest.approx(200.655, abs=1e-3)


@pytest.mark.parametrize("model, transistor", [
    (math.nan, 1.5), (1.5, math.inf), (1.5, 0.0), ("1.5", 1.5), (None, 1.5),
])
def test_missing_or_garbled_figures_raise(model, transistor):
    with pytest.raises(ValueError):
        model_bench.sens_error_pct(model, transistor)


# system resolution

def test_system_resolution_of_the_tt_figures():
    # CA .noise 0.0897 aF/rtHz and 117.7 nV/rtHz downstream, as in the CI run of 983a060 at tt
    params = dict(case_params("model_params_tt_blocks.json"), ca_noise_af_rthz=0.0897,
                  downstream_noise_v_rthz=117.7e-9)
    figures = model_bench.system_resolution(params)
    assert figures["system_ca_part_af"] == pytest.approx(0.0897 * math.pi / 2)
    in_phase = 0.00049647 * math.cos(math.radians(-6.20251))
    assert figures["system_downstream_part_af"] == pytest.approx(117.7e-9 / (in_phase * 0.795399) * 1e3)
    assert figures["system_resolution_af"] == pytest.approx(0.331, abs=0.0005)


@pytest.mark.parametrize("case", ["model_params_tt_blocks.json", "model_params_plan.json"])
def test_system_resolution_is_the_records_output_density_at_the_input(case):
    params = case_params(case)
    referred = records.expected_output_density(params) / abs(run_model.sensitivity_v_per_ff(params)) * 1e3
    assert model_bench.system_resolution(params)["system_resolution_af"] == pytest.approx(referred, rel=1e-12)


def test_system_resolution_ignores_signs_of_gain_and_phase():
    params = case_params("model_params_tt_blocks.json")
    flipped = dict(params, demod_gain=-params["demod_gain"], ca_phase_high_deg=params["ca_phase_high_deg"] + 180)
    assert model_bench.system_resolution(flipped)["system_resolution_af"] == pytest.approx(
        model_bench.system_resolution(params)["system_resolution_af"])


@pytest.mark.parametrize("change", [
    {"ca_noise_af_rthz": math.nan}, {"downstream_noise_v_rthz": None}, {"demod_gain": "0.8"},
    {"ca_noise_af_rthz": 0.0}, {"downstream_noise_v_rthz": -1e-7}, {"demod_gain": 0.0},
    {"ca_gain_high_v_per_ff": math.inf},
])
def test_system_resolution_that_cannot_be_formed_raises(change):
    params = dict(case_params("model_params_tt_blocks.json"), **change)
    with pytest.raises(ValueError):
        model_bench.system_resolution(params)


def test_system_resolution_missing_figure_raises():
    params = case_params("model_params_tt_blocks.json")
    del params["downstream_noise_v_rthz"]
    with pytest.raises(ValueError):
        model_bench.system_resolution(params)


# model offset on the placeholder chain

OTHER_CHAIN = dict(model_offset.PLACEHOLDER_CHAIN, ca_gain_high_v_per_ff=3e-4, ca_phase_high_deg=-20.0,
                   ca_gain_low_v_per_ff=1e-3, ca_phase_low_deg=15.0, demod_gain=-0.7, lpf_gain=4.5,
                   lpf_f0_hz=120e3, lpf_q=0.8, ca_noise_af_rthz=0.09, downstream_noise_v_rthz=1.2e-7)


@pytest.mark.parametrize("imbalance_ff", [2.0, -1.3])
def test_model_offset_does_not_depend_on_the_gain_chain(tmp_path, imbalance_ff):
    offsets = [run_model.offset_ff(model_offset.offset_params("tt", -0.973, imbalance_ff, chain),
                                   tmp_path / str(number), noise=False)
               for number, chain in enumerate((model_offset.PLACEHOLDER_CHAIN, OTHER_CHAIN))]
    assert offsets[0] == pytest.approx(-0.973 * imbalance_ff, rel=1e-6)
    assert offsets[1] == pytest.approx(offsets[0], rel=1e-6)


def test_model_offset_near_the_measured_chain(tmp_path):
    # The measured chain's cubic term and slower filter move the step's slope by under 0.1%.
    measured = case_params("model_params_tt_blocks.json")
    chain = {name: measured[name] for name in model_offset.PLACEHOLDER_CHAIN}
    placeholder = run_model.offset_ff(model_offset.offset_params("tt", -0.973, 2.0), tmp_path / "a", noise=False)
    full = run_model.offset_ff(model_offset.offset_params("tt", -0.973, 2.0, chain), tmp_path / "b", noise=False)
    assert full == pytest.approx(placeholder, rel=1e-3)


def test_offset_params_are_a_whole_model_set():
    params = model_offset.offset_params("tt", -0.97, 1.5)
    assert list(params) == list(model_offset.block_runs.PARAMETER_NAMES)
    assert run_model.check_params(params)["cfb_imbalance_ff"] == 1.5
