"""Known-answer tests of the model's driver and record helpers, and short Icarus runs of the model."""
import json
import subprocess
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

PLAN = CASES / "model_params_plan.json"


def two_level_trace(low_v, high_v, step_us=0.1):
    t_us = np.arange(0.0, 170.0 + step_us / 2, step_us)
    return t_us, np.where(t_us < 110.002, low_v, high_v)


# two-point measurement

def test_two_point_known_slope():
    t_us, vout = two_level_trace(-3.1, 3.1)
    measured = run_model.measure_two_point(t_us, vout)
    assert measured["vout_m2"] == pytest.approx(-3100.0, rel=1e-12)
    assert measured["vout_p2"] == pytest.approx(3100.0, rel=1e-12)
    assert measured["sens_mv_per_ff"] == pytest.approx(1.55, rel=1e-12)


def test_two_point_keeps_scale_and_sign():
    t_us, vout = two_level_trace(-3.1, 3.1)
    assert run_model.measure_two_point(t_us, 2 * vout)["sens_mv_per_ff"] == pytest.approx(3.1, rel=1e-12)
    assert run_model.measure_two_point(t_us, -vout)["sens_mv_per_ff"] == pytest.approx(-1.55, rel=1e-12)
    assert run_model.measure_two_point(t_us, vout, step_ff=1000.0)["sens_mv_per_ff"] == pytest.approx(6.2, rel=1e-12)


def test_two_point_averages_only_its_windows():
    # a ramp between the windows and spikes outside them must not move the means
    t_us = np.arange(0.0, 170.05, 0.1)
    vout = np.interp(t_us, [0, 95, 110, 155, 170], [5.0, 1.0, 1.0, 2.0, 2.0])
    vout[t_us < 94.9] = 50.0
    vout[(t_us > 110.1) & (t_us < 154.9)] = -50.0
    measured = run_model.measure_two_point(t_us, vout)
    assert measured["vout_m2"] == pytest.approx(1000.0, rel=1e-9)
    assert measured["vout_p2"] == pytest.approx(2000.0, rel=1e-9)
    assert measured["sens_mv_per_ff"] == pytest.approx(0.25, rel=1e-9)


def test_two_point_ramp_within_a_window():
    # a rising ramp over 155 to 170 us averages to its midpoint
    t_us = np.arange(0.0, 170.05, 0.1)
    vout = np.where(t_us < 120, 0.0, (t_us - 155.0) * 0.01)
    measured = run_model.measure_two_point(t_us, vout)
    assert measured["vout_m2"] == pytest.approx(0.0, abs=1e-12)
    assert measured["vout_p2"] == pytest.approx(75.0, rel=1e-6)


def test_offset_from_step():
    # 15.76 mV at dC = 0 and 1.576 mV/fF of gain is 10 fF
    t_us, vout = two_level_trace(0.01576, 0.01576 + 1.576)
    assert run_model.offset_from_step(t_us, vout) == pytest.approx(10.0, rel=1e-9)
    assert run_model.offset_from_step(t_us, -vout) == pytest.approx(10.0, rel=1e-9)
    t_us, vout = two_level_trace(-0.01576, -0.01576 + 1.576)
    assert run_model.offset_from_step(t_us, vout) == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("cut", ["short", "ends_early", "starts_late", "nan", "shapes", "time_backwards"])
def test_two_point_refuses_garbled_traces(cut):
    t_us, vout = two_level_trace(-3.1, 3.1)
    if cut == "short":
        t_us, vout = t_us[:1], vout[:1]
    elif cut == "ends_early":
        t_us, vout = t_us[t_us < 160], vout[t_us < 160]
    elif cut == "starts_late":
        t_us, vout = t_us[t_us > 100], vout[t_us > 100]
    elif cut == "nan":
        vout = vout.copy()
        vout[1000] = np.nan
    elif cut == "shapes":
        vout = vout[:-1]
    else:
        t_us = t_us[::-1]
    with pytest.raises(ModelError):
        run_model.measure_two_point(t_us, vout)


# parameters, stimulus and output files

def plan():
    return json.loads(PLAN.read_text())


def test_plan_case_says_it_is_no_run():
    assert "no circuit was run" in plan()["about"]


