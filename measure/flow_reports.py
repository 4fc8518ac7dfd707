"""Slack and violations of the routed controller, from the OpenROAD flow's own metrics."""

import json
import math
import re
from pathlib import Path

import codes

PLATFORM = "sky130hd"
DESIGN = "carvox_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# Figure, metrics file, key
METRICS = (
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("drc_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("antenna_violations", "5_2_route.json", "detailedroute__antenna__violating__nets"),
)
COUNTS = ("drc_violations", "antenna_violations")

DERATE_LINE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


def read_metrics(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise codes.MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise codes.MeasureError(f"{path}: cannot read ({error})") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise codes.MeasureError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise codes.MeasureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, path, key):
    if key not in metrics:
        raise codes.MeasureError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise codes.MeasureError(f"{path}: metric {key} is {value!r}, not a number")
    return float(value)


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise codes.MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise codes.MeasureError(f"{path}: cannot read ({error})") from None


def check_corners(path):
    """The final report must come from a session with both library corners loaded."""
    seen = {line.split(":", 1)[1].strip() for line in read_lines(path) if line.startswith("Corner:")}
    for corner in CORNERS:
        if corner not in seen:
            raise codes.MeasureError(f"{path}: no path timed at corner {corner}")


def check_derates(path):
    lines = read_lines(path)
    found = {}
    for line in lines:
        match = DERATE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise codes.MeasureError(f"{path}: unreadable derate '{line.strip()}'") from None
    for kind, value in DERATES.items():
        if kind not in found:
            raise codes.MeasureError(f"{path}: no set_timing_derate -{kind}")
        if not math.isclose(found[kind], value, abs_tol=1e-6):
            raise codes.MeasureError(f"{path}: derate -{kind} is {found[kind]:g}, {value:g} expected")


def measure(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    check_derates(results / "6_final.sdc")
    check_corners(reports / "6_finish.rpt")
    loaded = {}
    figures = {}
    for figure, name, key in METRICS:
        path = logs / name
        if path not in loaded:
            loaded[path] = read_metrics(path)
        value = metric(loaded[path], path, key)
        if figure in COUNTS and (value < 0 or value != int(value)):
            raise codes.MeasureError(f"{path}: metric {key} is {value:g}, not a count")
        figures[figure] = value
    return figures


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    options = parser.parse_args(arguments)
    return measure(options.work)


if __name__ == "__main__":
    codes.run(main)
