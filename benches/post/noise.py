#!/usr/bin/env python3
"""Lists every device's noise term from the two .noise runs and gives the resolutions only if all are sound."""

import math
import os
import re
import sys
from pathlib import Path


class MeasurementError(Exception):
    pass


TERM = re.compile(r"^onoise[._](?!spectrum|total)(\S+)\s*=\s*(\S+)\s*$")
# parts of one device's term: MOS noise sources, and a resistor's thermal and flicker parts
PART = re.compile(r"\.(id|1overf|ig[bds]|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(thermal|1overf)$")
# the body and head resistors inside the kit's res_high_po subcircuit
POLY_RESISTOR = re.compile(r"^r\.\S+\.(rbody|rhead)$")

# A negative term this far below the positive total cannot move the figure; larger ones void the run.
NEGLIGIBLE_FRACTION = 1e-9

RUNS = [("dC = 10 fF", "noise_terms.txt"), ("dC = +2 pF", "noise_terms_fs.txt")]


def read_terms(path):
    """Each device line of ngspice's print all ('onoise.m.X = V', 'onoise_r.X = V'), as NAME and value."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck wrote no noise terms")
    terms = {}
    for line in path.read_text().splitlines():
        match = TERM.match(line.strip())
        if match:
            try:
                terms[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: the term {match[1]} is not a number: {match[2]!r}")
    if not terms:
        raise MeasurementError(f"{path} holds no onoise terms")
    return terms


def read_estimate(path):
    """The deck's 'resolution X' and 'ktc Y' lines, in aF/rtHz."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck found its operating point off, or did not finish")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in ("resolution", "ktc"):
            raise MeasurementError(f"{path}: unexpected line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: {words[0]} is not a number: {words[1]!r}")
    if set(values) != {"resolution", "ktc"}:
        raise MeasurementError(f"{path} lacks {sorted({'resolution', 'ktc'} - set(values))}")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasurementError(f"{path}: the estimates must be positive numbers: {values}")
    return values["resolution"], values["ktc"]


def read_full_scale(path):
    """The deck's one 'resolution_fs X' line, in aF/rtHz."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the full-scale run gave no figure")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "resolution_fs":
        raise MeasurementError(f"{path}: expected one line 'resolution_fs VALUE', found {lines!r}")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise MeasurementError(f"{path}: resolution_fs is not a number: {lines[0][1]!r}")
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{path}: resolution_fs must be a positive number: {value}")
    return value


def unsound(terms):
    """Terms that are negative or not a number, which make a .noise total read low."""
    return sorted(name for name, value in terms.items() if not math.isfinite(value) or value < 0)


def drop_negligible_negatives(terms):
    """Terms with negligible negative values set to zero, and the names of those terms.

    The kit gives a fully-on nfet_g5v0d10v5 at Vds = 0 (a closed switch) a tiny negative
    thermal noise. A negative term under NEGLIGIBLE_FRACTION of the summed positive terms is
    counted as zero; NaN and larger negative terms are left for the caller to reject.
    """
    total = sum(value for value in terms.values() if math.isfinite(value) and value > 0)
    cleaned = dict(terms)
    dropped = []
    for name in unsound(terms):
        value = terms[name]
        if math.isfinite(value) and total > 0 and -value <= NEGLIGIBLE_FRACTION * total:
            cleaned[name] = 0.0
            dropped.append(name)
    return cleaned, dropped


def poly_resistor_noise(terms):
    """Summed device terms of the res_high_po resistors (V^2/Hz)."""
    return sum(value for name, value in terms.items() if POLY_RESISTOR.match(name))


def judge(label, terms):
    """A run's terms after the checks, with a note for each dropped term; raises when the run is void."""
    cleaned, dropped = drop_negligible_negatives(terms)
    notes = [f"note: {label}: {name} reads {terms[name]:.3g} V^2/Hz, negligible against the total, "
             "counted as zero" for name in dropped]
    if bad := unsound(cleaned):
        worst = ", ".join(f"{name} {cleaned[name]:.3g}" for name in bad[:3])
        raise MeasurementError(f"{label}: {len(bad)} noise terms are negative or not a number ({worst}); "
                               "no resolution is given")

    # The kit's cards set isnoisy=0, which ngspice ignores today, so the resistors make noise.
    # If a later ngspice honours it, the estimate would read low without this check.
    resistors = poly_resistor_noise(cleaned)
    if not resistors > 0:
        raise MeasurementError(f"{label}: the res_high_po resistors make no noise (summed terms {resistors:.3g}); "
                               "no resolution is given")
    return cleaned, notes


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    notes = []
    try:
        for label, name in RUNS:
            terms = read_terms(folder / name)
            devices = {device: value for device, value in terms.items() if not PART.search(device)}
            print(f"terms at {label}")
            for device, value in sorted(devices.items(),
                                        key=lambda item: -abs(item[1]) if math.isfinite(item[1]) else math.inf):
                print(f"term {device} {value:.4g} V^2/Hz")
            _, run_notes = judge(label, terms)
            notes += run_notes
        resolution, ktc = read_estimate(folder / "noise_estimate.txt")
        full_scale = read_full_scale(folder / "noise_estimate_fs.txt")
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    print("note: resolution (dC = 10 fF) and resolution_fs (dC = +2 pF) are .noise estimates at the carrier "
          "plus 2.75 kHz, not a periodic noise analysis")
    print(f"resolution_af = {resolution:.6g}")
    print(f"resolution_fs_af = {full_scale:.6g}")
    print(f"ktc_af = {ktc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
