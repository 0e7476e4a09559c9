#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_agreement.py    PNG of the model's lock transient against transistors
# ---------------------------------------------------------------------------
# Reads the per-edge errors of the transistor run (settle.csv) and of the
# model's repeat of it (model.csv) from one loop bench run folder.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ikadro.sim.loop/spec/loop/tt"
title = sys.argv[2] if len(sys.argv) > 2 else "Quarter-cycle step at N = 16, tt"
target = sys.argv[3] if len(sys.argv) > 3 else "doc/img/lock_agreement_tt.png"


def read(name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        sys.exit(f"lock_agreement: {path} is missing; run the loop bench first")
    times, errors = [], []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            times.append(float(row["time_ns"]))
            errors.append(float(row["error_ps"]))
    if len(times) < 2:
        sys.exit(f"lock_agreement: {path} holds no edges")
    return [t - times[0] for t in times], errors


figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
for name, label, style in (("settle.csv", "transistors (schematic)", "o-"),
                           ("model.csv", "model", "s--")):
    times, errors = read(name)
    axes.plot(times, errors, style, markersize=3, linewidth=1, label=label)
axes.axhline(0, color="black", linewidth=0.6)
axes.set_xlabel("time from the phase step (ns)")
axes.set_ylabel("DCO phase error at the reference edge (ps)")
axes.set_title(title, fontsize=10)
axes.legend()
axes.grid(True, linewidth=0.3)
figure.tight_layout()
os.makedirs(os.path.dirname(target), exist_ok=True)
figure.savefig(target)
print(f"wrote {target}")
