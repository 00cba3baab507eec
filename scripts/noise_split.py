#!/usr/bin/env python3
"""Noise at the comparator input split by block

Reads the integrated output noise of every device that benches/snr.spice
prints with .noise into noise_parts.txt, sums each device's total by the block
it sits in, and prints each block's share in uV rms.
"""

import argparse
import math
import os
import re
import sys

TOTAL = "onoise_total"
BLOCKS = {
    "xinput": "input",
    "xsplit": "splitter",
    "xcmp": "comparator",
    "xcore": "core",
    "xbias": "bias",
    "xdac": "dac",
    "xota": "integrator",
    "xint": "integrator",
}
ORDER = ("input", "splitter", "comparator", "core", "bias", "dac", "integrator", "sipm", "bench")
TOLERANCE = 0.1
LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_parts(text):
    """Every output-noise vector by name, and the overall total."""
    found = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.startswith(TOTAL):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"line {number}: cannot read {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"line {number}: {match[2]!r} is no number")
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"line {number}: {match[2]} is no noise")
        found[match[1]] = value
    if TOTAL not in found:
        raise NoiseError(f"no {TOTAL} in the noise table")
    total = found.pop(TOTAL)
    return found, total


def device_totals(parts):
    """Keep the devices' own totals, dropping the named sources under them."""
    names = sorted(name[len(TOTAL) + 1:] for name in parts)
    kept = {}
    for name in names:
        owners = [other for other in kept if name.startswith(other + "_")]
        if not owners:
            kept[name] = parts[f"{TOTAL}_{name}"]
    if not kept:
        raise NoiseError("the noise table lists no device")
    return kept


def block_of(device):
    path = device.split(".")
    if len(path) >= 3 and path[1] == "xdut":
        if path[2] not in BLOCKS:
            raise NoiseError(f"{device} sits in no known block")
        return BLOCKS[path[2]]
    if len(path) >= 2 and path[1] == "xsipm":
        return "sipm"
    return "bench"


def split(text):
    parts, total = read_parts(text)
    power = {}
    for device, value in device_totals(parts).items():
        block = block_of(device)
        power[block] = power.get(block, 0.0) + value ** 2
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed / total - 1) > TOLERANCE:
        raise NoiseError(f"the devices add up to {summed:.4g} V against a total of {total:.4g} V")
    return {block: math.sqrt(value) for block, value in power.items()}, summed, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", nargs="?", help="noise table (default: $SIGNOFF_DIR/noise_parts.txt)")
    args = parser.parse_args(argv)
    try:
        path = args.table or os.path.join(os.environ["SIGNOFF_DIR"], "noise_parts.txt")
        with open(path) as handle:
            blocks, summed, total = split(handle.read())
    except (KeyError, OSError, NoiseError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    for block in ORDER:
        if block in blocks:
            print(f"noise_{block}_uv = {blocks[block] * 1e6:.4g}")
    print(f"noise_parts_uv = {summed * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
