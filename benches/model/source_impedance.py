#!/usr/bin/env python3
"""Whole-circuit sensitivity against the carrier source resistance, high range, for the datasheet."""

import concurrent.futures
import csv
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_runs  # noqa: E402

SOURCE_OHMS = (50, 200, 1000, 2000, 5000, 10000)
CSV_NAME = "source_impedance.csv"
CSV_FIELDS = ("corner", "rcar_ohm", "vout_m2_mv", "vout_p2_mv", "sens_mv_per_ff")


def largest_inside(ohms, sensitivity, low, high):
    """Largest source resistance that keeps the sensitivity inside [low, high].

    The sweep is read from the smallest resistance up; the edge is interpolated linearly in
    log(ohms) between the last point inside and the first outside. Returns 0.0 when the
    first point is already outside and math.inf when no point leaves the window.
    """
    if len(ohms) != len(sensitivity) or len(ohms) < 2:
        raise ValueError("need two or more resistances, each with a sensitivity")
    if any(later <= earlier for earlier, later in zip(ohms, ohms[1:])) or ohms[0] <= 0:
        raise ValueError(f"resistances must be positive and increasing: {ohms}")
    if not all(math.isfinite(value) for value in sensitivity):
        raise ValueError(f"sensitivities must be numbers: {sensitivity}")

    def inside(value):
        return low <= value <= high

    if not inside(sensitivity[0]):
        return 0.0
    for index in range(1, len(ohms)):
        if not inside(sensitivity[index]):
            before, after = sensitivity[index - 1], sensitivity[index]
            bound = high if after > high else low
            fraction = (bound - before) / (after - before)
            span = math.log10(ohms[index]) - math.log10(ohms[index - 1])
            return 10 ** (math.log10(ohms[index - 1]) + fraction * span)
    return math.inf


def read_sweep(path):
    """Rows of a sweep CSV, as (corner, ohms list, sensitivity list), sorted by resistance."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(CSV_FIELDS) - set(rows[0]):
        raise ValueError(f"{path} lacks rows or the columns {CSV_FIELDS}")
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise ValueError(f"{path} mixes corners {sorted(corners)}")
    try:
        points = sorted((float(row["rcar_ohm"]), float(row["sens_mv_per_ff"])) for row in rows)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return corners.pop(), [ohm for ohm, _ in points], [value for _, value in points]


def main():
    try:
        env = block_runs.signoff_env()
        folder = Path(env["SIGNOFF_DIR"])
        vvp = block_runs.compile_sequencer(folder)
        results, errors = {}, []
        start = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            futures = {pool.submit(block_runs.two_point, env, folder, float(ohms), 0, vvp): ohms
                       for ohms in SOURCE_OHMS}
            for future in concurrent.futures.as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                except block_runs.BlockRunError as error:
                    errors.append(f"{futures[future]} ohm: {error}")
        if errors:
            raise block_runs.BlockRunError("; ".join(sorted(errors)))
    except block_runs.BlockRunError as error:
        print(f"source_impedance: {error}", file=sys.stderr)
        return 1

    with open(folder / CSV_NAME, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS)
        writer.writeheader()
        for ohms in SOURCE_OHMS:
            writer.writerow({"corner": env.get("SIGNOFF_CORNER", ""), "rcar_ohm": ohms,
                             **{name: f"{results[ohms][name]:.6g}" for name in CSV_FIELDS[2:]}})
    print(f"note: extracted core, transistor transient, {len(SOURCE_OHMS)} runs in "
          f"{time.monotonic() - start:.0f} s; sweep in {folder / CSV_NAME}")
    for ohms in SOURCE_OHMS:
        print(f"sens_{ohms} = {results[ohms]['sens_mv_per_ff']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
