#!/usr/bin/env python3
"""Copy the results of a sign-off run into README.md

Takes spec/table.md and spec/values.csv that `signoff run` leaves in its out
folder and puts them between the README's results markers, with a line naming
the run: signoff's own table first, then each row's values by corner.
"""

import argparse
import csv
import os
import re
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

BEGIN = "<!-- results begin: written by scripts/readme_results.py -->"
END = "<!-- results end -->"


class TableError(Exception):
    pass


def table_text(path):
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-"):
        raise TableError(f"{path} is not a signoff results table")
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")) or line.count("|") != lines[0].count("|"):
            raise TableError(f"{path}:{number}: garbled row")
    return "\n".join(lines)


def condition_of(where):
    """The corner of a values entry, with any setting a row adds to it."""
    words = where.split(",")[0].split() or [""]
    settings = [word for word in words[1:] if re.fullmatch(r"\w+=[-+.\w]+", word)]
    return words[0], " ".join([words[0]] + settings)


def corner_table(path):
    """Each row's values by corner: one value, or the range over its samples.

    A row that runs at settings of its own (temp=70.0 vdd=1.08 at a corner,
    say) gets a column of its own after the corners.
    """
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a signoff values table")
    found, units, sources, sigmas, extra = {}, {}, {}, {}, []
    for number, record in enumerate(records, start=2):
        corner, column = condition_of(record["where"])
        if corner not in CORNERS:
            raise TableError(f"{path}:{number}: unknown corner {record['where']!r}")
        if column not in CORNERS and column not in extra:
            extra.append(column)
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: {record['value']!r} is no number")
        spread = re.search(r"sigma of (\d+) samples", record["where"])
        if spread:
            sigmas[(record["row"], column)] = spread.group(1)
        found.setdefault(record["row"], {}).setdefault(column, []).append(value)
        units[record["row"]] = record["unit"]
        sources[record["row"]] = record["netlist"]
    columns = list(CORNERS) + sorted(extra)
    lines = ["| Row | Unit | " + " | ".join(columns) + " | From |", "|---|---|" + "---|" * len(columns) + "---|"]
    for row, by_column in found.items():
        cells = []
        for column in columns:
            values = by_column.get(column, [])
            if not values:
                cells.append("")
            elif (row, column) in sigmas and len(values) == 1:
                cells.append(f"{values[0]:.4g} (sigma of {sigmas[(row, column)]} samples)")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + f" | {sources[row]} |")
    return "\n".join(lines)


def renew(readme, table, run):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise TableError("the README lacks one pair of results markers")
    head, rest = readme.split(BEGIN)
    tail = rest.split(END)[1]
    return f"{head}{BEGIN}\n{run}\n\n{table}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="the run's spec folder, holding table.md and values.csv")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        table = table_text(os.path.join(args.spec, "table.md")) + "\n\nValues by corner:\n\n" + \
            corner_table(os.path.join(args.spec, "values.csv"))
        with open(args.readme) as handle:
            text = renew(handle.read(), table, args.run)
    except (OSError, TableError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1
    with open(args.readme, "w") as handle:
        handle.write(text)
    print(f"readme_results: results written to {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
