"""Figures of one run of the stock flow on wescaf_cal, read from the flow's own reports."""

import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLACE = Path("sky130hd", "wescaf_cal", "base")


class Unreadable(Exception):
    pass


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        raise Unreadable(f"{path}: no {key} ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unreadable(f"{path}: {key} is {value!r}, not a number")
    return value


def count(path):
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise Unreadable(f"{path}: {error}") from None
    if not text.isdigit():
        raise Unreadable(f"{path}: {text[:40]!r} is not a count")
    return int(text)


def markers(path):
    """Items in KLayout's DRC report, which must be a finished report on wescaf_cal."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"{path}: {error}") from None
    if root.findtext("top-cell") != "wescaf_cal" or root.find("items") is None:
        raise Unreadable(f"{path}: no report on wescaf_cal")
    return len(root.findall("items/item"))


def figures(work):
    logs, reports = Path(work, "logs", PLACE), Path(work, "reports", PLACE)
    route = logs / "5_2_route.json"
    routing = metric(route, "detailedroute__route__drc_errors") + metric(route, "detailedroute__antenna__violating__nets")
    # the flow counts lines of the report, so take the larger of the two readings
    drc = max(count(reports / "6_drc_count.rpt"), markers(reports / "6_drc.lyrdb"))
    final = logs / "6_report.json"
    return {
        "violations": int(routing) + drc,
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
    }


def main(argv):
    try:
        found = figures(argv[1])
    except Unreadable as error:
        print(f"flow report unreadable: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
