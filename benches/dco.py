#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco.py               DCO band table, overlap, gain and power
# ---------------------------------------------------------------------------

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcolib  # noqa: E402

TARGET_HZ = 4.0e9


def pct(value):
    return 100.0 * value


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_hz", "f_fine255_hz", "i_fine0_a", "i_fine255_a"])
        for row in table:
            writer.writerow([row["band"], row.get("f_fine0"), row.get("f_fine255"),
                             row.get("i_fine0"), row.get("i_fine255")])


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    env = dcolib.corner()

    # band sweep
    try:
        table = dcolib.sweep(workdir)
    except dcolib.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(workdir, "dco_bands.csv"), table)

    # A ring that latched or stopped leaves holes, and no figure is made up.
    missing = [row["band"] for row in table
               if row.get("f_fine0") is None or row.get("f_fine255") is None]
    if missing:
        print(f"error: no oscillation in bands {missing}", file=sys.stderr)
        return 1

    # range, steps and overlap
    low = table[0]["f_fine0"]
    high = table[-1]["f_fine255"]
    steps, ranges, overlaps, margins = [], [], [], []
    for row in table:
        ranges.append(row["f_fine255"] / row["f_fine0"] - 1)
    for this, above in zip(table, table[1:]):
        steps.append(above["f_fine0"] / this["f_fine0"] - 1)
        span_this = this["f_fine255"] - this["f_fine0"]
        span_above = above["f_fine255"] - above["f_fine0"]
        overlaps.append((this["f_fine255"] - above["f_fine0"]) / min(span_this, span_above))
        lsb = span_this / dcolib.FINE_MAX
        margins.append((span_this / 2 - (above["f_fine0"] - this["f_fine0"]) / 2) / lsb)

    # operating point near 4 GHz, with the fine step for settling
    try:
        preset = dcolib.find_preset(TARGET_HZ, workdir, table, step_test=True)
    except dcolib.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    found = preset["point"]
    if not low <= TARGET_HZ <= high:
        print(f"note: {TARGET_HZ / 1e9:.1f} GHz is outside the range, so gain, power and "
              f"settling are taken at band {found['band']} fine {found['code']} "
              f"({found['f'] / 1e9:.3f} GHz)", file=sys.stderr)

    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {pct(min(overlaps)):.2f}")
    print(f"band_step_max_pct = {pct(max(steps)):.3f}")
    print(f"fine_range_min_pct = {pct(min(ranges)):.3f}")
    print(f"fine_margin_codes = {min(margins):.1f}")
    print(f"preset_band = {preset['band']}")
    print(f"preset_fine = {preset['fine'] + preset['fine_frac']:.2f}")
    print(f"kdco_mhz_per_lsb = {preset['kdco_hz_per_lsb'] / 1e6:.4f}")
    print(f"dco_current_ua = {found['current'] * 1e6:.1f}")
    print(f"power_mw = {found['current'] * env['vdd'] * 1e3:.4f}")
    if found.get("settle") is None:
        print("error: the fine step did not settle", file=sys.stderr)
        return 1
    print(f"fine_settle_ns = {found['settle'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
