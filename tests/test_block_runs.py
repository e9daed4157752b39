import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from modules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"



blocks = load("block_runs", ROOT / "benches" / "model" / "block_runs.py")
source = load("source_impedance", ROOT / "benches" / "model" / "source_impedance.py")
post = load("karcv_noise_post_test", ROOT / "benches" / "post" / "noise.py")
Error = blocks.BlockRunError


# results and tables

def test_results_read_every_name():
    values = blocks.read_results(CASES / "block_runs_results_good.txt", ["vdiff_re", "vsource_re"])
    assert values == {"vdiff_re": -4.9e-3, "vdiff_im": 5.3e-4, "vsource_re": 1.0}


def test_results_missing_name_fails():
    with pytest.raises(Error, match="lacks"):
        blocks.read_results(CASES / "block_runs_results_good.txt", ["vdiff_re", "vcmo_re"])


@pytest.mark.parametrize("case", ["block_runs_results_garbled.txt", "block_runs_results_nan.txt", "absent.txt"])
def test_results_bad_file_fails(case):
    with pytest.raises(Error):
        blocks.read_results(CASES / case, ["vdiff_re"])


def test_table_columns_by_name():
    table = blocks.read_table(CASES / "block_runs_table_good.txt", ["time", "vout_mv"])
    assert table["time"].tolist() == [0.0, 1e-6, 2e-6]
    assert table["vout_mv"].tolist() == [1.0, 2.0, 4.0]


def test_table_short_row_or_missing_column_fails():
    with pytest.raises(Error, match="columns"):
        blocks.read_table(CASES / "block_runs_table_short_row.txt", ["time", "vout_mv"])
    with pytest.raises(Error, match="lacks"):
        blocks.read_table(CASES / "block_runs_table_good.txt", ["time", "vout"])


# averaging

def carrier_wave(dc, ripple=0.7, stop=200e-6, step=5e-9):
    time = np.arange(0, stop + step / 2, step)
    return time, dc + ripple * np.sin(2 * np.pi * 1e6 * time) + 0.3 * ripple * np.cos(4 * np.pi * 1e6 * time)


def test_cycle_average_removes_carrier():
    time, value = carrier_wave(0.25)
    assert blocks.cycle_average(time, value, 60e-6, 80e-6) == pytest.approx(0.25, abs=1e-6)
    assert blocks.cycle_average(time, -value, 60e-6, 80e-6) == pytest.approx(-0.25, abs=1e-6)


def test_cycle_average_needs_whole_cycles_inside_the_wave():
    time, value = carrier_wave(0.25)
    with pytest.raises(Error, match="whole number"):
        blocks.cycle_average(time, value, 60e-6, 80.5e-6)
    with pytest.raises(Error, match="spans"):
        blocks.cycle_average(time, value, 190e-6, 210e-6)
    with pytest.raises(Error, match="increasing"):
        blocks.cycle_average(time[::-1], value, 60e-6, 80e-6)


def test_two_point_known_step():
    time, value = carrier_wave(-3100.0, ripple=40.0, stop=137e-6, step=20e-9)
    value = np.where(time > 82.002e-6, value + 6200.0, value)
    figures = blocks.measure_two_point(time, value)
    assert figures["vout_m2_mv"] == pytest.approx(-3100.0, abs=0.01)
    assert figures["vout_p2_mv"] == pytest.approx(3100.0, abs=0.01)
    assert figures["sens_mv_per_ff"] == pytest.approx(1.55, abs=1e-5)
    swapped = blocks.measure_two_point(time, -value)
    assert swapped["sens_mv_per_ff"] == pytest.approx(-1.55, abs=1e-5)
    low = blocks.measure_two_point(time, value, dc_span_ff=1000.0)
    assert low["sens_mv_per_ff"] == pytest.approx(6.2, abs=1e-4)


def test_two_point_short_run_fails():
    time, value = carrier_wave(1.0, stop=130e-6)
    with pytest.raises(Error, match="spans"):
        blocks.measure_two_point(time, value)


# charge amplifier figures

def ca_runs(per_ff, feedthrough_ff=0j, dc_ff=10.0, dc_fs_ff=2000.0, fs_ratio=1.0, vsource=1.0, cmo=(-0.97, -0.95)):
    """Responses of a CA whose output is per_ff times (dC + feedthrough_ff), each run scaled by vsource."""
    def run(dc, gain, vcmo):
        return (gain * (dc + feedthrough_ff) * vsource, vsource, vcmo * vsource)
    return {"pos": run(dc_ff, per_ff, cmo[0]), "neg": run(-dc_ff, per_ff, cmo[1]),
            "fs_pos": run(dc_fs_ff, per_ff * fs_ratio, cmo[0]), "fs_neg": run(-dc_fs_ff, per_ff * fs_ratio, cmo[1])}