def test_plan_sensitivities_are_the_design_centre():
    params = run_model.check_params(plan())
    assert run_model.sensitivity_v_per_ff(params, 0) == pytest.approx(1.576e-3, rel=1e-9)
    assert run_model.sensitivity_v_per_ff(params, 1) == pytest.approx(6.30e-3, rel=1e-9)


def test_sensitivity_follows_phase():
    params = dict(plan(), ca_phase_high_deg=0.0)
    assert run_model.sensitivity_v_per_ff(params, 0) == pytest.approx(-1.576e-3, rel=1e-9)
    params = dict(plan(), ca_phase_high_deg=120.0)
    assert run_model.sensitivity_v_per_ff(params, 0) == pytest.approx(0.788e-3, rel=1e-9)


def test_lo_lag_adds_to_the_ca_phase():
    params = dict(plan(), ca_phase_high_deg=-12.0, lo_lag_deg=12.0)
    assert run_model.sensitivity_v_per_ff(params, 0) == pytest.approx(
        run_model.sensitivity_v_per_ff(dict(plan(), ca_phase_high_deg=0.0), 0), rel=1e-12)


@pytest.mark.parametrize("key", ["corner"] + list(run_model.NUMERIC_KEYS))
def test_missing_key_raises(key):
    params = plan()
    del params[key]
    with pytest.raises(ModelError, match=key):
        run_model.check_params(params)


@pytest.mark.parametrize("value", ["0.8", None, True, float("nan"), float("inf")])
def test_bad_value_raises(value):
    with pytest.raises(ModelError, match="demod_gain"):
        run_model.check_params(dict(plan(), demod_gain=value))


def test_plusargs_carry_every_key_exactly():
    arguments = run_model.plusargs(plan())
    assert "+ca_gain_high_v_per_ff=0.0004925" in arguments
    assert "+demod_gain=-0.8" in arguments
    assert "+corner=plan" in arguments
    assert len(arguments) == 1 + len(run_model.NUMERIC_KEYS)


def test_load_params_refuses_garbled_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(PLAN.read_text()[:-20])
    with pytest.raises(ModelError):
        run_model.load_params(path)
    with pytest.raises(ModelError):
        run_model.load_params(tmp_path / "absent.json")


@pytest.mark.parametrize("stimulus", [
    [],
    [(1.0, 0.0, 1, 0)],
    [(0.0, 0.0, 0, 0), (5.0, 0.0, 1, 0), (4.0, 0.0, 1, 0)],
    [(0.0, 0.0, 2, 0)],
    [(0.0, 0.0, 0)],
    [(0.0, float("nan"), 0, 0)],
])
def test_stimulus_refuses_bad_rows(tmp_path, stimulus):
    with pytest.raises(ModelError):
        run_model.write_stimulus(tmp_path / "stimulus.txt", stimulus)


def write_output(path, rows, end=True):
    text = "# t_us vout_v valid blank amp_rst range_q\n" + "".join(f"{row}\n" for row in rows)
    path.write_text(text + ("# end\n" if end else ""))


def test_read_output_known_file(tmp_path):
    path = tmp_path / "out.txt"
    write_output(path, ["0.0010 0.0 0 1 1 0", "1.0010 -1.5e-3 0 1 0 0", "2.0010 2.5e-1 1 0 0 1"])
    trace = run_model.read_output(path, 2.0, 1.0)
    assert list(trace["vout"]) == [0.0, -1.5e-3, 0.25]
    assert list(trace["valid"]) == [0, 0, 1]
    assert list(trace["blank"]) == [1, 1, 0]
    assert list(trace["amp_rst"]) == [1, 0, 0]
    assert list(trace["range_q"]) == [0, 0, 1]


@pytest.mark.parametrize("fault", ["no_end", "short", "garbled", "unknown", "missing"])
def test_read_output_refuses_faults(tmp_path, fault):
    path = tmp_path / "out.txt"
    rows = ["0.0010 0.0 0 1 1 0", "1.0010 -1.5e-3 0 1 0 0", "2.0010 2.5e-1 1 0 0 1"]
    if fault == "no_end":
        write_output(path, rows, end=False)
    elif fault == "short":
        write_output(path, rows[:2])
    elif fault == "garbled":
        write_output(path, rows[:2] + ["2.0010 2.5e-1 1 0"])
    elif fault == "unknown":
        write_output(path, rows[:2] + ["2.0010 2.5e-1 x 0 0 1"])
    if fault != "missing":
        assert path.is_file()
    with pytest.raises(ModelError):
        run_model.read_output(path, 2.0, 1.0)


