"""Extracted wiring capacitance per net, summed over the Cw lines of a flat netlist."""
import sys


def wiring_pairs(path):
    """Summed Cw capacitance between each pair of nets (F), keyed by frozenset."""
    pairs = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].upper().startswith("CW"):
                continue
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line: {line.strip()}")
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + float(words[3])
    if not pairs:
        raise ValueError(f"{path}: no wiring capacitors")
    return pairs


def wiring(path):
    totals = {}
    for pair, value in wiring_pairs(path).items():
        for net in pair:
            totals[net] = totals.get(net, 0.0) + value
    return totals


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: net_wiring.py NETLIST NET [NET ...]")
    totals = wiring(sys.argv[1])
    for net in sys.argv[2:]:
        if net not in totals:
            sys.exit(f"net {net} has no wiring capacitance in {sys.argv[1]}")
        print(f"{net}_wiring_ff = {totals[net] * 1e15:.1f}")
