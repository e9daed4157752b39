#!/usr/bin/env python3
"""Long records from the model: the 41-point linearity sweep and the 2.75 kHz AM rate spectrum."""

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_model import ModelError, RESET_RELEASE_US, load_params, sensitivity_v_per_ff, simulate  # noqa: E402

SEED = 1

# linearity sweep
POINTS = 41
FULL_SCALE_FF = {0: 2000.0, 1: 500.0}
FIRST_POINT_US = 100.0
POINT_US = 150.0
SETTLE_US = 70.0
SWEEP_SAVE_US = 0.5

# AM record
FRAME_US = 512.0
FIRST_FRAME_US = 33.0
SETTLE_FRAMES = 2
RECORD_FRAMES = 1000
AM_SAVE_US = 2.0
AM_STEP_NS = 50.0
CARRIER_HZ = 2750.0
RATE_HZ = 10.0
AM_PEAK_FF = 1000.0
AM_DEPTH = 0.2
FRAME_HZ = 1e6 / FRAME_US
NOISE_BAND_HZ = (5000.0, 15000.0)


# settled points and the best-fit line

def sweep_stimulus(levels_ff, range_lo):
    stimulus = [(0.0, float(levels_ff[0]), 0, range_lo), (RESET_RELEASE_US, float(levels_ff[0]), 1, range_lo)]
    for index, level in enumerate(levels_ff[1:], 1):
        stimulus.append((FIRST_POINT_US + index * POINT_US, float(level), 1, range_lo))
    return stimulus


def settled_points(t_us, vout, valid, windows):
    """Mean of vout over the samples with valid high inside each (start, end) window."""
    t_us = np.asarray(t_us, dtype=float)
    vout = np.asarray(vout, dtype=float)
    valid = np.asarray(valid)
    if not (t_us.shape == vout.shape == valid.shape) or t_us.ndim != 1:
        raise ModelError("time, output and valid differ in shape")
    if not np.all(np.isfinite(vout)):
        raise ModelError("the output holds a value that is not finite")
    means = []
    for start, end in windows:
        inside = (t_us >= start) & (t_us < end) & (valid == 1)
        if np.count_nonzero(inside) < 10:
            raise ModelError(f"fewer than 10 valid samples between {start} and {end} us")
        means.append(float(np.mean(vout[inside])))
    return np.array(means)


