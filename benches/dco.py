#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco.py               DCO band table, overlap, gain and power
# ---------------------------------------------------------------------------

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import dcolib  # noqa: E402
from dcolib import FINE_MAX, Plan  # noqa: E402

TARGET_HZ  = 4.0e9
RANGE_LOW  = 1.8e9
RANGE_HIGH = 4.4e9
CARRIES    = (63, 127, 191)

# The short sweep, which CI runs, takes the range ends, the top step (the
# largest, since a band step is one unit against the smallest total
# capacitance) and both sides of the two upper carries of the bank, where a
# weighting error would show most. DCO_SWEEP=full sweeps every band that
# reaches 1.8 to 4.4 GHz and one beyond each end. The sweeps take the whole
# top level. On the ring's short deck the short sweep at tt gave the same
# figures, but at ff the top band ran 0.9 MHz fast and the least overlap read
# 64.82 against 65.00 %, since p0's and p4's buffers there drive a dummy
# inverter in place of the counter and the output buffer.
SHORT_BANDS = (0, 63, 64, 95, 96, 126, 127)
SWEEP      = os.environ.get("DCO_SWEEP", "short")
DETAIL     = os.environ.get("DCO_DETAIL", "0") == "1"


def pct(value):
    return 100.0 * value


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 1


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_hz", "f_fine255_hz"])
        for row in table:
            writer.writerow([row["band"], f"{row['f_fine0']:.6e}", f"{row['f_fine255']:.6e}"])


# ---------------------------------------------------------------------------
# Figures of the band table
# ---------------------------------------------------------------------------

def table_figures(table):
    steps, ranges, overlaps, margins = [], [], [], []
    for row in table:
        ranges.append(row["f_fine255"] / row["f_fine0"] - 1)
    for this, above in zip(table, table[1:]):
        if above["band"] != this["band"] + 1:
            continue
        steps.append(above["f_fine0"] / this["f_fine0"] - 1)
        span_this = this["f_fine255"] - this["f_fine0"]
        span_above = above["f_fine255"] - above["f_fine0"]
        overlaps.append((this["f_fine255"] - above["f_fine0"]) / min(span_this, span_above))
        lsb = span_this / FINE_MAX
        margins.append((span_this / 2 - (above["f_fine0"] - this["f_fine0"]) / 2) / lsb)
    return {"overlap": min(overlaps), "step": max(steps), "range": min(ranges),
            "margin": min(margins)}


# ---------------------------------------------------------------------------
# Runs at the band for 4.0 GHz
# ---------------------------------------------------------------------------
# Two runs side by side. The first steps the fine code from 0 to 255 for the
# settling time and then visits both codes of every carry. The second gives
# the gain around the preset code and the supply current with the DCO on and
# then disabled.

# The receiver's coupling moves the reference edges for about 20 ns, which
# shifts a window's frequency by more than one fine step, so the carry run
# holds fine 0 for four cycles first.
RECEIVER_CYCLES = 4


def preset_runs(workdir, band, code):
    """One run: the carries, then the gain and the supply current. The two
    parts share the receiver's settling time at the start. It takes the
    whole top level, whose supply current the power figures give."""
    carry_steps = [(band, 0, True, RECEIVER_CYCLES), (band, FINE_MAX, True, 1)]
    for carry in CARRIES:
        carry_steps += [(band, carry, True, 1), (band, carry + 1, True, 1)]
    point_steps = dcolib.point_steps(band, code)
    point_steps[-1] = (band, code, True, 2)
    point_steps.append((band, code, False, 2))
    name = f"preset_b{band}_f{code}"
    rows, edges, data = dcolib.run_plans(workdir, {name: Plan(carry_steps + point_steps)},
                                         whole=True)[name]
    return (rows[:len(carry_steps)], edges, data), rows[len(carry_steps):]


def carry_ratio(rows):
    """Largest step at a carry against the mean step of the codes beside it.
    Each neighbouring step is the mean slope of the 63-code segment on that
    side, so 1 means an even DAC, a larger value a jump at the carry and a
    negative one a frequency that falls as the code rises."""
    f = {fine: freq for _, fine, _, freq, _, _, _ in rows}
    ratios = []
    for carry in CARRIES:
        low_end = carry - 63
        high_end = carry + 64
        high_end = high_end if high_end in f else FINE_MAX
        below = (f[carry] - f[low_end]) / (carry - low_end)
        above = (f[high_end] - f[carry + 1]) / (high_end - carry - 1)
        ratios.append((f[carry + 1] - f[carry]) / ((below + above) / 2))
    return max(ratios, key=abs)


