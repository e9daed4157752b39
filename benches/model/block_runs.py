#!/usr/bin/env python3
"""Transistor block runs that give the real-number model its parameters, and the two-point whole-circuit run."""

import concurrent.futures
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
INCLUDE = ROOT / "benches" / "include"
DECKS = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "model"))

from run_model import NUMERIC_KEYS  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

CARRIER_PEAK_V = 0.5
CARRIER_HZ = 1e6
SENSOR_DC_FF = 10.0
DEMOD_AMPLITUDES_V = (0.0, 0.1, 0.8)
FIT_BAND_HZ = (1e3, 100e3)

# the model reads the same names, in this order, after the corner
PARAMETER_NAMES = ("corner",) + NUMERIC_KEYS


class BlockRunError(Exception):
    pass


# reading results

def read_results(path, names):
    """The 'name value' lines a deck echoes, as floats; every name in names must be there and finite."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path} is missing: the deck gave no figures")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise BlockRunError(f"{path}: unexpected line {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BlockRunError(f"{path}: {words[0]} is not a number: {words[1]!r}")
        if not math.isfinite(value):
            raise BlockRunError(f"{path}: {words[0]} is {words[1]}")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockRunError(f"{path} lacks {missing}")
    return values


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path} is missing: the deck wrote no waveforms")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockRunError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BlockRunError(f"{path}:{number} has {len(words)} columns, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BlockRunError(f"{path}:{number} is not numeric: {line!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path} holds values that are not numbers")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise BlockRunError(f"{path} lacks columns {missing}; it has {header}")
    return {name: columns[name.lower()] for name in names}


# measurements

def cycle_average(time_s, value, start, stop, period=1.0 / CARRIER_HZ):
    """Mean of a waveform over whole periods from start to stop, by trapezoids on a fine uniform grid."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.shape != value.shape or time_s.size < 2:
        raise BlockRunError("time and value must be equal, non-trivial arrays")
    if np.any(np.diff(time_s) <= 0):
        raise BlockRunError("time is not strictly increasing")
    cycles = (stop - start) / period
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise BlockRunError(f"{start} to {stop} is not a whole number of periods of {period}")
    if time_s[0] > start + 1e-15 or time_s[-1] < stop - 1e-15:
        raise BlockRunError(f"the waveform spans {time_s[0]} to {time_s[-1]}, not {start} to {stop}")
    grid = np.linspace(start, stop, int(round(cycles)) * 400 + 1)
    samples = np.interp(grid, time_s, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def ca_figures(runs, dc_ff, dc_fs_ff, carrier_peak=CARRIER_PEAK_V):
    """CA figures from AC runs at +dC and -dC (pos, neg) and at full scale both ways (fs_pos, fs_neg).

    runs maps each case to (vdiff, vsource, vcmo). The difference of the flipped pair gives the
    gain (V peak per fF at the carrier peak) and phase of vdiff/vsource in degrees, and their mean
    the output that does not follow dC, in fF of that gain (feedthrough_ff, complex). The full-scale
    pair gives the in-phase gain again (fs_in_phase_ratio, against the small pair's), and
    offset_ff_per_ff_cfb is Re(vcmo/vsource), averaged over the small pair.
    """
    if not (dc_ff > 0 and dc_fs_ff > 0):
        raise BlockRunError(f"the sensor's dC must be positive, not {dc_ff} and {dc_fs_ff} fF")
    missing = [case for case in ("pos", "neg", "fs_pos", "fs_neg") if case not in runs]
    if missing:
        raise BlockRunError(f"the CA runs lack {missing}")
    ratios, cmo = {}, {}
    for case, (vdiff, vsource, vcmo) in runs.items():
        if vsource == 0:
            raise BlockRunError(f"the carrier source of the {case} run is zero")
        ratios[case] = complex(vdiff) / complex(vsource)
        cmo[case] = complex(vcmo) / complex(vsource)
    per_ff = (ratios["pos"] - ratios["neg"]) / (2 * dc_ff)
    if per_ff == 0:
        raise BlockRunError("the CA output does not follow dC")
    fs_per_ff = (ratios["fs_pos"] - ratios["fs_neg"]) / (2 * dc_fs_ff)
    phase = math.atan2(per_ff.imag, per_ff.real)
    return {
        "gain_v_per_ff": abs(per_ff) * carrier_peak,
        "phase_deg": math.degrees(phase),
        "offset_ff_per_ff_cfb": ((cmo["pos"] + cmo["neg"]) / 2).real,
        "feedthrough_ff": (ratios["pos"] + ratios["neg"]) / 2 / per_ff,
        "fs_in_phase_ratio": (fs_per_ff / per_ff).real,
    }


def demod_figures(amplitudes, demod_dc, filter_dc):
    """Gain, cubic term and filter gain from three input amplitudes, the first zero.

    The zero-amplitude copy removes the outputs' offsets. With r = v_dc/v at the other two,
    v_dc = g (v - a3 v^3) is solved exactly for g and a3; the filter gain is the slope of its
    output against its input over all three.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    demod_dc = np.asarray(demod_dc, dtype=float)
    filter_dc = np.asarray(filter_dc, dtype=float)
    if amplitudes.shape != (3,) or demod_dc.shape != (3,) or filter_dc.shape != (3,):
        raise BlockRunError("three amplitudes and three outputs of each are needed")
    if amplitudes[0] != 0 or not 0 < amplitudes[1] < amplitudes[2]:
        raise BlockRunError(f"amplitudes must be 0, small, large: {amplitudes}")
    small, large = amplitudes[1], amplitudes[2]
    ratio_small = (demod_dc[1] - demod_dc[0]) / small
    ratio_large = (demod_dc[2] - demod_dc[0]) / large
    gain = (ratio_small * large**2 - ratio_large * small**2) / (large**2 - small**2)
    if gain == 0:
        raise BlockRunError("the demodulator gives no output")
    cubic = (1 - ratio_small / gain) / small**2
    spread = demod_dc - demod_dc.mean()
    if np.sum(spread**2) == 0:
        raise BlockRunError("the filter input does not change with amplitude")
    lpf_gain = float(np.sum(spread * (filter_dc - filter_dc.mean())) / np.sum(spread**2))
    return {"demod_gain": float(gain), "demod_cubic_per_v2": float(cubic), "lpf_gain": lpf_gain}


def fit_biquad(freq_hz, h_complex):
    """Fit of H(s) = K w0^2 / (s^2 + s w0/Q + w0^2); returns lpf_f0_hz, lpf_q and lpf_k (signed).

    H (c0 + c1 s + c2 s^2) = 1 is linear in c0 = 1/K, c1 = 1/(K w0 Q), c2 = 1/(K w0^2), and
    weighting by H keeps every point's relative error alike.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    h_complex = np.asarray(h_complex, dtype=complex)
    if freq_hz.shape != h_complex.shape or freq_hz.size < 4:
        raise BlockRunError("at least four frequencies, each with a response, are needed")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(h_complex))) or np.any(freq_hz <= 0):
        raise BlockRunError("frequencies must be positive and responses finite")
    s = 2j * np.pi * freq_hz
    matrix = np.stack([h_complex, h_complex * s, h_complex * s**2], axis=1)
    design = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([np.ones(freq_hz.size), np.zeros(freq_hz.size)])
    scale = np.abs(design).max(axis=0)
    coefficients, *_ = np.linalg.lstsq(design / scale, target, rcond=None)
    c0, c1, c2 = (float(value) for value in coefficients / scale)
    if c0 == 0 or c2 == 0 or c0 / c2 <= 0 or c1 == 0:
        raise BlockRunError(f"the response is not a second-order low-pass: c = {c0, c1, c2}")
    w0 = math.sqrt(c0 / c2)
    quality = c0 / (w0 * c1)
    if quality <= 0:
        raise BlockRunError(f"the fit gives a negative Q ({quality})")
    return {"lpf_f0_hz": w0 / (2 * math.pi), "lpf_q": quality, "lpf_k": 1 / c0}


