#!/usr/bin/env python3
"""Copy the results table of a sign-off run into README.md

Takes spec/table.md that `signoff run` leaves in its out folder and puts it
between the README's results markers, with a line naming the run.
"""

import argparse
import sys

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


def renew(readme, table, run):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise TableError("the README lacks one pair of results markers")
    head, rest = readme.split(BEGIN)
    tail = rest.split(END)[1]
    return f"{head}{BEGIN}\n{run}\n\n{table}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        table = table_text(args.table)
        with open(args.readme) as handle:
            text = renew(handle.read(), table, args.run)
    except (OSError, TableError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1
    with open(args.readme, "w") as handle:
        handle.write(text)
    print(f"readme_results: {table.count(chr(10)) - 1} rows written to {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
