# Wiring capacitance of chosen nets
#
# Run as: python3 layout/net_wiring.py NETLIST.spice NET [NET ...]
# A net is matched by its whole name or by its name after the block prefix (s2 for xcmp_s2).

import argparse
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(__file__))
from merge_fingers import NetlistError, logical_lines, number


def wiring(text):
    """Total wiring capacitance of each net, and its share to each other net."""
    totals = defaultdict(float)
    partners = defaultdict(lambda: defaultdict(float))
    found = False
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"short capacitor line: {line}")
        first, second, value = words[1], words[2], number(words[3])
        found = True
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            totals[net] += value
            partners[net][other] += value
    if not found:
        raise NetlistError("no capacitors in the netlist")
    return totals, partners


def resolve(net, totals):
    """The netlist's name for a net: exact, or the one name that ends in _NET."""
    if net in totals:
        return net
    matches = [name for name in totals if name.endswith("_" + net)]
    if len(matches) == 1:
        return matches[0]
    if not matches:
        raise NetlistError(f"no net {net}")
    raise NetlistError(f"net {net} is ambiguous: {' '.join(sorted(matches))}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--partners", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            totals, partners = wiring(handle.read())
        rows = [(net, resolve(net, totals)) for net in args.nets]
    except (OSError, NetlistError) as problem:
        print(f"net_wiring: {problem}", file=sys.stderr)
        return 1
    for net, name in rows:
        largest = sorted(partners[name].items(), key=lambda item: -item[1])[:args.partners]
        shares = ", ".join(f"{other} {value * 1e15:.1f}" for other, value in largest)
        print(f"{net:10s} {totals[name] * 1e15:8.1f} fF  ({shares})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