def capacitance_from_current(current, freq_hz, voltage=1.0):
    """C from the AC current through a capacitor driven by voltage at freq_hz: Im(I/V)/(2 pi f)."""
    return (complex(current) / complex(voltage)).imag / (2 * math.pi * freq_hz)


def measure_two_point(time_s, vout, period=1.0 / CARRIER_HZ, dc_span_ff=4000.0):
    """vout_m2, vout_p2 (units of vout) and their difference over dc_span_ff, from 77-82 us and 132-137 us."""
    low = cycle_average(time_s, vout, 77e-6, 82e-6, period)
    high = cycle_average(time_s, vout, 132e-6, 137e-6, period)
    return {"vout_m2_mv": low, "vout_p2_mv": high, "sens_mv_per_ff": (high - low) / dc_span_ff}


# Devices ahead of the switching quad, whose baseband noise the switches move to the carrier
AHEAD_OF_QUAD = re.compile(r"^[mr]\.xdemod\.(xnt|xm1|xm2|xrdp|xrdn|xnb)\.")
CIRCUIT_TERM = re.compile(r"^[mr]\.(xdemod|xlpf|xbias)\.")
# The kit's res_high_po holds two resistors, rhead and rbody. Their print-all totals read
# onoise_r.<instance>.rbody and .rhead, and their parts end in _thermal and _1overf.
RES_HIGH_PO_TERM = re.compile(r"^r\.(xdemod|xlpf|xbias)\.\S+\.(rbody|rhead)$")


