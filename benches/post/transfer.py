#!/usr/bin/env python3
"""Sensitivity and best-fit nonlinearity from the settled outputs of a stepped transfer run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_points(path):
    """Rows of 'dC_pF vout_V' as written by the deck."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck wrote no settled outputs")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not two numbers: {line!r}")
        if len(values) != 2 or not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: not two finite numbers: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path} holds no points")
    return np.array(rows)


def transfer(points, expected, full_scale_pf):
    """Slope of the best-fit line in mV/fF and the largest residual in % of the full-scale output."""
    inputs = points[:, 0]
    if len(inputs) != len(expected) or not np.allclose(inputs, expected, atol=1e-6):
        raise MeasurementError(f"the run gave inputs {list(inputs)} pF, not the expected {list(expected)} pF")
    slope, intercept = np.polyfit(inputs * 1e3, points[:, 1] * 1e3, 1)
    if slope == 0:
        raise MeasurementError("the output does not move with the input")
    residual = points[:, 1] * 1e3 - (slope * inputs * 1e3 + intercept)
    full_scale_mv = abs(slope) * full_scale_pf * 1e3
    return slope, 100 * np.max(np.abs(residual)) / full_scale_mv


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", required=True, help="the inputs the deck steps through, pF, comma separated")
    parser.add_argument("--full-scale", type=float, required=True, help="full-scale input, pF")
    parser.add_argument("--file", default="transfer_points.txt")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        expected = [float(value) for value in args.points.split(",")]
        slope, nonlinearity = transfer(read_points(folder / args.file), expected, args.full_scale)
    except MeasurementError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print(f"sens_mv_per_ff = {slope:.6g}")
    print(f"nonlin_pct = {nonlinearity:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
