#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tuning_curves.py     DCO band table plotted as tuning curves
# ---------------------------------------------------------------------------

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_CSV = "build/signoff/ikadro.sim.dco/spec/dco/tt/dco_bands.csv"
OUTPUT      = "doc/img/tuning_tt.png"
FINE_MAX    = 255


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_CSV
    output = sys.argv[2] if len(sys.argv) > 2 else OUTPUT
    with open(source) as handle:
        rows = [r for r in csv.DictReader(handle) if r["f_fine0_hz"] and r["f_fine255_hz"]]
    if not rows:
        print(f"error: no bands in {source}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)

    # Only the two end codes are measured, so each band is drawn as a line
    # between its measured ends.
    for row in rows:
        low, high = float(row["f_fine0_hz"]) / 1e9, float(row["f_fine255_hz"]) / 1e9
        axes.plot([0, FINE_MAX], [low, high], color="tab:blue", linewidth=0.8,
                  marker=".", markersize=3)

    # required range
    axes.axhspan(2.0, 4.0, color="tab:green", alpha=0.1, label="output range, 2.0 to 4.0 GHz")
    for limit in (1.8, 4.4):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.plot([], [], color="tab:red", linewidth=0.8, linestyle="--",
              label="DCO range limits, 1.8 and 4.4 GHz")

    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, FINE_MAX)
    axes.set_title(f"DCO tuning curves, {len(rows)} bands, dco bench at tt, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