def downstream_from_terms(base_terms, carrier_terms, lpf_gain_magnitude, part=None):
    """Differential density at the filter input (V/rtHz) from two .noise runs with lo static.

    base_terms are V^2/Hz at the filter output at 2.75 kHz, carrier_terms V^2/Hz at the
    demodulator output at the carrier plus 2.75 kHz. The switching moves the baseband noise of
    the devices ahead of the quad (tails, pair, degeneration, tail reference) up to the carrier
    and brings their noise near the carrier down, so those terms come from the carrier run.
    Every other device of the demodulator, filter and bias comes from the base run, divided by
    the filter's gain squared.
    Bench parts (sources, bias loads) are left out. part matches the names of a device's
    partial terms, which are already inside its total. Both runs must hold res_high_po terms
    above zero. Returns the density and the split.
    """
    if not (lpf_gain_magnitude > 0 and math.isfinite(lpf_gain_magnitude)):
        raise BlockRunError(f"the filter gain is not a positive number: {lpf_gain_magnitude}")

    def totals(terms):
        return {name: value for name, value in terms.items()
                if CIRCUIT_TERM.match(name) and not (part and part.search(name))}

    base, carrier = totals(base_terms), totals(carrier_terms)
    if not base or not carrier:
        raise BlockRunError("a noise run holds no terms of the demodulator, filter or bias")
    if not any(AHEAD_OF_QUAD.match(name) for name in carrier):
        raise BlockRunError("the carrier run holds no terms of the devices ahead of the quad")
    for run, terms in (("base", base), ("carrier", carrier)):
        bad = [name for name, value in terms.items() if not math.isfinite(value) or value < 0]
        if bad:
            raise BlockRunError(f"noise terms are negative or not a number, first {bad[0]}")

        # The kit's res_high_po cards set isnoisy=0, which ngspice ignores today. Should it ever
        # take effect, the resistors would drop out of the sum silently, so their terms must be there.
        resistors = [value for name, value in terms.items() if RES_HIGH_PO_TERM.match(name)]
        if not resistors or sum(resistors) <= 0:
            raise BlockRunError(f"the {run} run's res_high_po noise terms are {'zero' if resistors else 'missing'}; "
                                "the resistors' noise would be left out of the sum, so no figure is given "
                                "(the kit's cards set isnoisy=0, which ngspice has ignored so far)")
    ahead = sum(value for name, value in carrier.items() if AHEAD_OF_QUAD.match(name))
    behind = sum(value for name, value in base.items() if not AHEAD_OF_QUAD.match(name)) / lpf_gain_magnitude**2
    if ahead + behind <= 0:
        raise BlockRunError("the noise terms sum to zero")
    return math.sqrt(ahead + behind), {"ahead_v2_per_hz": ahead, "behind_v2_per_hz": behind}