def polar(magnitude, degrees):
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


def test_ca_figures_known_signal():
    runs = ca_runs(polar(1e-3, -170.0), complex(0.12, 0.25), fs_ratio=0.99, vsource=complex(0.6, 0.8))
    figures = blocks.ca_figures(runs, 10.0, 2000.0)
    assert figures["gain_v_per_ff"] == pytest.approx(5e-4)
    assert figures["phase_deg"] == pytest.approx(-170.0)
    assert figures["feedthrough_ff"] == pytest.approx(complex(0.12, 0.25))
    assert figures["fs_in_phase_ratio"] == pytest.approx(0.99)
    assert figures["offset_ff_per_ff_cfb"] == pytest.approx(-0.96)
    halved = blocks.ca_figures(runs, 10.0, 2000.0, carrier_peak=0.25)
    assert halved["gain_v_per_ff"] == pytest.approx(2.5e-4)


def test_ca_figures_feedthrough_leaves_the_gain_alone():
    # The single +10 fF run read this feedthrough as 1.2% of gain and 1.4 degrees of phase.
    clean = blocks.ca_figures(ca_runs(polar(1e-3, -7.4)), 10.0, 2000.0)
    fed = blocks.ca_figures(ca_runs(polar(1e-3, -7.4), complex(0.12, 0.25)), 10.0, 2000.0)
    assert fed["gain_v_per_ff"] == pytest.approx(clean["gain_v_per_ff"], rel=1e-12)
    assert fed["phase_deg"] == pytest.approx(clean["phase_deg"], abs=1e-9)
    assert clean["feedthrough_ff"] == pytest.approx(0)


def test_ca_figures_unequal_runs_in_both_orders():
    runs = ca_runs(polar(1e-3, -7.4), complex(0.12, 0.25), cmo=(-0.90, -1.00))
    swapped = dict(runs, pos=runs["neg"], neg=runs["pos"], fs_pos=runs["fs_neg"], fs_neg=runs["fs_pos"])
    figures = blocks.ca_figures(runs, 10.0, 2000.0)
    flipped = blocks.ca_figures(swapped, 10.0, 2000.0)
    assert flipped["gain_v_per_ff"] == pytest.approx(figures["gain_v_per_ff"])
    assert flipped["phase_deg"] == pytest.approx(figures["phase_deg"] + 180.0)
    assert flipped["feedthrough_ff"] == pytest.approx(-figures["feedthrough_ff"])
    assert flipped["offset_ff_per_ff_cfb"] == pytest.approx(figures["offset_ff_per_ff_cfb"]) == pytest.approx(-0.95)
    assert flipped["fs_in_phase_ratio"] == pytest.approx(1.0)


GARBLED_CA_RUNS = {
    "no negative run": lambda runs: {case: run for case, run in runs.items() if case != "neg"},
    "no change with dC": lambda runs: dict(runs, neg=runs["pos"]),
    "source off": lambda runs: dict(runs, pos=(runs["pos"][0], 0.0, runs["pos"][2])),
}


@pytest.mark.parametrize("garble", GARBLED_CA_RUNS)
def test_ca_figures_garbled_runs_fail(garble):
    with pytest.raises(Error):
        blocks.ca_figures(GARBLED_CA_RUNS[garble](ca_runs(polar(1e-3, -7.4))), 10.0, 2000.0)


@pytest.mark.parametrize("dc_ff, dc_fs_ff", [(0.0, 2000.0), (10.0, -2000.0), (math.nan, 2000.0)])
def test_ca_figures_bad_dc_fails(dc_ff, dc_fs_ff):
    with pytest.raises(Error, match="dC"):
        blocks.ca_figures(ca_runs(polar(1e-3, -7.4)), dc_ff, dc_fs_ff)


def recorded_ca_runs(case):
    names = ["dc_ff", "dc_fs_ff"] + [f"{signal}_{run}_{part}" for run in blocks.CA_CASES
                                     for signal in ("vdiff", "vsource", "vcmo") for part in ("re", "im")]
    values = blocks.read_results(CASES / case, names)
    runs = {run: tuple(complex(values[f"{signal}_{run}_re"], values[f"{signal}_{run}_im"])
                       for signal in ("vdiff", "vsource", "vcmo")) for run in blocks.CA_CASES}
    return runs, values["dc_ff"], values["dc_fs_ff"]


