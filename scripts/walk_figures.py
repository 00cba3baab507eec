#!/usr/bin/env python3
"""Walk bench figures

Reads the trig and load-crossing delays that benches/walk.spice prints, one
pair for each charge, and prints their spreads in ps.
"""

import argparse
import math
import os
import re
import sys

CHARGES = 5
LINE = re.compile(r"^\s*(trig_delay|load_delay)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def delays(text):
    found = {"trig_delay": [], "load_delay": []}
    for line in text.split("\n"):
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} = {match[2]!r} is no number")
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{match[1]} = {match[2]} is no delay")
        found[match[1]].append(value)
    for name, values in found.items():
        if len(values) != CHARGES:
            raise BenchError(f"{len(values)} values of {name}, not {CHARGES}")
    return found


def spread_ps(values):
    return (max(values) - min(values)) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        path = args.log or os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        with open(path) as handle:
            found = delays(handle.read())
    except (KeyError, OSError, BenchError) as error:
        print(f"walk_figures: {error}", file=sys.stderr)
        return 1
    print(f"walk_ps = {spread_ps(found['trig_delay']):.5g}")
    print(f"crossing_spread_ps = {spread_ps(found['load_delay']):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
