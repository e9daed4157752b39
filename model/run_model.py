#!/usr/bin/env python3
"""Run karcv_model in Icarus from a parameter set and a piecewise-constant stimulus."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "karcv_seq.sv", ROOT / "model" / "karcv_model.sv", ROOT / "model" / "karcv_model_tb.sv"]
VVP_NAME = "karcv_model.vvp"

NUMERIC_KEYS = (
    "carrier_peak_v",
    "ca_gain_high_v_per_ff",
    "ca_phase_high_deg",
    "ca_gain_low_v_per_ff",
    "ca_phase_low_deg",
    "lo_lag_deg",
    "demod_gain",
    "demod_cubic_per_v2",
    "lpf_gain",
    "lpf_f0_hz",
    "lpf_q",
    "offset_ff_per_ff_cfb",
    "cfb_imbalance_ff",
    "ca_noise_af_rthz",
    "downstream_noise_v_rthz",
)

# two-point stimulus
RESET_RELEASE_US = 32.2
STEP_US = 110.002
STOP_US = 170.0
LOW_WINDOW_US = (95.0, 110.0)
HIGH_WINDOW_US = (155.0, 170.0)
TWO_POINT_FF = {0: 2000.0, 1: 500.0}


class ModelError(Exception):
    pass


def load_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}")
    return check_params(params)


def check_params(params):
    """The parameter set with every key present and every number finite, as floats."""
    if not isinstance(params, dict):
        raise ModelError("the parameter set is not a JSON object")
    missing = [key for key in ("corner",) + NUMERIC_KEYS if key not in params]
    if missing:
        raise ModelError(f"the parameter set lacks {', '.join(missing)}")
    checked = {"corner": str(params["corner"])}
    if not checked["corner"] or any(character.isspace() for character in checked["corner"]):
        raise ModelError(f"corner {params['corner']!r} is empty or holds spaces")
    for key in NUMERIC_KEYS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} is not a finite number")
        checked[key] = float(value)
    if checked["lpf_f0_hz"] <= 0 or checked["lpf_q"] <= 0:
        raise ModelError("lpf_f0_hz and lpf_q must be positive")
    return checked


def sensitivity_v_per_ff(params, range_lo=0):
    """The small-signal product of the chain's gains, signed."""
    params = check_params(params)
    name = "low" if range_lo else "high"
    phase = params[f"ca_phase_{name}_deg"] + params["lo_lag_deg"]
    in_phase = params[f"ca_gain_{name}_v_per_ff"] * math.cos(math.radians(phase))
    return in_phase * params["demod_gain"] * params["lpf_gain"]


def plusargs(params):
    params = check_params(params)
    return [f"+corner={params['corner']}"] + [f"+{key}={params[key]!r}" for key in NUMERIC_KEYS]


def write_stimulus(path, stimulus):
    """Rows (t_us, dc_ff, rst_n, range_lo), starting at 0 and never going back in time."""
    if not stimulus:
        raise ModelError("the stimulus is empty")
    lines = []
    previous = None
    for number, row in enumerate(stimulus, 1):
        if len(row) != 4:
            raise ModelError(f"stimulus row {number} has {len(row)} fields, not 4: {row!r}")
        t_us, dc_ff, rst_n, range_lo = row
        if not (math.isfinite(t_us) and math.isfinite(dc_ff)):
            raise ModelError(f"stimulus row {number} is not finite: {row!r}")
        if rst_n not in (0, 1) or range_lo not in (0, 1):
            raise ModelError(f"stimulus row {number} has rst_n or range_lo other than 0 or 1: {row!r}")
        if previous is None and t_us != 0:
            raise ModelError(f"the stimulus starts at {t_us} us, not 0")
        if previous is not None and t_us < previous:
            raise ModelError(f"stimulus row {number} goes back in time: {row!r}")
        previous = t_us
        lines.append(f"{t_us!r} {float(dc_ff)!r} {int(rst_n)} {int(range_lo)}\n")
    Path(path).write_text("".join(lines))


def compile_model(workdir):
    """Compile once per folder, again only when a source is newer than the image."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / VVP_NAME
    if image.is_file() and all(image.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return image
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def read_output(path, t_stop_us, save_step_us):
    """The testbench's samples as arrays; a file without its end line or short of samples is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the model wrote no output")
    text = path.read_text()
    if not text.rstrip().endswith("# end"):
        raise ModelError(f"{path} has no end line: the run stopped early")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: not six numbers: {line!r}")
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not six finite numbers: {line!r}")
        rows.append(values)
    expected = int(round(t_stop_us / save_step_us)) + 1
    if len(rows) != expected:
        raise ModelError(f"{path} holds {len(rows)} samples, not the {expected} asked for")
    data = np.array(rows)
    return {
        "t_us": data[:, 0],
        "vout": data[:, 1],
        "valid": data[:, 2].astype(int),
        "blank": data[:, 3].astype(int),
        "amp_rst": data[:, 4].astype(int),
        "range_q": data[:, 5].astype(int),
    }