def linearity_fit(dc_ff, vout, full_scale_ff):
    """Slope (V/fF), intercept (V) and deviation from the best-fit line in % of the full-scale output."""
    dc_ff = np.asarray(dc_ff, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if dc_ff.shape != vout.shape or len(dc_ff) < 3:
        raise ModelError("the sweep needs at least three points of input and output")
    if not (np.all(np.isfinite(dc_ff)) and np.all(np.isfinite(vout))):
        raise ModelError("the sweep holds a value that is not finite")
    slope, intercept = np.polyfit(dc_ff, vout, 1)
    if np.ptp(vout) == 0 or slope == 0:
        raise ModelError("the output does not move with the input")
    deviation = 100 * (vout - (slope * dc_ff + intercept)) / (abs(slope) * full_scale_ff)
    return float(slope), float(intercept), deviation


def linearity(params, outdir, source=""):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    lines = [f"Model linearity sweep, corner {params['corner']}, parameters {source}, seed {SEED}, noise on, "
             f"{POINTS} points a range, each the mean of its valid samples over the last "
             f"{POINT_US - SETTLE_US:g} us of {POINT_US:g} us"]
    for range_lo, name in ((0, "high"), (1, "low")):
        full_scale = FULL_SCALE_FF[range_lo]
        levels = np.linspace(-full_scale, full_scale, POINTS)
        stop_us = FIRST_POINT_US + POINTS * POINT_US
        started = time.monotonic()
        trace = simulate(params, sweep_stimulus(levels, range_lo), stop_us, outdir / f"work_{name}",
                         seed=SEED, save_step_us=SWEEP_SAVE_US)
        seconds = time.monotonic() - started
        windows = [(FIRST_POINT_US + index * POINT_US + SETTLE_US, FIRST_POINT_US + (index + 1) * POINT_US)
                   for index in range(POINTS)]
        settled = settled_points(trace["t_us"], trace["vout"], trace["valid"], windows)
        slope, intercept, deviation = linearity_fit(levels, settled, full_scale)
        rows = "".join(f"{level:.6g},{value:.9g},{dev:.6g}\n" for level, value, dev in zip(levels, settled, deviation))
        (outdir / f"linearity_{name}.csv").write_text("dc_ff,vout_v,deviation_pct_fs\n" + rows)
        expected = sensitivity_v_per_ff(params, range_lo)
        lines.append(f"{name} range (+/-{full_scale / 1000:g} pF): sensitivity {slope * 1e3:.5g} mV/fF "
                     f"(small-signal product {expected * 1e3:.5g}), intercept {intercept * 1e3:.4g} mV, "
                     f"nonlinearity {np.max(np.abs(deviation)):.4g} % FS, Icarus {seconds:.1f} s")
    (outdir / "linearity_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# spectrum

def amplitude_spectrum(vout, sample_hz):
    """Hann-windowed one-sided spectrum in volts peak, the window's coherent gain divided out."""
    vout = np.asarray(vout, dtype=float)
    if vout.ndim != 1 or len(vout) < 16 or not np.all(np.isfinite(vout)):
        raise ModelError("the record is short or holds a value that is not finite")
    window = np.hanning(len(vout))
    spectrum = np.abs(np.fft.rfft((vout - np.mean(vout)) * window)) * 2 / np.sum(window)
    return np.fft.rfftfreq(len(vout), 1 / sample_hz), spectrum


def line_amplitude(freqs, spectrum, frequency, half_width_bins=2):
    """Peak amplitude of a tone near frequency, from the power of the bins around its nearest bin.

    A Hann window spreads one tone over 1.5 bins of noise bandwidth, so the bins' power over
    1.5 gives the tone's power whether it falls on a bin or between two.
    """
    resolution = freqs[1] - freqs[0]
    centre = int(round(frequency / resolution))
    if centre - half_width_bins < 1 or centre + half_width_bins >= len(freqs):
        raise ModelError(f"{frequency} Hz is outside the spectrum")
    band = spectrum[centre - half_width_bins:centre + half_width_bins + 1]
    return float(math.sqrt(np.sum(band ** 2) / 1.5))


def noise_density(freqs, spectrum, band_hz, exclude_hz=(), exclude_bins=4):
    """White-noise density in V/rtHz from the median bin in the band, away from the listed lines."""
    resolution = freqs[1] - freqs[0]
    inside = (freqs >= band_hz[0]) & (freqs <= band_hz[1])
    for frequency in exclude_hz:
        inside &= np.abs(freqs - frequency) > exclude_bins * resolution
    if np.count_nonzero(inside) < 50:
        raise ModelError(f"fewer than 50 bins between {band_hz[0]} and {band_hz[1]} Hz")
    # the median of a chi-squared power with two degrees of freedom is ln 2 times its mean
    mean_power = np.median(spectrum[inside] ** 2) / math.log(2)
    return float(math.sqrt(mean_power / 2 / (1.5 * resolution)))


def frame_lines_hz(top_hz):
    """Where blanking puts lines: frame harmonics, mixed with the AM carrier and its rate sidebands."""
    lines = set()
    for harmonic in range(int(top_hz / FRAME_HZ) + 2):
        for carrier in (0.0, CARRIER_HZ, 2 * CARRIER_HZ, 3 * CARRIER_HZ):
            for rate in (-RATE_HZ, 0.0, RATE_HZ):
                for frequency in (harmonic * FRAME_HZ + carrier + rate, harmonic * FRAME_HZ - carrier - rate):
                    if 0 < abs(frequency) <= top_hz:
                        lines.add(abs(frequency))
    return sorted(lines)


def expected_output_density(params):
    """The flat-band output density that the model's two noise sources give, V/rtHz."""
    from_ca = (math.pi / 2) * params["ca_noise_af_rthz"] * 1e-3 * abs(sensitivity_v_per_ff(params, 0))
    from_downstream = params["downstream_noise_v_rthz"] * abs(params["lpf_gain"])
    return math.hypot(from_ca, from_downstream)


def am_input_ff(t_us):
    seconds = np.asarray(t_us) * 1e-6
    return AM_PEAK_FF * (1 + AM_DEPTH * np.sin(2 * np.pi * RATE_HZ * seconds)) * np.sin(2 * np.pi * CARRIER_HZ * seconds)


def am_spectrum(params, outdir, source=""):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    record_start = FIRST_FRAME_US + SETTLE_FRAMES * FRAME_US
    stop_us = record_start + RECORD_FRAMES * FRAME_US

    # dC moves once a carrier cycle, at the carrier's zero crossings
    steps = np.arange(0.0, math.ceil(stop_us) + 1)
    levels = am_input_ff(steps)
    stimulus = [(float(t), float(level), 0 if t < RESET_RELEASE_US else 1, 0) for t, level in zip(steps, levels)]
    stimulus.insert(33, (RESET_RELEASE_US, float(levels[32]), 1, 0))

    started = time.monotonic()
    trace = simulate(params, stimulus, stop_us, outdir / "work_am", seed=SEED, save_step_us=AM_SAVE_US,
                     step_ns=AM_STEP_NS)
    seconds = time.monotonic() - started
    inside = (trace["t_us"] >= record_start) & (trace["t_us"] < stop_us)
    vout = trace["vout"][inside]
    expected_samples = int(round(RECORD_FRAMES * FRAME_US / AM_SAVE_US))
    if len(vout) != expected_samples:
        raise ModelError(f"the record holds {len(vout)} samples, not {expected_samples}")
    freqs, spectrum = amplitude_spectrum(vout, 1e6 / AM_SAVE_US)

    carrier = line_amplitude(freqs, spectrum, CARRIER_HZ)
    lower = line_amplitude(freqs, spectrum, CARRIER_HZ - RATE_HZ)
    upper = line_amplitude(freqs, spectrum, CARRIER_HZ + RATE_HZ)
    floor = noise_density(freqs, spectrum, NOISE_BAND_HZ, frame_lines_hz(NOISE_BAND_HZ[1] + 1000))
    artefacts = [("frame rate", FRAME_HZ), ("2.75 kHz - frame rate", CARRIER_HZ - FRAME_HZ),
                 ("2.75 kHz + frame rate", CARRIER_HZ + FRAME_HZ), ("2 x frame rate", 2 * FRAME_HZ)]

    keep = freqs <= 20000.0
    rows = "".join(f"{f:.6f},{a:.6e}\n" for f, a in zip(freqs[keep], spectrum[keep]))
    (outdir / "am_spectrum.csv").write_text("frequency_hz,vout_v_peak\n" + rows)

    def dbc(value):
        return 20 * math.log10(value / carrier) if value > 0 else float("-inf")

    lines = [
        f"Model AM record, corner {params['corner']}, parameters {source}, seed {SEED}, noise on, model step {AM_STEP_NS:g} ns, "
        f"high range, dC = {AM_PEAK_FF:g} fF (1 + {AM_DEPTH:g} sin(2 pi {RATE_HZ:g} Hz t)) sin(2 pi {CARRIER_HZ:g} Hz t)",
        f"record: {RECORD_FRAMES} frames from {record_start:g} us, {len(vout)} samples at {1e6 / AM_SAVE_US:g} Hz, "
        f"Hann window, resolution {freqs[1]:.4g} Hz, Icarus {seconds:.1f} s",
        f"2.75 kHz line: {carrier * 1e3:.5g} mV peak, {carrier * 1e3 / AM_PEAK_FF:.5g} mV/fF "
        f"(settled small-signal product {sensitivity_v_per_ff(params, 0) * 1e3:.5g} mV/fF)",
        f"rate sidebands: {dbc(lower):.2f} dBc at -{RATE_HZ:g} Hz, {dbc(upper):.2f} dBc at +{RATE_HZ:g} Hz "
        f"(the input's {20 * math.log10(AM_DEPTH / 2):.2f} dBc)",
    ]
    for name, frequency in artefacts:
        lines.append(f"{name} ({frequency:g} Hz): {dbc(line_amplitude(freqs, spectrum, frequency)):.1f} dBc")
    lines.append(f"noise floor, {NOISE_BAND_HZ[0] / 1e3:g} to {NOISE_BAND_HZ[1] / 1e3:g} kHz away from the frame's lines: "
                 f"{floor * 1e9:.4g} nV/rtHz at the output (flat-band product of the parameters "
                 f"{expected_output_density(params) * 1e9:.4g} nV/rtHz)")
    (outdir / "am_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    records = {"linearity": linearity, "am_spectrum": am_spectrum}
    if len(argv) != 3 or argv[0] not in records:
        print("usage: records.py linearity|am_spectrum PARAMS.json OUTDIR", file=sys.stderr)
        return 2
    try:
        records[argv[0]](load_params(argv[1]), argv[2], argv[1])
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
