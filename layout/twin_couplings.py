"""Wiring couplings of a block's differential nets against their twins'.

Each differential net (inp, inn, outp, outn by default) and every net it couples to by more
than the threshold is paired with its mirror image: a name ending in p or a swaps to n or b
when that net exists, and any other net, or one named with --alone, stands for itself. The table lists every such
coupling beside its twin's and the mismatch between them.
"""
import argparse
import sys

from net_wiring import wiring_pairs

SWAPS = {"p": "n", "n": "p", "a": "b", "b": "a"}


def twin(net, nets, alone=()):
    swapped = net[:-1] + SWAPS.get(net[-1], net[-1])
    return swapped if swapped != net and swapped in nets and net not in alone else net


def table(pairs, sensitive, threshold, alone=()):
    nets = {net for pair in pairs for net in pair}
    rows = []
    seen = set()
    for net in sensitive:
        for pair, value in sorted(pairs.items(), key=lambda item: -item[1]):
            if net not in pair or value < threshold:
                continue
            other = next(iter(pair - {net}), net)
            mirror = frozenset((twin(net, nets, alone), twin(other, nets, alone)))
            key = frozenset((pair, mirror))
            if key in seen:
                continue
            seen.add(key)
            mate = pairs.get(mirror, 0.0)
            spread = abs(value - mate) / max(value, mate)
            rows.append((net, other, value, "/".join(sorted(mirror)), mate, spread))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=["inp", "inn", "outp", "outn"])
    parser.add_argument("--threshold", type=float, default=5.0, help="fF")
    parser.add_argument("--limit", type=float, default=0.10, help="largest mismatch allowed")
    parser.add_argument("--alone", nargs="*", default=[], metavar="NET",
                        help="nets that are their own twin although their names end in p, n, a or b "
                             "(a demodulator's quad gate lines, which each switch both sides)")
    args = parser.parse_args(argv)
    try:
        pairs = wiring_pairs(args.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"twin_couplings: {error}")
    rows = table(pairs, args.nets, args.threshold * 1e-15, set(args.alone))
    misses = 0
    print(f"{'net':6} {'to':10} {'fF':>8}   {'twin':18} {'fF':>8}  mismatch")
    for net, other, value, mirror, mate, spread in rows:
        miss = spread > args.limit
        misses += miss
        flag = "  MISS" if miss else ""
        print(f"{net:6} {other:10} {value * 1e15:8.1f}   {mirror:18} {mate * 1e15:8.1f}  {spread:7.1%}{flag}")
    print(f"twin_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