def simulate(params, stimulus, t_stop_us, workdir, seed=1, noise=True, save_step_us=0.1, step_ns=None):
    """Run the model over the stimulus and return its samples (vout in volts)."""
    arguments = plusargs(params)
    if t_stop_us <= 0 or save_step_us <= 0:
        raise ModelError("the stop time and the save step must be positive")
    workdir = Path(workdir).resolve()
    image = compile_model(workdir)
    stimulus_path = workdir / "stimulus.txt"
    output_path = workdir / "model_out.txt"
    write_stimulus(stimulus_path, stimulus)
    if output_path.exists():
        output_path.unlink()
    command = ["vvp", "-n", str(image), f"+stim={stimulus_path}", f"+out={output_path}",
               f"+t_stop_us={float(t_stop_us)!r}", f"+save_ns={save_step_us * 1e3!r}",
               f"+seed={int(seed)}", f"+noise={1 if noise else 0}"] + arguments
    if step_ns is not None:
        command.append(f"+step_ns={float(step_ns)!r}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    log = result.stdout + result.stderr
    (workdir / "model_run.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"vvp failed ({result.returncode}):\n{log}")
    return read_output(output_path, t_stop_us, save_step_us)


def window_mean(t_us, vout, start_us, end_us):
    """Mean of the samples in [start, end]; the samples must cover the window."""
    inside = (t_us >= start_us) & (t_us <= end_us)
    count = int(np.count_nonzero(inside))
    if count < 10:
        raise ModelError(f"only {count} samples between {start_us} and {end_us} us")
    spacing = np.max(np.diff(t_us))
    if t_us[inside][0] - start_us > spacing or end_us - t_us[inside][-1] > spacing:
        raise ModelError(f"the samples do not cover {start_us} to {end_us} us")
    return float(np.mean(vout[inside]))


def check_trace(t_us, vout):
    t_us = np.asarray(t_us, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if t_us.ndim != 1 or t_us.shape != vout.shape:
        raise ModelError(f"time and output differ in shape: {t_us.shape} and {vout.shape}")
    if len(t_us) < 2 or not np.all(np.isfinite(t_us)) or not np.all(np.isfinite(vout)):
        raise ModelError("the trace is short or holds a value that is not finite")
    if np.any(np.diff(t_us) <= 0):
        raise ModelError("the trace's time does not rise")
    return t_us, vout


def measure_two_point(t_us, vout, step_ff=4000.0, low_window=LOW_WINDOW_US, high_window=HIGH_WINDOW_US):
    """Window means of vout (V in, mV out) and their slope in mV/fF over a step of step_ff."""
    t_us, vout = check_trace(t_us, vout)
    if step_ff == 0:
        raise ModelError("the input step is zero")
    low = window_mean(t_us, vout, *low_window) * 1e3
    high = window_mean(t_us, vout, *high_window) * 1e3
    return {"vout_m2": low, "vout_p2": high, "sens_mv_per_ff": (high - low) / step_ff}


def offset_from_step(t_us, vout, step_ff=1000.0):
    """Input-referred offset in fF: the output at dC = 0 over the gain of a step of step_ff."""
    measured = measure_two_point(t_us, vout, step_ff)
    if measured["sens_mv_per_ff"] == 0:
        raise ModelError("the output does not move with the input")
    return measured["vout_m2"] / measured["sens_mv_per_ff"]


def two_point_stimulus(range_lo=0):
    amplitude = TWO_POINT_FF[range_lo]
    return [(0.0, -amplitude, 0, range_lo), (RESET_RELEASE_US, -amplitude, 1, range_lo),
            (STEP_US, amplitude, 1, range_lo)]


def two_point(params, workdir, range_lo=0, seed=1, noise=True):
    """Output at -FS and +FS (mV, keys vout_m2 and vout_p2) and the sensitivity in mV/fF.

    The low range steps between -0.5 and +0.5 pF; the keys keep the high range's names.
    """
    if range_lo not in (0, 1):
        raise ModelError(f"range_lo must be 0 or 1, not {range_lo!r}")
    trace = simulate(params, two_point_stimulus(range_lo), STOP_US, workdir, seed=seed, noise=noise)
    return measure_two_point(trace["t_us"], trace["vout"], 2 * TWO_POINT_FF[range_lo])


def offset_ff(params, workdir, seed=1, noise=True):
    """The model's input-referred offset with the parameter set's own Cfb imbalance, high range."""
    stimulus = [(0.0, 0.0, 0, 0), (RESET_RELEASE_US, 0.0, 1, 0), (STEP_US, 1000.0, 1, 0)]
    trace = simulate(params, stimulus, STOP_US, workdir, seed=seed, noise=noise)
    return offset_from_step(trace["t_us"], trace["vout"], 1000.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: run_model.py PARAMS.json [WORKDIR]", file=sys.stderr)
        return 2
    workdir = Path(argv[1]) if len(argv) == 2 else ROOT / "build" / "model_work" / "quick"
    try:
        params = load_params(argv[0])
        for range_lo, name in ((0, "high"), (1, "low")):
            measured = two_point(params, workdir, range_lo=range_lo)
            print(f"sens_mv_per_ff{'' if range_lo == 0 else '_low'} = {measured['sens_mv_per_ff']:.6g}")
            print(f"vout_m2_mv_{name} = {measured['vout_m2']:.6g}")
            print(f"vout_p2_mv_{name} = {measured['vout_p2']:.6g}")
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
