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


def main():
    env = dict(os.environ)
    workdir = pathlib.Path(env["SIGNOFF_DIR"])

    # The whole-circuit run is the long one, so it starts first and the block runs go beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_job = pool.submit(block_runs.two_point, env, workdir / "two_point")
        params = block_runs.extract_params(env, workdir / "blocks")
        transistor = transistor_job.result()

    # The block runs give no Cfb imbalance without a seed, where the kit's mismatch is off.
    if not env.get("SIGNOFF_SEED"):
        print("note: no mismatch at a corner, so the model's Cfb imbalance and offset are zero")
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    model = run_model.two_point(params, workdir / "model")

    for name, value in params.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    print(f"model_sens_mv_per_ff = {model['sens_mv_per_ff']:.6g}")
    print(f"transistor_sens_mv_per_ff = {transistor['sens_mv_per_ff']:.6g}")
    print(f"sens_error_pct = {sens_error_pct(model['sens_mv_per_ff'], transistor['sens_mv_per_ff']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unread figure fails the bench
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
