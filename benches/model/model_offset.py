#!/usr/bin/env python3
"""Model offset of one mismatch sample, from the sample's Cfb values."""
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "model"))

import block_runs  # noqa: E402
import run_model  # noqa: E402

# Placeholder gain chain, not circuit figures. The Cfb imbalance enters the model as an input
# charge (offset_ff_per_ff_cfb times the imbalance) and the offset is read as the output at
# dC = 0 over the slope of a 1 pF step, so every gain below cancels. With no cubic term and a
# fast filter the step settles fully in its window. The measured chain's cubic term and slower
# filter moved the figure by about 0.1% of itself (0.001 fF at most over 30 samples at tt).
PLACEHOLDER_CHAIN = {
    "carrier_peak_v": 0.5,
    "ca_gain_high_v_per_ff": 5e-4,
    "ca_phase_high_deg": 0.0,
    "ca_gain_low_v_per_ff": 2e-3,
    "ca_phase_low_deg": 0.0,
    "lo_lag_deg": 0.0,
    "demod_gain": 1.0,
    "demod_cubic_per_v2": 0.0,
    "lpf_gain": 1.0,
    "lpf_f0_hz": 200e3,
    "lpf_q": 0.5,
    "ca_noise_af_rthz": 0.0,
    "downstream_noise_v_rthz": 0.0,
}


def offset_params(corner, offset_ff_per_ff_cfb, cfb_imbalance_ff, chain=PLACEHOLDER_CHAIN):
    """A full model parameter set: the sample's two Cfb figures on the placeholder chain."""
    params = {"corner": corner, **chain, "offset_ff_per_ff_cfb": offset_ff_per_ff_cfb,
              "cfb_imbalance_ff": cfb_imbalance_ff}
    return {name: params[name] for name in block_runs.PARAMETER_NAMES}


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

    # The Cfb run keeps the sample's mismatch. The CA's offset per fF of imbalance comes from
    # the high-range AC run with the mismatch off: with it on, the deck's DC servos hold the
    # inputs at vicm against the CMO's own offset, which then rails its output in about two
    # samples of three.
    cfb = block_runs.cfb_values(env, workdir / "blocks")
    ca = block_runs.ca_ac(matched_env(env, workdir), workdir / "blocks", "high")
    params = offset_params(env.get("SIGNOFF_CORNER", ""), ca["offset_ff_per_ff_cfb"],
                           cfb["cfb_imbalance_ff"])
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # noise off, so the figure is the Cfb term alone
    offset = run_model.offset_ff(params, workdir / "model", noise=False)

    print("note: the model runs on a placeholder gain chain, whose terms cancel in the input-referred offset")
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
