#!/usr/bin/env python3
"""Channel bench figures

Reads the table that benches/channel.spice writes with wrdata (one time
column, named vectors) and prints the figures as name = value.
"""

import argparse
import math
import os
import sys

GAIN_V_PER_PC = 1.67e-3
EDGE_WINDOW = 60e-9
STEP_TOLERANCE = 0.5
ONSET_LEVEL = 50e-9
COLUMNS = ("time", "trig", "vint", "int_gate", "cal_done", "supply", "photo",
           "t5", "t4", "t3", "t2", "t1", "t0")


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata table by name; any missing column or bad number fails."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}:{number}: {word!r} is no number")
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {word!r} is not finite")
            table[name].append(value)
    return table


def column(table, name):
    if name in table:
        return table[name]
    raise BenchError(f"the table has no column {name}")


def crossings(times, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise BenchError(f"no sample at {when:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def pulses(times, current, level=ONSET_LEVEL):
    """Onset and charge of each photocurrent pulse; an onset is where the
    current rises through level, well under one photoelectron's 2.9 uA peak."""
    onsets = [k for k in range(1, len(times)) if current[k - 1] < level <= current[k]]
    found = []
    for number, start in enumerate(onsets):
        stop = onsets[number + 1] - 1 if number + 1 < len(onsets) else len(times) - 1
        first = max(start - 1, 0)
        charge = sum(0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1])
                     for k in range(first + 1, stop + 1))
        found.append((times[first], charge))
    return found


def mean_between(times, values, start, stop):
    total = span = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right > left:
            total += 0.5 * (values[k] + values[k - 1]) * (right - left)
            span += right - left
    if span <= 0:
        raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
    return total / span


def figures(table, vdd):
    times = column(table, "time")
    half = vdd / 2
    trig_edges = crossings(times, column(table, "trig"), half)
    gate_opens = crossings(times, column(table, "int_gate"), half)
    gate_closes = crossings(times, column(table, "int_gate"), half, rising=False)
    done = crossings(times, column(table, "cal_done"), half)
    vint = column(table, "vint")
    if not done:
        raise BenchError("cal_done never rose")
    calibrated = done[0]

    def step(open_time):
        closes = [t for t in gate_closes if t > open_time]
        if not closes:
            raise BenchError(f"the gate opened at {open_time:.4g} s never closed")
        return value_at(times, vint, closes[0] + 40e-9) - value_at(times, vint, open_time - 2e-9)

    # Pedestal from the last gate before calibration ends
    pedestal_opens = [t for t in gate_opens if t < calibrated]
    if not pedestal_opens:
        raise BenchError("no pedestal gate before cal_done")
    pedestal = step(pedestal_opens[-1])
    bits = [value_at(times, column(table, f"t{k}"), calibrated) > half for k in range(6)]
    code = sum(1 << k for k, high in enumerate(bits) if high)

    # Judge each event against its own charge
    events = pulses(times, column(table, "photo"))
    if not events:
        raise BenchError("the photocurrent has no pulse")
    results = []
    for number, (onset, charge) in enumerate(events):
        end = events[number + 1][0] if number + 1 < len(events) else times[-1]
        edges = [t for t in trig_edges if onset <= t < end]
        opens = [t for t in gate_opens if onset <= t < end]
        expected = -GAIN_V_PER_PC * charge * 1e12
        net = step(opens[0]) - pedestal if opens else math.nan
        edge_ok = len(edges) == 1 and edges[0] - onset <= EDGE_WINDOW
        step_ok = bool(opens) and abs(net - expected) <= STEP_TOLERANCE * abs(expected)
        results.append((onset, charge, edges, net, expected, edge_ok and step_ok))

    # Power in the armed, quiet window before the first event
    quiet_start, quiet_stop = calibrated + 200e-9, events[0][0] - 20e-9
    if quiet_stop - quiet_start < 100e-9:
        raise BenchError("the quiet window before the first event is under 100 ns")
    supply = mean_between(times, column(table, "supply"), quiet_start, quiet_stop)
    return {"code": code, "pedestal": pedestal, "events": results, "quiet_w": abs(supply) * vdd}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/channel.txt)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        path = args.table or os.path.join(os.environ["SIGNOFF_DIR"], "channel.txt")
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"channel_figures: no table or supply given ({error})", file=sys.stderr)
        return 2
    try:
        found = figures(read_table(path), vdd)
    except BenchError as error:
        print(f"channel_figures: {error}", file=sys.stderr)
        return 1
    for number, (onset, charge, edges, net, expected, ok) in enumerate(found["events"], start=1):
        delay = (edges[0] - onset) * 1e9 if edges else math.nan
        print(f"event{number}_charge_pc = {charge * 1e12:.5g}")
        print(f"event{number}_edges = {len(edges)}")
        print(f"event{number}_delay_ns = {delay:.4g}")
        print(f"event{number}_step_mv = {net * 1e3:.5g}")
        print(f"event{number}_expected_mv = {expected * 1e3:.5g}")
    print(f"pedestal_mv = {found['pedestal'] * 1e3:.5g}")
    print(f"code = {found['code']}")
    print(f"quiet_mw = {found['quiet_w'] * 1e3:.5g}")
    print(f"events_ok = {sum(1 for event in found['events'] if event[5])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
