#!/usr/bin/env python3
"""Plots the source-impedance sweeps and writes their record.

Usage: plot_source_impedance.py SWEEP_CSV [SWEEP_CSV ...], one CSV a corner, as written by
source_impedance.py in its run folder.
"""

import argparse
import datetime
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from source_impedance import largest_inside, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def sensitivity_window():
    limits = tomllib.loads((ROOT / "signoff" / "karcv.limits.toml").read_text())
    for row in limits.get("spec", []):
        if row.get("name") == "sensitivity_high":
            return float(row["min"]), float(row["max"])
    raise SystemExit("signoff/karcv.limits.toml has no sensitivity_high row")


def _run_folder(path):
    folder = Path(path).parent.resolve()
    try:
        return folder.relative_to(ROOT)
    except ValueError:
        return folder


def edge_text(edge):
    if edge == math.inf:
        return "above the sweep"
    if edge == 0.0:
        return "none (outside at the lowest point)"
    return f"{edge / 1e3:.2f} kOhm"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", nargs="+", type=Path)
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "sensitivity_vs_source.png")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "source_impedance.md")
    args = parser.parse_args(argv)
    low, high = sensitivity_window()

    sweeps = []
    for path in args.sweeps:
        try:
            corner, ohms, sensitivity = read_sweep(path)
        except ValueError as error:
            print(f"plot_source_impedance: {error}", file=sys.stderr)
            return 1
        date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date()
        sweeps.append((corner, ohms, sensitivity, largest_inside(ohms, sensitivity, low, high), path, date))

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axhspan(low, high, color="tab:green", alpha=0.12, label=f"limit, {low} to {high} mV/fF")
    for corner, ohms, sensitivity, edge, _, _ in sweeps:
        line, = axes.semilogx(ohms, sensitivity, "o-", label=f"{corner}, inside to {edge_text(edge)}")
        if 0 < edge < math.inf:
            axes.axvline(edge, color=line.get_color(), linestyle=":", linewidth=1)
        print(f"{corner}: largest source resistance inside the window {edge_text(edge)}")
    axes.set_xlabel("carrier source resistance (ohm)")
    axes.set_ylabel("sensitivity (mV/fF)")
    axes.set_title("High range, extracted blocks, transistor transient (source_impedance bench)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    runs = ", ".join(str(_run_folder(sweep[4])) for sweep in sweeps)
    figure.text(0.01, 0.005, f"runs: {runs}", fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=120)

    ohms_all = sorted({ohm for sweep in sweeps for ohm in sweep[1]})
    lines = [
        "# Sensitivity against the carrier source resistance",
        "",
        "The carrier reaches the proof mass through its driver's output resistance, which forms a "
        "low-pass with the sense capacitors and the input nodes behind them. We swept that resistance "
        "in the two-point whole-circuit run (dC of -2 pF, then +2 pF, high range) on the extracted "
        "blocks (charge amplifier, bias, input common-mode amplifier, demodulator) with the filter, "
        "clock block and kit buffers as schematics, as a transistor transient. The figures come from "
        "the source_impedance bench, and the window is the high-range sensitivity limit.",
        "",
        "| Source resistance (ohm) | " + " | ".join(f"{sweep[0]} (mV/fF)" for sweep in sweeps) + " |",
        "|---|" + "---|" * len(sweeps),
    ]
    for ohm in ohms_all:
        cells = []
        for _, ohms, sensitivity, *_ in sweeps:
            cells.append(f"{sensitivity[ohms.index(ohm)]:.4g}" if ohm in ohms else "")
        lines.append(f"| {ohm:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"| Corner | Largest source resistance inside {low} to {high} mV/fF | Run folder | Run date (UTC) |",
        "|---|---|---|---|",
    ]
    for corner, _, _, edge, path, date in sweeps:
        lines.append(f"| {corner} | {edge_text(edge)} | {_run_folder(path)} | {date} |")
    lines += [
        "",
        "The edge is interpolated linearly in log(resistance) between the last point inside the "
        "window and the first outside. Each sweep is one `signoff sim signoff/karcv.toml "
        "source_impedance --corner CORNER` run (six transients, three at a time), and "
        "benches/model/plot_source_impedance.py drew doc/plots/sensitivity_vs_source.png and wrote "
        "this record from the sweeps' CSV files.",
        "",
    ]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