def test_ca_figures_of_the_extracted_ca_at_tt():
    # high range, every drawn block extracted, signoff's tt header
    figures = blocks.ca_figures(*recorded_ca_runs("block_runs_ca_tt_high.txt"))
    assert figures["gain_v_per_ff"] == pytest.approx(4.94707e-4, rel=1e-5)
    assert figures["phase_deg"] == pytest.approx(-7.41553, abs=1e-4)
    assert figures["feedthrough_ff"].real == pytest.approx(0.1175, abs=1e-4)
    assert figures["feedthrough_ff"].imag == pytest.approx(0.2493, abs=1e-4)
    assert figures["fs_in_phase_ratio"] == pytest.approx(0.99995, abs=1e-5)
    assert figures["offset_ff_per_ff_cfb"] == pytest.approx(-0.9451075, rel=1e-6)


def test_ca_results_without_a_case_fail():
    with pytest.raises(Error, match="lacks"):
        recorded_ca_runs("block_runs_ca_no_full_scale.txt")


def test_cfb_from_current():
    current = 2j * math.pi * 1e6 * 4e-12
    assert blocks.capacitance_from_current(current, 1e6) == pytest.approx(4e-12)
    assert blocks.capacitance_from_current(current, 2e6) == pytest.approx(2e-12)
    assert blocks.capacitance_from_current(-current, 1e6) == pytest.approx(-4e-12)


# demodulator

def demod_case(gain, cubic, offset=0.0, lpf_gain=4.0, lpf_offset=0.0):
    amplitudes = np.array([0.0, 0.1, 0.8])
    demod_dc = gain * (amplitudes - cubic * amplitudes**3) + offset
    return amplitudes, demod_dc, lpf_gain * demod_dc + lpf_offset


@pytest.mark.parametrize("gain, cubic", [(0.8, 0.02), (-0.8, 0.05), (0.4, -0.01)])
def test_demod_figures_recover_the_law(gain, cubic):
    figures = blocks.demod_figures(*demod_case(gain, cubic, offset=3e-3, lpf_gain=-4.0, lpf_offset=1e-2))
    assert figures["demod_gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["demod_cubic_per_v2"] == pytest.approx(cubic, rel=1e-9)
    assert figures["lpf_gain"] == pytest.approx(-4.0, rel=1e-9)


def test_demod_figures_bad_amplitudes_fail():
    amplitudes, demod_dc, filter_dc = demod_case(0.8, 0.02)
    with pytest.raises(Error, match="amplitudes"):
        blocks.demod_figures(amplitudes[[0, 2, 1]], demod_dc, filter_dc)
    with pytest.raises(Error, match="three"):
        blocks.demod_figures(amplitudes[:2], demod_dc[:2], filter_dc[:2])


# filter fit

def biquad(freq, gain, f0, quality):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / quality + w0**2)


