#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter_by_source.py  PNG of the model's integrated jitter by source
# ---------------------------------------------------------------------------
# Reads the figures that the model bench prints into its command.log. The
# title must name the run that made the file.

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ikadro.sim.model/spec/model/tt/command.log"
title = sys.argv[2] if len(sys.argv) > 2 else "Integrated jitter at 4.0 GHz, tt, model"
target = sys.argv[3] if len(sys.argv) > 3 else "doc/img/jitter_by_source_tt.png"
if not os.path.exists(source):
    sys.exit(f"jitter_by_source: {source} is missing; run the model bench first")

figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", open(source).read(), re.M))
for key in ("jitter_ps", "deterministic_ps", "random_estimate_ps"):
    if key not in figures:
        sys.exit(f"jitter_by_source: {source} has no {key}")

names, values = [], []
for key, value in figures.items():
    found = re.fullmatch(r"random_ps_(\w+)", key)
    if found:
        names.append(found.group(1).replace("_", " "))
        values.append(float(value))
if not names:
    sys.exit(f"jitter_by_source: {source} has no random_ps_* figures")
names += ["random, all sources", "limit cycle (deterministic)", "model run, all sources"]
values += [float(figures["random_estimate_ps"]), float(figures["deterministic_ps"]),
           float(figures["jitter_ps"])]

figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
colours = ["tab:blue"] * (len(names) - 3) + ["tab:cyan", "tab:grey", "tab:red"]
bars = axes.barh(names, values, color=colours)
for bar, value in zip(bars, values):
    axes.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {value:.2f}",
              va="center", fontsize=8)
axes.axvline(5.0, color="black", linestyle="--", linewidth=0.8)
axes.set_xlabel("rms jitter, 10 kHz to 100 MHz (ps)")
axes.set_title(title, fontsize=10)
axes.invert_yaxis()
axes.grid(True, axis="x", linewidth=0.3)
figure.tight_layout()
os.makedirs(os.path.dirname(target), exist_ok=True)
figure.savefig(target)
print(f"wrote {target}")
