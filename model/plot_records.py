#!/usr/bin/env python3
"""Datasheet plots of the model's linearity sweep and AM spectrum."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_records: {path} is missing")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or any(np.any(~np.isfinite(data[name])) for name in data.dtype.names):
        raise SystemExit(f"plot_records: {path} is empty or holds a value that is not a number")
    return data


def run_name(path):
    """Corner and parameter file from a summary's first line."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_records: {path} is missing")
    found = re.search(r"corner (\S+), parameters (\S+),", path.read_text())
    if not found:
        raise SystemExit(f"plot_records: {path} names no corner and parameter file")
    return f"corner {found.group(1)}, {found.group(2)}"


def linearity(outdir, pngdir):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex="col")
    for column, (name, title) in enumerate((("high", "high range, +/-2 pF"), ("low", "low range, +/-0.5 pF"))):
        data = read_csv(Path(outdir) / f"linearity_{name}.csv")
        dc_pf = data["dc_ff"] / 1e3
        axes[0, column].plot(dc_pf, data["vout_v"], "o-", markersize=3)
        axes[0, column].set_title(title, fontsize=10)
        axes[0, column].set_ylabel("vout (V)")
        axes[0, column].grid(True, alpha=0.3)
        axes[1, column].plot(dc_pf, data["deviation_pct_fs"], "o-", markersize=3, color="tab:red")
        axes[1, column].set_xlabel("dC (pF)")
        axes[1, column].set_ylabel("deviation from best fit (% FS)")
        axes[1, column].grid(True, alpha=0.3)
    figure.suptitle(f"Model linearity sweep (model/records.py linearity)\n"
                    f"{run_name(Path(outdir) / 'linearity_summary.txt')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(pngdir) / "model_linearity.png", dpi=90)
    plt.close(figure)


def am_spectrum(outdir, pngdir):
    data = read_csv(Path(outdir) / "am_spectrum.csv")
    freqs = data["frequency_hz"]
    level = 20 * np.log10(np.maximum(data["vout_v_peak"], 1e-12))
    carrier = level[np.argmin(np.abs(freqs - 2750.0))]
    figure, axes = plt.subplots(2, 1, figsize=(8, 6))
    axes[0].plot(freqs / 1e3, level - carrier, linewidth=0.5)
    axes[0].set_xlim(0, 20)
    axes[0].set_xlabel("frequency (kHz)")
    axes[0].set_title("full span", fontsize=10)
    zoom = (freqs >= 2730) & (freqs <= 2770)
    axes[1].plot(freqs[zoom], level[zoom] - carrier, "o-", markersize=3, linewidth=0.8)
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].set_title("rate band around 2.75 kHz", fontsize=10)
    for axis in axes:
        axis.set_ylabel("dB re 2.75 kHz line")
        axis.set_ylim(-160, 10)
        axis.grid(True, alpha=0.3)
    figure.suptitle("Model AM spectrum, high range, 1 pF at 2.75 kHz with a 10 Hz rate tone "
                    f"(model/records.py am_spectrum)\n{run_name(Path(outdir) / 'am_summary.txt')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(pngdir) / "model_am_spectrum.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_records.py OUTDIR PNGDIR", file=sys.stderr)
        return 2
    Path(argv[1]).mkdir(parents=True, exist_ok=True)
    linearity(argv[0], argv[1])
    am_spectrum(argv[0], argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
