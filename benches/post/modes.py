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
    """Rises of valid that have a settled value after them, and the error in % at each, in the order they occur."""
    edges = [edge for edge in rising_edges(time, valid, threshold) if edge + later + period <= time[-1]]
    if not edges:
        raise MeasurementError("valid never rises early enough to be compared 100 cycles later")
    errors = []
    for edge in edges:
        # A reset or range change before the comparison would leave nothing settled to compare with.
        window = np.linspace(edge + period, edge + later + period, 1001)
        if np.any(np.interp(window, time, valid) < threshold):
            raise MeasurementError(f"valid falls within 100 cycles of its rise at {edge * 1e6:.2f} us")
        settled = cycle_mean(time, vout, edge + later, period)
        if abs(settled) < 1e-3:
            raise MeasurementError(f"the settled output after {edge * 1e6:.1f} us is {settled:.2e} V, too small to refer to")
        errors.append(100 * abs(cycle_mean(time, vout, edge, period) - settled) / abs(settled))
    return edges, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="modes_out.txt")
    parser.add_argument("--edges", required=True,
                        help="names of the rises of valid the run must give, in order, with commas between them")
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.edges.split(",")]
    if not all(names):
        parser.error(f"--edges {args.edges!r} holds an empty name")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        edges, errors = valid_errors(*read_record(folder / args.file), dvdd / 2)
        if len(errors) != len(names):
            raise MeasurementError(f"valid rose {len(errors)} times in time to compare, expected {len(names)}")
    except MeasurementError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for number, error in enumerate(errors, 1):
        print(f"valid_rise{number}_error_pct = {error:.6g}")
    worst = int(np.argmax(errors))
    print(f"worst edge: {names[worst]}, valid rising at {edges[worst] * 1e6:.2f} us")
    print(f"valid_worst_edge = {worst + 1}")
    print(f"valid_error_pct = {errors[worst]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
