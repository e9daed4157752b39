#!/usr/bin/env python3
"""Output error where valid rises, against the settled output 100 carrier cycles later."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from frame import MeasurementError, read_wrdata, rising_edges


def read_record(path):
    """Time, vout and valid."""
    data = read_wrdata(path, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def cycle_mean(time, signal, start, period):
    grid = np.linspace(start, start + period, 201)
    return np.mean(np.interp(grid, time, signal))


def valid_errors(time, vout, valid, threshold, later=100e-6, period=1e-6):
    """Error in % at every rise of valid that has a settled value after it, in the order they occur."""
    edges = [edge for edge in rising_edges(time, valid, threshold) if edge + later + period <= time[-1]]
    if not edges:
        raise MeasurementError("valid never rises early enough to be compared 100 cycles later")
    errors = []
    for edge in edges:
        settled = cycle_mean(time, vout, edge + later, period)
        if abs(settled) < 1e-3:
            raise MeasurementError(f"the settled output after {edge * 1e6:.1f} us is {settled:.2e} V, too small to refer to")
        errors.append(100 * abs(cycle_mean(time, vout, edge, period) - settled) / abs(settled))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="modes_out.txt")
    parser.add_argument("--edges", type=int, default=3, help="rises of valid the run must give")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        errors = valid_errors(*read_record(folder / args.file), dvdd / 2)
        if len(errors) != args.edges:
            raise MeasurementError(f"valid rose {len(errors)} times in time to compare, expected {args.edges}")
    except MeasurementError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for number, error in enumerate(errors, 1):
        print(f"valid_rise{number}_error_pct = {error:.6g}")
    print(f"valid_error_pct = {max(errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
