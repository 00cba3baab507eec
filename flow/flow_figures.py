# Logic flow figures

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RUN = Path("ihp-sg13g2") / "hesper_ctrl" / "base"
CORNERS = ("slow", "fast")

DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
DRC_BOX = re.compile(r"^\s*bbox = \(.*\) on Layer \S+", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)

STA_COUNTS = (
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "unrouted_nets",
)
STA_SLACKS = ("setup_slack_ns", "hold_slack_ns")


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def drc_entries(text):
    entries = len(DRC_ENTRY.findall(text))
    boxes = len(DRC_BOX.findall(text))
    if entries != boxes:
        raise FigureError(f"DRC report has {entries} violation types but {boxes} boxes")
    if entries == 0 and text.strip():
        raise FigureError("DRC report holds text but no violation")
    return entries


def route_log(text):
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FigureError("route log gives no count of violations")
    pins = ANTENNA_PINS.findall(text)
    if not pins:
        raise FigureError("route log gives no antenna check")
    return int(counts[-1]), int(pins[-1])


def klayout_drc(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"KLayout DRC report does not parse: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FigureError("KLayout DRC report has no categories or items")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""

    # Density and fill coverage are judged over the chip, not the block
    errors = density = 0
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FigureError(f"KLayout DRC item of unknown rule {rule!r}")
        try:
            count = int(item.findtext("multiplicity") or "1")
        except ValueError:
            raise FigureError(f"KLayout DRC item of {rule} has a bad multiplicity") from None
        if DENSITY_RULE.search(descriptions[rule]):
            density += count
        else:
            errors += count
    return errors, density


def sta_report(text, corner):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = fields[1]
    if values.get("corner") != corner:
        raise FigureError(f"timing report is not of corner {corner}")

    figures = {}
    for key in STA_SLACKS:
        try:
            slack = float(values[key])
        except (KeyError, ValueError):
            raise FigureError(f"timing report at {corner} has no number for {key}") from None
        # OpenSTA gives INF where no path reaches a check
        if not math.isfinite(slack):
            raise FigureError(f"timing report at {corner} has no path for {key}")
        figures[key] = slack
    for key in STA_COUNTS:
        try:
            figures[key] = int(values[key])
        except (KeyError, ValueError):
            raise FigureError(f"timing report at {corner} has no count for {key}") from None
        if figures[key] < 0:
            raise FigureError(f"timing report at {corner} has a negative {key}")
    return figures


def worst_slack(figures):
    return min(figures[key] for key in STA_SLACKS)


def flow_figures(work):
    work = Path(work)
    drc = drc_entries(read(work / "reports" / RUN / "5_route_drc.rpt"))
    logged, antenna = route_log(read(work / "logs" / RUN / "5_2_route.log"))
    if logged != drc:
        raise FigureError(f"router logged {logged} violations, its report holds {drc}")

    layout, density = klayout_drc(read(work / "reports" / RUN / "6_drc.lyrdb"))

    corners = {c: sta_report(read(work / f"sta_{c}.rpt"), c) for c in CORNERS}
    unrouted = {figures["unrouted_nets"] for figures in corners.values()}
    if len(unrouted) != 1:
        raise FigureError("the corners disagree on unrouted nets")

    # Routing and layout DRC, antenna pins and unrouted nets once, limit checks at each corner
    violations = drc + layout + antenna + unrouted.pop()
    for figures in corners.values():
        violations += sum(figures[key] for key in STA_COUNTS[:3])

    return {
        "violations": violations,
        "slack_slow_ns": worst_slack(corners["slow"]),
        "slack_fast_ns": worst_slack(corners["fast"]),
        "density_errors": density,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"flow: {figures['density_errors']} density errors of the KLayout DRC left to the chip's fill")
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