@pytest.mark.parametrize("gain, f0, quality", [(4.0, 50e3, 0.707), (-4.0, 46e3, 0.76), (2.0, 100e3, 0.5)])
def test_fit_biquad_known_answer(gain, f0, quality):
    freq = np.logspace(3, 5, 41)
    figures = blocks.fit_biquad(freq, biquad(freq, gain, f0, quality))
    assert figures["lpf_f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert figures["lpf_q"] == pytest.approx(quality, rel=1e-6)
    assert figures["lpf_k"] == pytest.approx(gain, rel=1e-6)
    json.dumps(figures)


def test_fit_biquad_rejects_bad_input():
    freq = np.logspace(3, 5, 41)
    with pytest.raises(Error):
        blocks.fit_biquad(freq[:3], biquad(freq[:3], 4.0, 50e3, 0.7))
    response = biquad(freq, 4.0, 50e3, 0.7)
    response[5] = np.nan
    with pytest.raises(Error):
        blocks.fit_biquad(freq, response)
    with pytest.raises(Error):
        blocks.fit_biquad(freq, 4.0 * (1 + 2j * np.pi * freq / 50e3))


# downstream noise

def noise_terms(name):
    return post.read_terms(CASES / name)


def test_downstream_from_terms_known_answer():
    density, split = blocks.downstream_from_terms(noise_terms("block_runs_noise_base.txt"),
                                                  noise_terms("block_runs_noise_carrier.txt"), 4.0, post.PART)
    assert split["ahead_v2_per_hz"] == pytest.approx(9e-15)
    assert split["behind_v2_per_hz"] == pytest.approx(1.36e-13 / 16)
    assert density == pytest.approx(math.sqrt(9e-15 + 8.5e-15))
    doubled, _ = blocks.downstream_from_terms(noise_terms("block_runs_noise_base.txt"),
                                              noise_terms("block_runs_noise_carrier.txt"), 2.0, post.PART)
    assert doubled == pytest.approx(math.sqrt(9e-15 + 3.4e-14))


def test_downstream_from_terms_swapped_runs_differ():
    density, _ = blocks.downstream_from_terms(noise_terms("block_runs_noise_carrier.txt"),
                                              noise_terms("block_runs_noise_base.txt"), 4.0, post.PART)
    assert density == pytest.approx(math.sqrt(5.2e-12 + 1.2e-12 / 16))


def test_downstream_negative_or_missing_terms_fail():
    with pytest.raises(Error, match="negative"):
        blocks.downstream_from_terms(noise_terms("block_runs_noise_negative.txt"),
                                     noise_terms("block_runs_noise_carrier.txt"), 4.0, post.PART)
    base = noise_terms("block_runs_noise_base.txt")
    behind_only = {name: value for name, value in base.items() if not blocks.AHEAD_OF_QUAD.match(name)}
    with pytest.raises(Error, match="ahead"):
        blocks.downstream_from_terms(base, behind_only, 4.0, post.PART)
    with pytest.raises(Error, match="gain"):
        blocks.downstream_from_terms(base, noise_terms("block_runs_noise_carrier.txt"), 0.0, post.PART)


# chain and source impedance

def test_chain_sensitivity_of_the_plan():
    params = json.loads((CASES / "model_params_plan.json").read_text())
    assert blocks.chain_sensitivity(params) == pytest.approx(1.576e-3)
    assert blocks.chain_sensitivity(params, "low") == pytest.approx(6.30e-3)
    assert blocks.chain_sensitivity(dict(params, ca_phase_high_deg=0.0)) == pytest.approx(-1.576e-3)


def test_parameter_names_are_the_contract():
    params = json.loads((CASES / "model_params_plan.json").read_text())
    assert set(blocks.PARAMETER_NAMES) == set(params) - {"about"}


def test_window_edge_interpolated_both_orders():
    ohms = [50, 200, 1000, 2000, 5000, 10000]
    falling = [1.60, 1.59, 1.557, 1.50, 1.40, 1.30]
    edge = source.largest_inside(ohms, falling, 1.36, 1.84)
    assert edge == pytest.approx(10 ** (math.log10(5000) + (1.40 - 1.36) / (1.40 - 1.30) * math.log10(2)))
    rising = [1.60, 1.62, 1.70, 1.78, 1.86, 1.95]
    edge = source.largest_inside(ohms, rising, 1.36, 1.84)
    assert edge == pytest.approx(10 ** (math.log10(2000) + (1.84 - 1.78) / (1.86 - 1.78) * math.log10(2.5)))


def test_window_edge_whole_sweep_and_none():
    ohms = [50, 200, 1000]
    assert source.largest_inside(ohms, [1.5, 1.5, 1.5], 1.36, 1.84) == math.inf
    assert source.largest_inside(ohms, [1.2, 1.3, 1.35], 1.36, 1.84) == 0.0
    with pytest.raises(ValueError):
        source.largest_inside([200, 50, 1000], [1.5, 1.5, 1.5], 1.36, 1.84)


def test_downstream_negligible_negative_term_is_zeroed():
    # the downstream run takes the noise post's rule
    terms = {"m.xdemod.xnt.msky130": 4e-15, "m.xdemod.xnb2.msky130": -1.9e-50, "r.xlpf.xr1": 1e-15}
    cleaned, dropped = post.drop_negligible_negatives(terms)
    assert dropped == ["m.xdemod.xnb2.msky130"]
    assert cleaned["m.xdemod.xnb2.msky130"] == 0.0
    assert cleaned["m.xdemod.xnt.msky130"] == 4e-15


def test_sizable_negative_term_and_nan_stay():
    terms = {"m.xdemod.xnt.msky130": 4e-15, "m.xdemod.xnb2.msky130": -1e-20, "r.xlpf.xr1": math.nan}
    cleaned, dropped = post.drop_negligible_negatives(terms)
    assert dropped == []
    assert cleaned["m.xdemod.xnb2.msky130"] == -1e-20
    assert math.isnan(cleaned["r.xlpf.xr1"])


def test_negative_term_with_no_positive_total_stays():
    terms = {"m.xdemod.xnb2.msky130": -1.9e-50}
    _, dropped = post.drop_negligible_negatives(terms)
    assert dropped == []


# resistor noise

def test_zero_resistor_terms_give_no_figure():
    zero = noise_terms("block_runs_noise_resistors_zero.txt")
    with pytest.raises(Error, match="base run's res_high_po noise terms are zero"):
        blocks.downstream_from_terms(zero, noise_terms("block_runs_noise_carrier.txt"), 4.0, post.PART)
    with pytest.raises(Error, match="carrier run's res_high_po noise terms are zero"):
        blocks.downstream_from_terms(noise_terms("block_runs_noise_base.txt"), zero, 4.0, post.PART)


def test_missing_resistor_terms_give_no_figure():
    base = noise_terms("block_runs_noise_base.txt")
    without = {name: value for name, value in base.items() if not name.startswith("r.")}
    with pytest.raises(Error, match="missing"):
        blocks.downstream_from_terms(without, noise_terms("block_runs_noise_carrier.txt"), 4.0, post.PART)


def test_resistor_term_names_of_a_run():
    # print-all lines of the downstream run at tt: 35 res_high_po instances, two elements each
    terms = noise_terms("block_runs_noise_tt_base.txt")
    matched = [name for name in terms if blocks.RES_HIGH_PO_TERM.match(name)]
    assert len(matched) == 70
    assert "r.xbias.xr1.rbody" in matched and "r.xbias.xr1.rhead" in matched
    assert not any(post.PART.search(name) for name in matched)
    assert not any(blocks.RES_HIGH_PO_TERM.match(name) for name in ("r.rsp", "r.rld_ca", "r.xlpf.xr1p.rbody_thermal"))
    assert sum(terms[name] for name in matched) > 0


# plain decks

DECKS = ROOT / "benches" / "model"


@pytest.mark.parametrize("deck", sorted(path.name for path in DECKS.glob("*.sp")))
def test_every_deck_has_a_title_and_one_control_block(deck):
    lines = (DECKS / deck).read_text().splitlines()
    assert lines[0].startswith("karcv block run: ")
    assert sum(line.strip().lower() == ".control" for line in lines) == 1
    assert sum(line.strip().lower() == ".endc" for line in lines) == 1
    assert lines[-1].strip().lower() == ".end"


def test_deck_parameters_and_includes():
    title, body, control = blocks.load_deck(DECKS / "ca_ac.sp", low_range=1)
    assert title == "karcv block run: charge amplifier AC at 1 MHz with the chain load"
    assert ".param low_range=1" in body.splitlines()
    assert ".subckt karcv_dc_servo" in body and ".include" not in body
    assert "foreach dc_sv $dc_servos" in control and ".include" not in control
    _, body, _ = blocks.load_deck(DECKS / "demod.sp", amp_zero=0, amp_small=0.2, amp_large=0.9)
    assert ".param amp_zero=0 amp_small=0.2 amp_large=0.9" in body.splitlines()
    _, body, _ = blocks.load_deck(DECKS / "two_point.sp", low_range=1, dc_pf=0.5, rcar=50)
    assert f".include {ROOT / 'spice' / 'karcv_afe.spice'}" in body.splitlines()


def test_deck_parameter_must_be_there_once(tmp_path):
    with pytest.raises(Error, match="range_lo"):
        blocks.load_deck(DECKS / "ca_ac.sp", range_lo=1)
    twice = tmp_path / "twice.sp"
    twice.write_text("karcv block run: twice\n.param gain=1\n.param gain=2\n.control\nop\n.endc\n.end\n")
    with pytest.raises(Error, match="gain"):
        blocks.load_deck(twice, gain=3)
    with pytest.raises(Error, match="missing"):
        blocks.load_deck(tmp_path / "absent.sp")


def test_filter_decks_share_their_circuit():
    _, lpf_body, _ = blocks.load_deck(DECKS / "lpf_ac.sp")
    _, noise_body, _ = blocks.load_deck(DECKS / "downstream_noise.sp")
    assert lpf_body.strip() == noise_body.strip()


def test_demod_deck_copies_are_the_amplitudes():
    text = (DECKS / "demod.sp").read_text()
    for name, parameter in (("za", "amp_zero"), ("sm", "amp_small"), ("lg", "amp_large")):
        assert f"X{name} avdd lo0 lob0 blk0 blkb0 demod_copy amp={{{parameter}}}" in text
        assert f"v(x{name}.dop)" in text
    assert blocks.DEMOD_AMPLITUDES_V[0] == 0
