#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py              figures of a finished flow run
# ---------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = "asap7/ikadro_logic/base"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"cannot parse {path}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"no number in {where}: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where} is {text}, so no path was timed")
    return value


def metric(metrics, key, where):
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{where} has no {key}")
    return number(metrics[key], f"{key} of {where}")


# ---------------------------------------------------------------------------
# Slack by corner
# ---------------------------------------------------------------------------

def corner_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or \
                fields[1] not in ("setup_slack_ps", "hold_slack_ps"):
            raise ReportError(f"unexpected line in {path}: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{path} gives {fields[1]} at {fields[0]} twice")
        slacks[key] = number(fields[2], f"{fields[1]} at {fields[0]} in {path}")

    for corner in CORNERS:
        for name in ("setup_slack_ps", "hold_slack_ps"):
            if (corner, name) not in slacks:
                raise ReportError(f"{path} has no {name} at {corner}")
    return slacks


# ---------------------------------------------------------------------------
# Router violations
# ---------------------------------------------------------------------------

def route_violations(metrics_path, drc_path):
    count = metric(read_json(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise ReportError(f"violation count {count} in {metrics_path}")

    # Each marker of the router's report starts with its type
    markers = len(re.findall(r"^\s*violation type:", read_text(drc_path), re.M))
    if markers != count:
        raise ReportError(f"{metrics_path} counts {int(count)} violations, {drc_path} {markers}")
    return int(count)


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def total_power_w(path):
    report = read_json(path)
    try:
        total = report["Total"]["total"]
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no total power") from None
    value = number(total, f"total power in {path}")
    if value <= 0:
        raise ReportError(f"total power in {path} is {total}")
    return value


# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------

SIZE = ("cells", "cell_area_um2", "core_area_um2", "die_area_um2", "utilisation_pct")


def block_size(path):
    size = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SIZE or fields[0] in size:
            raise ReportError(f"unexpected line in {path}: {line!r}")
        size[fields[0]] = number(fields[1], f"{fields[0]} in {path}")
    for name in SIZE:
        if name not in size:
            raise ReportError(f"{path} has no {name}")
    return size


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(work):
    logs = Path(work) / "logs" / STAGE
    reports = Path(work) / "reports" / STAGE

    slacks = corner_slacks(reports / "6_corners.rpt")
    route = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    power = total_power_w(reports / "6_power_slow.json")
    size = block_size(reports / "6_block.rpt")

    result = {
        "setup_slack_ps": min(slacks[corner, "setup_slack_ps"] for corner in CORNERS),
        "hold_slack_ps": min(slacks[corner, "hold_slack_ps"] for corner in CORNERS),
        "route_violations": route,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ps"] = slacks[corner, "setup_slack_ps"]
        result[f"hold_slack_{corner}_ps"] = slacks[corner, "hold_slack_ps"]
    result["logic_power_uw"] = power * 1e6
    result.update(size)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
