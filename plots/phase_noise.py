#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phase_noise.py       ring phase noise by source, drawn as a PNG
# ---------------------------------------------------------------------------
# The PNG this script writes (doc/img/phase_noise_tt.png) is generated from
# the noise bench's noise_by_source.csv and should not be edited by hand.

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TITLE = "Ring phase noise by source at 4.0 GHz, noise bench, tt, schematic"

LABELS = {
    "stage_nmos": "stage NMOS",
    "stage_pmos": "stage PMOS",
    "cross":      "cross-coupled pairs",
    "dac":        "fine DAC",
    "header":     "header and tail bias",
    "bank":       "band bank",
    "other":      "other",
}


def main():
    if len(sys.argv) != 3:
        print("usage: phase_noise.py noise_by_source.csv output.png", file=sys.stderr)
        return 2
    source, output = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"error: no rows in {source}", file=sys.stderr)
        return 1
    offsets = [float(r["offset_hz"]) for r in rows]

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogx(offsets, [float(r["total_dbc"]) for r in rows], color="black",
                  linewidth=2.0, label="total")
    for key, label in LABELS.items():
        column = f"{key}_dbc"
        if column not in rows[0]:
            continue
        values = [float(r[column]) for r in rows]
        if max(values) < -200:
            continue
        axes.semilogx(offsets, values, linewidth=1.0, label=label)

    # target at 1 MHz
    axes.plot([1e6], [-88.0], marker="v", color="tab:red", linestyle="none",
              label="target, -88 dBc/Hz at 1 MHz")

    axes.set_xlim(1e4, 1e8)
    totals = [float(r["total_dbc"]) for r in rows]
    axes.set_ylim(min(totals) - 30, max(totals) + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(TITLE, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
