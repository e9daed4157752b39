#!/usr/bin/env python3
"""Gain for the amplitude-modulated input over the first frame, and the output error where valid rises."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns):
    """A table as ngspice's wrdata writes it, a time column before every vector."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck wrote no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})")
    if data.shape[1] != columns or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected {columns} columns and at least 100 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return data


def read_record(path):
    """Time, vout, rst and valid."""
    data = read_wrdata(path, 6)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    # linear interpolation between the two samples
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def resample(time, signal, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, signal)


def sine_fit(time, signal, frequency):
    """Least-squares a*sin + b*cos + c; returns amplitude, phase (rad, of sin) and the fit function."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (a, b, c), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return np.hypot(a, b), np.arctan2(b, a), lambda t: a * np.sin(omega * t) + b * np.cos(omega * t) + c


def frame_figures(time, vout, rst, valid, am_ff, am_hz, level, after=0.0):
    # The first frame runs from the first release of the reset gates to the next one. rst can
    # cross its level while the supplies ramp, before the sequencer holds it, so releases count
    # from after.
    releases = rising_edges(time, -rst, -level["rst"])
    releases = releases[releases >= after]
    if len(releases) < 2:
        raise MeasurementError(f"found {len(releases)} reset releases, need 2 to bound the first frame")
    start, stop = releases[0], releases[1]
    keep = (time >= start) & (time < stop)
    grid, signal = resample(time[keep], vout[keep], 10e-9)

    # Gain from the sine through the whole frame, blank and hold included. With one frame the
    # figure moves by a few per cent with where the blank falls on the modulation.
    amplitude, phase, _ = sine_fit(grid, signal, am_hz)
    # The filter lags by a few degrees; a phase near 180 degrees is an inverted output.
    sign = 1.0 if np.cos(phase) > 0 else -1.0
    gain = sign * amplitude * 1e3 / am_ff

    # the settled response, the sine through the valid samples
    marked = np.interp(grid, time, valid) > level["valid"]
    if marked.sum() < len(grid) // 2:
        raise MeasurementError("valid is high for less than half of the first frame")
    if grid[marked][-1] - grid[marked][0] < 1 / am_hz:
        raise MeasurementError("the valid window is shorter than one period of the modulation")
    settled_amplitude, _, settled = sine_fit(grid[marked], signal[marked], am_hz)

    # where valid rises, the output must already sit on that sine
    edges = rising_edges(time, valid, level["valid"])
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) == 0:
        raise MeasurementError("valid never rises inside the first frame")
    error = 100 * abs(np.interp(edges[0], time, vout) - settled(edges[0])) / settled_amplitude
    return gain, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--am-ff", type=float, required=True, help="amplitude of dC, fF")
    parser.add_argument("--am-hz", type=float, required=True, help="modulation frequency, Hz")
    parser.add_argument("--file", default="frame_out.txt")
    parser.add_argument("--after-us", type=float, default=0.0, help="reset releases before this time are ignored, us")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    avdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        gain, error = frame_figures(*read_record(folder / args.file), args.am_ff, args.am_hz,
                                    {"rst": avdd / 2, "valid": dvdd / 2}, args.after_us * 1e-6)
    except MeasurementError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    print(f"am_sens_mv_per_ff = {gain:.6g}")
    print(f"valid_edge_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