def test_garbled_case_file_is_refused():
    with pytest.raises(ModelError):
        run_model.read_output(CASES / "model_out_garbled.txt", 2.0, 1.0)


# linearity helpers

def test_linearity_fit_straight_line():
    dc_ff = np.linspace(-2000, 2000, 41)
    slope, intercept, deviation = records.linearity_fit(dc_ff, 1.576e-3 * dc_ff + 0.02, 2000.0)
    assert slope == pytest.approx(1.576e-3, rel=1e-12)
    assert intercept == pytest.approx(0.02, rel=1e-9)
    assert np.max(np.abs(deviation)) == pytest.approx(0.0, abs=1e-9)


def test_linearity_fit_cubic_bow():
    # y = x - 0.01 x^3 on x in [-1, 1], 41 points; the fitted line and residual by hand
    x = np.linspace(-1, 1, 41)
    dc_ff = 500.0 * x
    vout = -1e-3 * (dc_ff - 0.01 * dc_ff ** 3 / 500.0 ** 2)
    slope, _, deviation = records.linearity_fit(dc_ff, vout, 500.0)
    fitted = np.sum(x * (x - 0.01 * x ** 3)) / np.sum(x * x)
    assert slope == pytest.approx(-1e-3 * fitted, rel=1e-12)
    end_residual = (1 - 0.01) - fitted
    assert deviation[-1] == pytest.approx(-100 * end_residual / fitted, rel=1e-9)
    assert deviation[0] == pytest.approx(100 * end_residual / fitted, rel=1e-9)


@pytest.mark.parametrize("where", [5, 35])
def test_linearity_picks_the_larger_deviation_in_both_orders(where):
    dc_ff = np.linspace(-2000, 2000, 41)
    vout = 1.5e-3 * dc_ff
    vout[where] += 0.030
    vout[40 - where] += 0.010
    _, _, deviation = records.linearity_fit(dc_ff, vout, 2000.0)
    assert int(np.argmax(np.abs(deviation))) == where


def test_linearity_refuses_flat_or_short_input():
    with pytest.raises(ModelError):
        records.linearity_fit([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.0)
    with pytest.raises(ModelError):
        records.linearity_fit([0.0, 1.0], [0.0, 1.0], 2.0)


def test_settled_points_use_valid_samples_only():
    t_us = np.arange(0.0, 300.0, 0.5)
    vout = np.where(t_us < 150, 1.0, 2.0)
    valid = np.ones_like(t_us, dtype=int)
    spoiled = (t_us >= 120) & (t_us < 130)
    vout[spoiled] = 99.0
    valid[spoiled] = 0
    means = records.settled_points(t_us, vout, valid, [(100, 150), (250, 300)])
    assert list(means) == [1.0, 2.0]
    with pytest.raises(ModelError):
        records.settled_points(t_us, vout, np.zeros_like(valid), [(100, 150)])


# spectrum helpers

def test_spectrum_lines_and_sidebands():
    sample_hz = 500e3
    t = np.arange(256000) / sample_hz
    signal = 1.5 * np.sin(2 * np.pi * 2750 * t) + 0.15 * np.sin(2 * np.pi * 2760 * t) + 0.03 * np.sin(2 * np.pi * 2740 * t)
    freqs, spectrum = records.amplitude_spectrum(signal + 0.7, sample_hz)
    assert records.line_amplitude(freqs, spectrum, 2750) == pytest.approx(1.5, rel=2e-3)
    assert records.line_amplitude(freqs, spectrum, 2760) == pytest.approx(0.15, rel=2e-3)
    assert records.line_amplitude(freqs, spectrum, 2740) == pytest.approx(0.03, rel=2e-3)
    assert records.line_amplitude(freqs, spectrum, 4000) < 1e-4


def test_noise_density_of_white_noise():
    sample_hz = 500e3
    density = 200e-9
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, density * np.sqrt(sample_hz / 2), 256000)
    freqs, spectrum = records.amplitude_spectrum(noise, sample_hz)
    assert records.noise_density(freqs, spectrum, (5000, 15000)) == pytest.approx(density, rel=0.05)


