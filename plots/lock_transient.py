#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_transient.py    PNG of the loop's phase error against time
# ---------------------------------------------------------------------------
# Reads the per-edge errors that benches/loop.py leaves in its run folder
# (settle.csv). The title must name the run that made the file.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ikadro.sim.loop/spec/loop/tt/settle.csv"
title = sys.argv[2] if len(sys.argv) > 2 else "Closed loop at N = 16, tt, schematic"
target = sys.argv[3] if len(sys.argv) > 3 else "doc/img/lock_transient_tt.png"
if not os.path.exists(source):
    sys.exit(f"lock_transient: {source} is missing; run the loop bench first")

times, errors = [], []
with open(source) as handle:
    for row in csv.DictReader(handle):
        times.append(float(row["time_ns"]))
        errors.append(float(row["error_ps"]))
if len(times) < 2:
    sys.exit(f"lock_transient: {source} holds no edges")

start = times[0]
figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
axes.plot([t - start for t in times], errors, marker="o", markersize=3, linewidth=1)
step = 31.25
for level in (step, -step):
    axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
axes.axhline(0, color="black", linewidth=0.6)
axes.set_xlabel("time from the phase step (ns)")
axes.set_ylabel("DCO phase error at the reference edge (ps)")
axes.set_title(title, fontsize=10)
axes.grid(True, linewidth=0.3)
figure.tight_layout()
os.makedirs(os.path.dirname(target), exist_ok=True)
figure.savefig(target)
print(f"wrote {target}")
