"""Final figures of the sequencer flow from the per-corner reports and the router's metrics."""

import json
import math
import re
import sys

TIMING = ("setup_slack_ns", "hold_slack_ns")
TYPICAL = ("area_um2", "power_uw")
TIMED_CORNERS = ("slow", "fast")
LINE = re.compile(r"(\w+) (\w+) = (\S+)")


class FigureError(ValueError):
    pass


def read_corners(text):
    """{(corner, name): value} from lines such as 'slow setup_slack_ns = 12.3'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"line {number} is not 'corner name = value': {line!r}")
        corner, name, value = match.groups()
        known = (corner in TIMED_CORNERS and name in TIMING) or (corner == "typical" and name in TYPICAL)
        if not known:
            raise FigureError(f"line {number}: {name} is not expected at the {corner} corner")
        if (corner, name) in found:
            raise FigureError(f"line {number}: {corner} {name} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise FigureError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise FigureError(f"line {number}: {corner} {name} is {value}")
        found[corner, name] = number_value
    return found


def route_violations(metrics):
    """Violations left after detailed routing, from the ORFS metrics of 5_2_route."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FigureError(f"the route metrics are not JSON: {error}") from None
    value = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"no violation count in the route metrics (found {value!r})")
    return value


def combine(corners, violations):
    """The five figures, worst slack over the timed corners."""
    figures = {"route_violations": violations}
    for name in TIMING:
        missing = [corner for corner in TIMED_CORNERS if (corner, name) not in corners]
        if missing:
            raise FigureError(f"{name} is missing at {', '.join(missing)}")
        figures[name] = min(corners[corner, name] for corner in TIMED_CORNERS)
    for name in TYPICAL:
        if ("typical", name) not in corners:
            raise FigureError(f"{name} is missing at the typical corner")
        if corners["typical", name] <= 0:
            raise FigureError(f"{name} is {corners['typical', name]}")
        figures[name] = corners["typical", name]
    return figures


def main(corner_file, metrics_file):
    with open(corner_file) as handle:
        corners = read_corners(handle.read())
    with open(metrics_file) as handle:
        violations = route_violations(handle.read())
    for name, value in combine(corners, violations).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: figures.py CORNER_FIGURES ROUTE_METRICS_JSON")
    try:
        main(*sys.argv[1:])
    except (OSError, FigureError) as error:
        sys.exit(f"figures: {error}")