def test_noise_density_skips_listed_lines():
    # lines every 20 Hz spoil half the bins; skipping them gives the density back
    sample_hz = 500e3
    density = 200e-9
    t = np.arange(256000) / sample_hz
    noise = np.random.default_rng(11).normal(0.0, density * np.sqrt(sample_hz / 2), len(t))
    lines = np.arange(5000.0, 15001.0, 20.0)
    spoiled = noise + sum(1e-5 * np.sin(2 * np.pi * frequency * t) for frequency in lines)
    freqs, spectrum = records.amplitude_spectrum(spoiled, sample_hz)
    assert records.noise_density(freqs, spectrum, (5000, 15000)) > 1.3 * density
    assert records.noise_density(freqs, spectrum, (5000, 15000), lines, 4) == pytest.approx(density, rel=0.08)


def test_frame_lines_hz():
    lines = records.frame_lines_hz(5000.0)
    for frequency in (1953.125, 3906.25, 2750.0, 2760.0, 796.875, 786.875, 4703.125, 4713.125):
        assert min(abs(np.array(lines) - frequency)) < 1e-9
    assert max(lines) <= 5000.0 and min(lines) > 0


def test_expected_output_density():
    # pi/2 x 0.09 aF x 1.576 mV/fF = 222.8 nV, 40 nV x 4 = 160 nV, root sum of squares 274.3 nV
    params = run_model.check_params(plan())
    assert records.expected_output_density(params) == pytest.approx(274.30e-9, rel=1e-4)
    doubled = dict(params, downstream_noise_v_rthz=80e-9)
    assert records.expected_output_density(doubled) == pytest.approx(np.hypot(222.81e-9, 320e-9), rel=1e-4)


def test_spectrum_refuses_short_record():
    with pytest.raises(ModelError):
        records.amplitude_spectrum(np.zeros(4), 1e6)
    with pytest.raises(ModelError):
        records.amplitude_spectrum(np.array([0.0] * 20 + [np.nan]), 1e6)


# the model itself, one short run of each range

def require_icarus():
    # Missing tools fail these tests rather than skip them, so a machine without Icarus cannot pass.
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is not installed ({', '.join(missing)} not found), so the model cannot run")


@pytest.mark.parametrize("range_lo", [0, 1])
def test_model_two_point_matches_the_product(tmp_path, range_lo):
    require_icarus()
    params = run_model.check_params(plan())
    name = "low" if range_lo else "high"
    ca_peak_v = abs(params[f"ca_gain_{name}_v_per_ff"]) * run_model.TWO_POINT_FF[range_lo]
    compression = 1 - params["demod_cubic_per_v2"] * ca_peak_v ** 2
    expected = run_model.sensitivity_v_per_ff(params, range_lo) * 1e3 * compression
    measured = run_model.two_point(params, tmp_path, range_lo=range_lo)
    assert measured["sens_mv_per_ff"] == pytest.approx(expected, rel=0.01)
    assert measured["vout_p2"] > 0 > measured["vout_m2"]


def test_model_offset_follows_cfb_imbalance(tmp_path):
    require_icarus()
    params = dict(plan(), cfb_imbalance_ff=8.0)
    assert run_model.offset_ff(params, tmp_path, noise=False) == pytest.approx(-8.0, rel=0.02)


def test_model_stops_on_missing_plusarg(tmp_path):
    require_icarus()
    image = run_model.compile_model(tmp_path)
    arguments = [argument for argument in run_model.plusargs(plan()) if not argument.startswith("+lpf_q=")]
    run_model.write_stimulus(tmp_path / "stimulus.txt", [(0.0, 0.0, 0, 0)])
    result = subprocess.run(["vvp", "-n", str(image), f"+stim={tmp_path / 'stimulus.txt'}",
                             f"+out={tmp_path / 'out.txt'}", "+t_stop_us=5", "+save_ns=100"] + arguments,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "lpf_q" in result.stdout + result.stderr