def chain_sensitivity(params, range_name="high"):
    """Whole-circuit sensitivity in V/fF from a parameter set, before the cubic term."""
    gain = params[f"ca_gain_{range_name}_v_per_ff"]
    phase = math.radians(params[f"ca_phase_{range_name}_deg"] + params["lo_lag_deg"])
    return gain * math.cos(phase) * params["demod_gain"] * params["lpf_gain"]


# running decks

def _load_noise_post():
    spec = importlib.util.spec_from_file_location("karcv_noise_post", ROOT / "benches" / "post" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _parameter_line(line, values, found):
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+", re.IGNORECASE)
        line, count = pattern.subn(f"{name}={value}", line)
        found[name] += count
    return line


def load_deck(path, **values):
    """A plain deck as (title, body, control), with .param values set and relative includes resolved.

    values set the named .param entries, each of which must be in the deck exactly once. Files
    under benches/include are pasted in, because the operating-point check is included inside
    .control. Other relative includes get absolute paths.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    found = {name: 0 for name in values}
    body, control, inside = [], [], False
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
            continue
        if stripped in (".endc", ".end"):
            inside = False
            continue
        if stripped.startswith(".param"):
            line = _parameter_line(line, values, found)
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and not Path(match[1]).is_absolute():
            included = (path.parent / match[1]).resolve()
            if not included.is_file():
                raise BlockRunError(f"{path}: {match[1]} is missing")
            line = included.read_text() if included.parent == INCLUDE.resolve() else f".include {included}"
        (control if inside else body).append(line)
    unset = [name for name, count in found.items() if count != 1]
    if unset:
        raise BlockRunError(f"{path}: .param {', '.join(unset)} not found exactly once")
    return lines[0].strip(), "\n".join(body), "\n".join(control)


def _signoff_files(env):
    files = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = env.get(key)
        if not value or not Path(value).is_file():
            raise BlockRunError(f"{key} is not set to a file ({value!r})")
        files.append(Path(value).resolve())
    return files


def run_deck(env, folder, title, body, control):
    """Writes folder/run.sp around the corner's header and netlist, runs ngspice, returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    header, netlist = _signoff_files(env)
    deck = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body.strip(),
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    child_env = dict(os.environ)
    child_env.update({key: value for key, value in env.items() if key.startswith("SIGNOFF_")})
    child_env["SPICE_USERINIT_DIR"] = str(folder)
    child_env.setdefault("PDK_ROOT", "/opt/pdk")
    child_env.setdefault("PDK", "sky130A")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=child_env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice ended with {result.returncode} in {folder}; see run.log")
    return folder


def _log_checks(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        return ""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if line.startswith("check") or "rror" in line]
    return "; ".join(lines[:6])


def _results(folder, names, file="results.txt"):
    try:
        return read_results(Path(folder) / file, names)
    except BlockRunError as error:
        checks = _log_checks(folder)
        raise BlockRunError(f"{error}{' (' + checks + ')' if checks else ''}") from None


# block runs

CA_CASES = ("pos", "neg", "fs_pos", "fs_neg")


def ca_ac(env, workdir, rng):
    """AC runs of CA, CMO and bias with the sensor at 1 MHz in one range, dC flipped."""
    if rng not in ("high", "low"):
        raise BlockRunError(f"range must be 'high' or 'low', not {rng!r}")
    deck = load_deck(DECKS / "ca_ac.sp", low_range=int(rng == "low"))
    folder = run_deck(env, Path(workdir) / f"ca_ac_{rng}", *deck)
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("op ") or line.startswith("check "):
            print(f"{rng}: {line}")
    names = ["dc_ff", "dc_fs_ff"] + [f"{signal}_{case}_{part}" for case in CA_CASES
                                     for signal in ("vdiff", "vsource", "vcmo") for part in ("re", "im")]
    values = _results(folder, names)
    runs = {case: tuple(complex(values[f"{signal}_{case}_re"], values[f"{signal}_{case}_im"])
                        for signal in ("vdiff", "vsource", "vcmo")) for case in CA_CASES}
    figures = ca_figures(runs, values["dc_ff"], values["dc_fs_ff"])
    feedthrough = figures["feedthrough_ff"]
    print(f"note: {rng} range, the CA output that does not follow dC reads {feedthrough.real:.4f} "
          f"{feedthrough.imag:+.4f}j fF; the flipped runs leave it out of the gain")
    result = {f"ca_gain_{rng}_v_per_ff": figures["gain_v_per_ff"], f"ca_phase_{rng}_deg": figures["phase_deg"],
              f"ca_feedthrough_{rng}_re_ff": feedthrough.real, f"ca_feedthrough_{rng}_im_ff": feedthrough.imag,
              f"ca_fs_in_phase_ratio_{rng}": figures["fs_in_phase_ratio"]}
    if rng == "high":
        result["offset_ff_per_ff_cfb"] = figures["offset_ff_per_ff_cfb"]
    return result


def demod(env, workdir):
    """Transient of demodulator and filter at three input amplitudes; averages over 20 carrier cycles."""
    copies = dict(zip(("za", "sm", "lg"), DEMOD_AMPLITUDES_V))
    deck = load_deck(DECKS / "demod.sp", amp_zero=f"{copies['za']:g}", amp_small=f"{copies['sm']:g}",
                     amp_large=f"{copies['lg']:g}")
    folder = run_deck(env, Path(workdir) / "demod", *deck)
    nodes = [f"v(x{name}.{net})" for name in copies for net in ("dop", "don", "outp", "outn")]
    table = read_table(folder / "demod_wave.txt", ["time"] + nodes)
    demod_dc, filter_dc = [], []
    for name in copies:
        dop, don, outp, outn = (table[f"v(x{name}.{net})"] for net in ("dop", "don", "outp", "outn"))
        demod_dc.append(cycle_average(table["time"], dop - don, 60e-6, 80e-6))
        filter_dc.append(cycle_average(table["time"], outp - outn, 60e-6, 80e-6))
    return demod_figures(DEMOD_AMPLITUDES_V, demod_dc, filter_dc)


def clkgen_lo(env, workdir):
    """Transient of the clock block: lo's lag behind clk at 1 MHz, in degrees."""
    folder = run_deck(env, Path(workdir) / "clkgen_lo", *load_deck(DECKS / "clkgen_lo.sp"))
    values = _results(folder, ["lo_lag_deg", "lo_duty_error_ns"])
    # each edge is searched in the 50 ns before its clk edge and after it, so a lag outside
    # 0 to 45 degrees means an edge was missed or taken from another cycle
    if not 0 < values["lo_lag_deg"] < 45:
        raise BlockRunError(f"lo lags clk by {values['lo_lag_deg']:.2f} degrees, outside 0 to 45; see {folder}/run.log")
    return values


def lpf_ac(env, workdir):
    """AC of the filter behind the demodulator, with a biquad fit from 1 to 100 kHz."""
    folder = run_deck(env, Path(workdir) / "lpf_ac", *load_deck(DECKS / "lpf_ac.sp"))
    table = read_table(folder / "lpf_response.txt", ["freq_hz", "h_re", "h_im"])
    band = (table["freq_hz"] >= FIT_BAND_HZ[0] * 0.999) & (table["freq_hz"] <= FIT_BAND_HZ[1] * 1.001)
    return fit_biquad(table["freq_hz"][band], table["h_re"][band] + 1j * table["h_im"][band])


def ca_noise(env, workdir):
    """The noise bench's own deck and post step: resolution at the carrier plus 2.75 kHz."""
    folder = run_deck(env, Path(workdir) / "ca_noise", *load_deck(ROOT / "benches" / "noise.sp"))
    post = _load_noise_post()
    try:
        # the noise bench's own rules: negligible negative terms named, resistors must make noise
        _, notes = post.judge("CA noise", post.read_terms(folder / "noise_terms.txt"))
        resolution, _ = post.read_estimate(folder / "noise_estimate.txt")
    except post.MeasurementError as error:
        raise BlockRunError(f"CA noise: {error}") from None
    for note in notes:
        print(note)
    return {"ca_noise_af_rthz": resolution}


def downstream_noise(env, workdir):
    """.noise of demodulator and filter at 2.75 kHz, referred to the filter input."""
    folder = run_deck(env, Path(workdir) / "downstream_noise", *load_deck(DECKS / "downstream_noise.sp"))
    post = _load_noise_post()
    terms = {}
    for run in ("base", "carrier"):
        try:
            terms[run] = post.read_terms(folder / f"noise_terms_{run}.txt")
        except post.MeasurementError as error:
            raise BlockRunError(f"downstream noise: {error}") from None
        terms[run], dropped = post.drop_negligible_negatives(terms[run])
        for name in dropped:
            print(f"note: downstream noise, {run} run: {name} reads a negative term many orders below "
                  "the total and is counted as zero")
        if bad := post.unsound(terms[run]):
            worst = ", ".join(f"{name} {terms[run][name]:.3g}" for name in bad[:3])
            raise BlockRunError(f"downstream noise, {run} run: {len(bad)} terms are negative or not a number "
                                f"({worst}); the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, "
                                "and with lo static one pull-down of the quad-gate drivers is fully on, so "
                                "no figure is given at this corner")
    gain = _results(folder, ["lpf_gain_mag"])["lpf_gain_mag"]
    density, _ = downstream_from_terms(terms["base"], terms["carrier"], gain, post.PART)
    return {"downstream_noise_v_rthz": density}


def cfb_values(env, workdir):
    """Cfb+ and Cfb- of karcv_cmo from the currents into held inputs, cmo driven at 1 MHz."""
    folder = run_deck(env, Path(workdir) / "cfb", *load_deck(DECKS / "cfb.sp"))
    values = _results(folder, ["ip_im", "in_im", "vdrive"])
    if abs(values["vdrive"] - 1) > 1e-3:
        raise BlockRunError(f"the cmo drive reads {values['vdrive']} V, not 1 V")
    positive = capacitance_from_current(1j * values["ip_im"], CARRIER_HZ) * 1e15
    negative = capacitance_from_current(1j * values["in_im"], CARRIER_HZ) * 1e15
    if positive <= 0 or negative <= 0:
        raise BlockRunError(f"Cfb reads {positive} and {negative} fF; both must be positive")
    return {"cfb_pos_ff": positive, "cfb_neg_ff": negative, "cfb_imbalance_ff": positive - negative}


def extract_params(env, workdir, details=None):
    """Every block run for one corner or sample, three at a time, as the model's parameter set.

    details, if given, receives the cross-checks (the fitted filter gain, both Cfb values, and the
    CA's feedthrough and full-scale gain ratio in each range).
    """
    workdir = Path(workdir)
    jobs = {
        "ca_high": lambda: ca_ac(env, workdir, "high"),
        "ca_low": lambda: ca_ac(env, workdir, "low"),
        "demod": lambda: demod(env, workdir),
        "lpf_ac": lambda: lpf_ac(env, workdir),
        "clkgen_lo": lambda: clkgen_lo(env, workdir),
        "cfb": lambda: cfb_values(env, workdir),
        "ca_noise": lambda: ca_noise(env, workdir),
        "downstream_noise": lambda: downstream_noise(env, workdir),
    }
    results, errors, seconds = {}, [], {}

    def timed(name):
        start = time.monotonic()
        value = jobs[name]()
        seconds[name] = time.monotonic() - start
        return value

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {pool.submit(timed, name): name for name in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except BlockRunError as error:
                errors.append(f"{futures[future]}: {error}")
    for name in jobs:
        if name in seconds:
            print(f"note: {name} took {seconds[name]:.1f} s")
    if errors:
        for name in jobs:
            for key, value in results.get(name, {}).items():
                print(f"note: {key} {value:.6g}, no parameter set without the failed runs")
        raise BlockRunError("; ".join(sorted(errors)))

    seeded = bool(env.get("SIGNOFF_SEED", "").strip())
    params = {"corner": env.get("SIGNOFF_CORNER", ""), "carrier_peak_v": CARRIER_PEAK_V}
    for name in ("ca_high", "ca_low", "demod", "ca_noise", "downstream_noise"):
        params.update(results[name])
    params["lpf_f0_hz"] = results["lpf_ac"]["lpf_f0_hz"]
    params["lpf_q"] = results["lpf_ac"]["lpf_q"]
    params["lo_lag_deg"] = results["clkgen_lo"]["lo_lag_deg"]
    params["cfb_imbalance_ff"] = results["cfb"]["cfb_imbalance_ff"] if seeded else 0.0
    if details is not None:
        details.update(lpf_k=results["lpf_ac"]["lpf_k"], lo_duty_error_ns=results["clkgen_lo"]["lo_duty_error_ns"],
                       cfb_pos_ff=results["cfb"]["cfb_pos_ff"],
                       cfb_neg_ff=results["cfb"]["cfb_neg_ff"])
        for name in ("ca_high", "ca_low"):
            details.update({key: value for key, value in results[name].items() if key not in PARAMETER_NAMES})
    return {name: params[name] for name in PARAMETER_NAMES}


def compile_sequencer(workdir):
    """Builds the d_cosim wrapper of karcv_seq into workdir and returns the .vvp path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "karcv_seq_cosim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), str(ROOT / "rtl" / "karcv_seq.sv"),
                             str(ROOT / "benches" / "cosim" / "karcv_seq_cosim.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BlockRunError(f"iverilog failed: {result.stderr.strip()}")
    return output


def two_point(env, workdir, rcar_ohm=1000.0, range_lo=0, vvp=None):
    """Whole-circuit transient, dC at -2 then +2 pF (-0.5/+0.5 with range_lo), carrier through rcar_ohm."""
    if range_lo not in (0, 1):
        raise BlockRunError(f"range_lo must be 0 or 1, not {range_lo!r}")
    if not rcar_ohm > 0:
        raise BlockRunError(f"the carrier source resistance must be positive, not {rcar_ohm}")
    folder = Path(workdir) / f"two_point_r{rcar_ohm:g}_{'low' if range_lo else 'high'}"
    vvp = Path(vvp) if vvp else compile_sequencer(folder)
    dc_pf = 0.5 if range_lo else 2.0
    title, body, control = load_deck(DECKS / "two_point.sp", low_range=range_lo, dc_pf=f"{dc_pf:g}",
                                     rcar=f"{rcar_ohm:g}")
    image = 'sim_args=["karcv_seq_cosim.vvp"]'
    if body.count(image) != 1:
        raise BlockRunError(f"two_point.sp does not name the sequencer image as {image}")
    body = body.replace(image, f'sim_args=["{vvp.resolve()}"]')
    folder = run_deck(env, folder, title, body, control)
    table = read_table(folder / "two_point.txt", ["time", "vout_mv"])
    return measure_two_point(table["time"], table["vout_mv"], dc_span_ff=2 * dc_pf * 1000)


def signoff_env():
    env = {key: value for key, value in os.environ.items() if key.startswith("SIGNOFF_")}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise BlockRunError(f"{key} is not set; run this through signoff")
    return env


def main():
    try:
        env = signoff_env()
        workdir = Path(env["SIGNOFF_DIR"]) / "blocks"
        extras = {}
        params = extract_params(env, workdir, extras)
    except BlockRunError as error:
        print(f"block runs: {error}", file=sys.stderr)
        return 1
    (Path(env["SIGNOFF_DIR"]) / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    for name, value in list(params.items())[1:] + list(extras.items()):
        print(f"{name} = {value:.6g}")
    print(f"chain_sens_mv_per_ff = {chain_sensitivity(params) * 1e3:.6g}")
    print(f"chain_sens_low_mv_per_ff = {chain_sensitivity(params, 'low') * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
