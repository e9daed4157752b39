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


def matched_env(env, workdir):
    """The sample's environment with a header that turns the kit's mismatch off and no seed."""
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    if ".param MC_MM_SWITCH=1" not in header:
        raise RuntimeError("the sample's header does not turn the kit's mismatch on as expected")
    matched = workdir / "header_matched.spice"
    matched.parent.mkdir(parents=True, exist_ok=True)
    matched.write_text(header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
    return {**env, "SIGNOFF_HEADER": str(matched), "SIGNOFF_SEED": ""}


def main():
    env = dict(os.environ)
    workdir = pathlib.Path(env["SIGNOFF_DIR"])

    # With no seed the kit's mismatch is off: both Cfb are equal and the model has no offset.
    if not env.get("SIGNOFF_SEED"):
        print("note: no mismatch sample at a corner, so the model's offset is zero")
        print("offset_ff = 0")
        return

    # The gain chain's parameters come from the same block runs with the kit's mismatch off.
    # With it on, the AC decks' DC servos hold the inputs at vicm against the CMO's own offset,
    # which then rails its output in about two samples of three, and the model's input-referred
    # offset does not depend on the chain's gain anyway. Only the Cfb run keeps the sample's mismatch.
    params = block_runs.extract_params(matched_env(env, workdir), workdir / "blocks")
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
