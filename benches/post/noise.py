#!/usr/bin/env python3
"""Lists every device's noise term from the .noise run and gives the resolution only if all are sound."""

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


def unsound(terms):
    """Terms that are negative or not a number, which make a .noise total read low."""
    return sorted(name for name, value in terms.items() if not math.isfinite(value) or value < 0)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        terms = read_terms(folder / "noise_terms.txt")
        devices = {name: value for name, value in terms.items() if not PART.search(name)}
        for name, value in sorted(devices.items(), key=lambda item: -abs(item[1]) if math.isfinite(item[1]) else math.inf):
            print(f"term {name} {value:.4g} V^2/Hz")
        if bad := unsound(terms):
            raise MeasurementError(f"{len(bad)} noise terms are negative or not a number, first {bad[0]}; no resolution is given")
        resolution, ktc = read_estimate(folder / "noise_estimate.txt")
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("note: resolution is a .noise estimate at the carrier plus 2.75 kHz, not a periodic noise analysis")
    print(f"resolution_af = {resolution:.6g}")
    print(f"ktc_af = {ktc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
