#==============================================================================
# report.py  Routing and slack figures from the ORFS metrics
#==============================================================================

import json
import math
import pathlib
import sys

CORNERS = ("slow", "fast")

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

# Rounding of the per-corner figures, which are written with four digits
AGREEMENT_NS = 1e-3

# Beyond this a slack is the timer's infinity, which means no path was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


#------------------------------------------------------------------------------
# Metrics files
#------------------------------------------------------------------------------
def read_metrics(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value}")
    return value


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def route_violations(path):
    metrics = read_metrics(path)
    count = number(metrics, "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise ReportError(f"{path}: violation count {count} is not a count")
    return int(count)


def worst_slack(path, check, corners=CORNERS):
    """Worst slack over the corners, in ns, checked against the flow's own worst."""
    if check not in ("setup", "hold"):
        raise ValueError(f"unknown check {check}")
    if not corners:
        raise ValueError("no corners")
    metrics = read_metrics(path)

    slacks = {}
    for corner in corners:
        key = f"finish__timing__{check}__ws__corner:{corner}"
        slacks[corner] = number(metrics, key, path)
    worst = min(slacks.values())

    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(overall - worst) > AGREEMENT_NS:
        raise ReportError(f"{path}: {check} slack {worst} over {', '.join(corners)} "
                          f"differs from the flow's worst {overall}")
    if abs(worst) >= UNTIMED_NS:
        raise ReportError(f"{path}: {check} slack {worst} ns, no path is timed")
    return worst


def figures(log_dir, corners=CORNERS):
    log_dir = pathlib.Path(log_dir)
    final = log_dir / FINAL_METRICS
    return {
        "route_violations": route_violations(log_dir / ROUTE_METRICS),
        "setup_slack_ns": worst_slack(final, "setup", corners),
        "hold_slack_ns": worst_slack(final, "hold", corners),
    }


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 1:
        print("usage: report.py LOG_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
