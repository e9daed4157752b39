#!/usr/bin/env python3
"""Sequencer self-checking bench in Icarus, around karcv_seq and the real-number model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches" / "seq" / "karcv_seq_tb.sv"
MODEL = ROOT / "model" / "karcv_model.sv"
RTL = ROOT / "rtl" / "karcv_seq.sv"

# The plan's design-centre figures. This bench checks the frame timing, not the gain, so
# these are never replaced by block-run values.
MODEL_PLUSARGS = {
    "corner": "tt",
    "carrier_peak_v": 0.5,
    "ca_gain_high_v_per_ff": 0.0005,
    "ca_phase_high_deg": 180,
    "ca_gain_low_v_per_ff": 0.002,
    "ca_phase_low_deg": 180,
    "lo_lag_deg": 0,
    "demod_gain": -0.788,
    "demod_cubic_per_v2": 0,
    "lpf_gain": 4,
    "lpf_f0_hz": 50000,
    "lpf_q": 0.707,
    "offset_ff_per_ff_cfb": -1,
    "cfb_imbalance_ff": 0,
    "ca_noise_af_rthz": 0,
    "downstream_noise_v_rthz": 0,
    "noise": 0,
}

SUMMARY_NAMES = ("failures", "unknown_outputs")
COVERAGE_LINE = re.compile(r"^checked (\d+) samples over (\d+) cycles", re.MULTILINE)


class BenchError(Exception):
    pass


def parse_summary(text):
    """failures and unknown_outputs from a bench log; each must appear exactly once."""
    figures = {}
    for name in SUMMARY_NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log has {len(found)} '{name} =' lines, expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    coverage = COVERAGE_LINE.search(text)
    if coverage is None:
        raise BenchError("the log has no 'checked N samples' line, so the bench did not finish")
    if int(coverage.group(1)) == 0:
        raise BenchError("the bench checked no samples")
    return figures


def plusargs():
    return [f"+{key}={value}" for key, value in MODEL_PLUSARGS.items()]


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log})")


def run_bench(sources, work, label, defines=()):
    """Compile the bench with the given sequencer sources, run it and return its figures."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    files = [Path(path) for path in sources] + [MODEL, TESTBENCH]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    image = work / f"{label}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", *defines, "-s", "karcv_seq_tb", "-o", str(image)] + [str(path) for path in files]
    run(command, work / f"{label}_compile.log", ROOT)

    log = work / f"{label}.log"
    run(["vvp", "-n", str(image), *plusargs()], log, work)
    text = log.read_text()
    for line in text.splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN", "further", "checked")):
            print(line)
    if re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise BenchError(f"the simulation stopped on an error (log {log})")
    return parse_summary(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_work" / "bench"))
    try:
        figures = run_bench([RTL], work, "seq_rtl")
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    for name in SUMMARY_NAMES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
