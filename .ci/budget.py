#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# budget.py              CI's build, tests and time budget
# ---------------------------------------------------------------------------
# Runs make clean and make test, then prints the wall and CPU time of the
# whole, of the faults and of the flow, and of the rest before them. The
# faults run last, each in its own signoff run on its share of the cores.
# No report keeps their CPU time apart, so it is given as the sum of the
# fault runs' own wall times, which is close for runs on one core each.

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

REPORT = Path("build/signoff/ikadro/report.json")
FLOW_LOG = Path("build/signoff/ikadro/spec/flow/tt/command.log")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def split():
    report = json.loads(REPORT.read_text())
    faults_wall = report["checks"]["faults"]["seconds"]
    flow = dict(re.findall(r"^(flow_\w+_s) = (\S+)$", FLOW_LOG.read_text(), re.M))
    runs = sorted(Path("build/signoff/ikadro/faults").glob("*/run/report.json"))
    faults_cpu = sum(sum(check.get("seconds", 0.0) for check in json.loads(path.read_text())["checks"].values())
                     for path in runs)
    return faults_wall, faults_cpu, float(flow["flow_wall_s"]), float(flow["flow_cpu_s"]), len(runs)


def main():
    cores = os.cpu_count()
    start = time.monotonic()
    status = 0
    for target in ("clean", "test"):
        status = subprocess.call(["make", target])
        if status:
            break
    wall = time.monotonic() - start
    user, system = children_cpu()
    print(f"CI time: {wall:.0f} s wall, {user:.0f} s user and {system:.0f} s system CPU on {cores} cores")
    if status:
        return status

    try:
        faults_wall, faults_cpu, flow_wall, flow_cpu, runs = split()
    except (OSError, KeyError, ValueError) as error:
        print(f"budget: cannot read the run's times: {error}", file=sys.stderr)
        return 1
    cpu = user + system
    print(f"CI time with the faults and the flow: {wall / 60:.1f} min wall and {cpu / 60:.1f} min CPU")
    print(f"Faults: {faults_wall:.0f} s wall after the rows, {runs} runs of {faults_cpu:.0f} s in all")
    print(f"Flow bench: {flow_wall:.0f} s wall and {flow_cpu:.0f} s CPU, beside the other benches")
    print(f"CI time before the faults and the flow: {(wall - faults_wall) / 60:.1f} min wall "
          f"(the flow runs inside it) and {(cpu - faults_cpu - flow_cpu) / 60:.1f} min CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
