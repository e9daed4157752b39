#!/usr/bin/env python3
"""Model offset of one mismatch sample, from the Cfb values of its own block runs."""
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "model"))

import block_runs  # noqa: E402
import run_model  # noqa: E402


def main():
    env = dict(os.environ)
    workdir = pathlib.Path(env["SIGNOFF_DIR"])

    # With no seed the kit's mismatch is off: both Cfb are equal and the model has no offset.
    if not env.get("SIGNOFF_SEED"):
        print("note: no mismatch sample at a corner, so the model's offset is zero")
        print("offset_ff = 0")
        return

    params = block_runs.extract_params(env, workdir / "blocks")
    cfb = block_runs.cfb_values(env, workdir / "cfb")
    params["cfb_imbalance_ff"] = cfb["cfb_imbalance_ff"]
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # noise off, so the figure is the Cfb term alone
    offset = run_model.offset_ff(params, workdir / "model", noise=False)

    print(f"cfb_pos_ff = {cfb['cfb_pos_ff']:.6g}")
    print(f"cfb_neg_ff = {cfb['cfb_neg_ff']:.6g}")
    print(f"cfb_imbalance_ff = {cfb['cfb_imbalance_ff']:.6g}")
    print(f"offset_ff_per_ff_cfb = {params['offset_ff_per_ff_cfb']:.6g}")
    print(f"offset_ff = {offset:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unread figure fails the bench
        print(f"model offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