def target_band(table):
    """Band and code for TARGET_HZ from a short table. The period is close to
    linear in the band code (one unit capacitor a band), so it is
    interpolated between the measured bands about the target at mid-scale."""
    rows = [(row["band"], 2 / (row["f_fine0"] + row["f_fine255"])) for row in table]
    period = 1 / TARGET_HZ
    for (low_band, low_period), (high_band, high_period) in zip(rows, rows[1:]):
        if high_period <= period <= low_period:
            share = (low_period - period) / (low_period - high_period)
            band = int(round(low_band + share * (high_band - low_band)))
            return band, dcolib.FINE_MID
    raise dcolib.SimulationError(f"no measured band pair brackets {TARGET_HZ / 1e9:.1f} GHz")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    env = benchlib.corner()
    workdir = env["dir"]
    benchlib.write_spiceinit(workdir)

    # swept bands
    if SWEEP == "full":
        try:
            first, last, _ = dcolib.band_limits(workdir, RANGE_LOW, RANGE_HIGH)
        except dcolib.SimulationError as error:
            return fail(error)
        first, last = max(first - 1, 0), min(last + 1, dcolib.BANDS - 1)
        bands = list(range(first, last + 1))
        print(f"note: {env['name']}, bands {first} to {last} swept", file=sys.stderr)
    elif SWEEP == "short":
        bands = list(SHORT_BANDS)
        print(f"note: {env['name']}, short sweep of bands {bands}", file=sys.stderr)
    else:
        return fail(f"unknown DCO_SWEEP {SWEEP}")

    # band sweep
    try:
        table = dcolib.sweep(workdir, bands, whole=True)
    except dcolib.SimulationError as error:
        return fail(error)
    missing = [row["band"] for row in table
               if row.get("f_fine0") is None or row.get("f_fine255") is None]
    if missing:
        return fail(f"no oscillation in bands {missing}")
    write_table(os.path.join(workdir, "dco_bands.csv"), table)
    figures = table_figures(table)

    low, high = table[0], table[-1]
    if low["band"] != 0:
        print(f"note: band 0 is below the range, so f_low_ghz is band {low['band']} fine 0",
              file=sys.stderr)
    if high["band"] != dcolib.BANDS - 1:
        print(f"note: band {dcolib.BANDS - 1} is above the range, so f_high_ghz is "
              f"band {high['band']} fine {FINE_MAX}", file=sys.stderr)

    print(f"f_low_ghz = {low['f_fine0'] / 1e9:.4f}")
    print(f"f_high_ghz = {high['f_fine255'] / 1e9:.4f}")
    print(f"overlap_pct = {pct(figures['overlap']):.2f}")
    print(f"band_step_max_pct = {pct(figures['step']):.3f}")
    print(f"fine_range_min_pct = {pct(figures['range']):.3f}")
    print(f"fine_margin_codes = {figures['margin']:.1f}")

    # The preset, gain, settling, carry and power figures cost more than the
    # sweep, and no row reads them, so CI leaves them to make corners.
    if DETAIL:
        try:
            band, code = target_band(table) if SWEEP == "short" else \
                dcolib.choose_from_table(table, TARGET_HZ)
            (carry_rows, edges, _), point_rows = preset_runs(workdir, band, code)
            found = dcolib.point_figures(point_rows[:3], band, code)
            preset = dcolib.exact_code(found, TARGET_HZ)
        except dcolib.SimulationError as error:
            return fail(error)
        if any(row[3] is None for row in carry_rows):
            return fail(f"no frequency in the carry run at band {band}")
        if point_rows[3][3] is not None:
            return fail("the DCO still runs with dco_en low")
        # The samplers slow the ring by several tenths of a percent while they
        # hold a decision, so settling is judged before the next rising edge.
        change = carry_rows[1][5] - dcolib.SETTLE + dcolib.EDGE
        settle = dcolib.settle_time(edges, change, change + dcolib.T_REF / 2 - 0.1e-9)
        if settle is None:
            return fail("the fine step did not settle")
        on_current, off_current = point_rows[2][4], point_rows[3][4]

        print(f"fine_step_ratio_max = {carry_ratio(carry_rows):.3f}")
        print(f"preset_band = {preset['band']}")
        print(f"preset_fine = {preset['fine'] + preset['fine_frac']:.2f}")
        print(f"kdco_mhz_per_lsb = {preset['kdco_hz_per_lsb'] / 1e6:.4f}")
        print(f"fine_settle_ns = {settle * 1e9:.3f}")
        print(f"power_mw = {on_current * env['vdd'] * 1e3:.4f}")
        print(f"dco_power_mw = {(on_current - off_current) * env['vdd'] * 1e3:.4f}")
    print(f"bands_swept = {len(table)}")
    print(f"sweep_full = {int(SWEEP == 'full')}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
