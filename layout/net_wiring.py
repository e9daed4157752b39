"""Extracted wiring capacitance per net, summed over the Cw lines of a flat netlist."""
import sys


def wiring(path):
    totals = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].upper().startswith("CW"):
                continue
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line: {line.strip()}")
            value = float(words[3])
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError(f"{path}: no wiring capacitors")
    return totals


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: net_wiring.py NETLIST NET [NET ...]")
    totals = wiring(sys.argv[1])
    for net in sys.argv[2:]:
        if net not in totals:
            sys.exit(f"net {net} has no wiring capacitance in {sys.argv[1]}")
        print(f"{net}_wiring_ff = {totals[net] * 1e15:.1f}")
