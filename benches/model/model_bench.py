#!/usr/bin/env python3
"""Model bench: block runs give the model its parameters, then model and transistors at +/-2 pF."""
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "model"))

import block_runs  # noqa: E402
import run_model  # noqa: E402


def sens_error_pct(model_sens, transistor_sens):
    """Model against transistors, in % of the transistor figure."""
    for value in (model_sens, transistor_sens):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"sensitivity is not a number: {value!r}")
    if transistor_sens == 0:
        raise ValueError("transistor sensitivity is zero")
    return 100.0 * abs(model_sens - transistor_sens) / abs(transistor_sens)


def system_resolution(params):
    """Input-referred system density in aF/rtHz, with its CA and downstream parts.

    The CA's .noise figure is raised by pi/2 for the odd harmonics that the square-wave
    demodulator folds down. The downstream density at the filter input is referred back
    through the demodulator's conversion gain and the CA's gain in phase with lo (V per fF).
    """
    names = ("ca_noise_af_rthz", "downstream_noise_v_rthz", "ca_gain_high_v_per_ff", "ca_phase_high_deg",
             "lo_lag_deg", "demod_gain")
    values = {}
    for name in names:
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a number: {value!r}")
        values[name] = float(value)
    in_phase = values["ca_gain_high_v_per_ff"] * math.cos(math.radians(values["ca_phase_high_deg"]
                                                                         + values["lo_lag_deg"]))
    gain_v_per_af = abs(in_phase * values["demod_gain"]) * 1e-3
    parts = {
        "system_ca_part_af": (math.pi / 2) * values["ca_noise_af_rthz"],
        "system_downstream_part_af": values["downstream_noise_v_rthz"] / gain_v_per_af if gain_v_per_af else math.nan,
    }
    for name, value in parts.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is not a positive number: {value!r}")
    return {"system_resolution_af": math.hypot(*parts.values()), **parts}


def main():
    env = dict(os.environ)
    workdir = pathlib.Path(env["SIGNOFF_DIR"])

    # The whole-circuit run is the long one, so it starts first and the block runs go beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_job = pool.submit(block_runs.two_point, env, workdir / "two_point")
        checks = {}
        params = block_runs.extract_params(env, workdir / "blocks", checks)
        transistor = transistor_job.result()

    # The block runs give no Cfb imbalance without a seed, where the kit's mismatch is off.
    if not env.get("SIGNOFF_SEED"):
        print("note: no mismatch at a corner, so the model's Cfb imbalance and offset are zero")
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    system = system_resolution(params)

    model = run_model.two_point(params, workdir / "model")

    for name, value in params.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    for name, value in checks.items():
        if name.startswith("ca_"):
            print(f"{name} = {value:.6g}")
    print(f"model_sens_mv_per_ff = {model['sens_mv_per_ff']:.6g}")
    print(f"transistor_sens_mv_per_ff = {transistor['sens_mv_per_ff']:.6g}")
    print(f"sens_error_pct = {sens_error_pct(model['sens_mv_per_ff'], transistor['sens_mv_per_ff']):.4g}")

    print("note: system_resolution_af is an estimate from the two .noise runs (CA at the carrier plus 2.75 kHz, "
          "demodulator and filter at 2.75 kHz), not a periodic noise analysis")
    for name, value in system.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unread figure fails the bench
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
