#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco.py               DCO band table, start, pushing, margin and power
# ---------------------------------------------------------------------------

import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import dcolib  # noqa: E402
import regmeas  # noqa: E402
from dcolib import FINE_MAX, FINE_MID, Plan  # noqa: E402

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

# DCO_CASE=start runs the start case alone, while the enable is designed.
CASE       = os.environ.get("DCO_CASE", "all")

# The start race is three stage delays, shortest on the fastest ring, so
# the case takes the top band at the top fine code.
START_BAND = dcolib.BANDS - 1
START_FINE = FINE_MAX

# Fine curve and supply pushing at the 4.0 GHz point, in one run whose
# windows each sit inside one half of the reference cycle, because a
# sampler that holds a decision slows the ring by several tenths of a
# percent. The pushing takes the first half with the reference high, the
# curve the halves with it low. The DAC's bias is still settling in the
# pre-roll before the first reference edge, which moved fine 64 by 0.1 % at
# tt, so only fine 0, with the DAC off, is measured there. Times in ns:
# (code or supply step, change, measuring from, to).
CURVE_WINDOWS = ((0, 0.00, 0.75, 1.92), (64, 4.08, 4.25, 4.545), (128, 4.545, 4.715, 5.01),
                 (192, 5.01, 5.18, 5.475), (FINE_MAX, 5.475, 5.645, 5.94))
PUSH_MV      = 10
PUSH_WINDOWS = ((0, 1.92, 2.28, 2.70), (-PUSH_MV, 2.70, 2.90, 3.32), (PUSH_MV, 3.32, 3.52, 3.94))
PRESET_STOP  = 5.94e-9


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


class Curve:
    """Measured fine curve of one band as a shape between its ends, f(code)
    = f(0) + shape(code) * (f(255) - f(0)), a monotone cubic through the
    measured codes, extended along its end slopes. The curve bends most at
    the top, where the margin is read. At ss, against nine codes in whole
    reference cycles, the cubic through five codes was within 0.4 MHz, and
    straight segments 1.6 MHz low."""

    def __init__(self, points):
        points = sorted(points)
        low, high = points[0][1], points[-1][1]
        if points[0][0] != 0 or points[-1][0] != FINE_MAX or high <= low:
            raise dcolib.SimulationError("the fine curve does not rise from code 0 to 255")
        self.codes = [code for code, _ in points]
        self.shape = [(freq - low) / (high - low) for _, freq in points]
        widths = [b - a for a, b in zip(self.codes, self.codes[1:])]
        slopes = [(b - a) / w for a, b, w in zip(self.shape, self.shape[1:], widths)]
        if any(slope <= 0 for slope in slopes):
            raise dcolib.SimulationError("the fine curve is not monotonic")

        # Fritsch-Carlson tangents, three-point ends held within the
        # monotone range
        first = ((2 * widths[0] + widths[1]) * slopes[0] - widths[0] * slopes[1]) \
            / (widths[0] + widths[1])
        last = ((2 * widths[-1] + widths[-2]) * slopes[-1] - widths[-1] * slopes[-2]) \
            / (widths[-1] + widths[-2])
        self.tangents = [min(max(first, 0.0), 3 * slopes[0])]
        for i in range(1, len(slopes)):
            near, far = 2 * widths[i] + widths[i - 1], widths[i] + 2 * widths[i - 1]
            self.tangents.append((near + far) / (near / slopes[i - 1] + far / slopes[i]))
        self.tangents.append(min(max(last, 0.0), 3 * slopes[-1]))
        self.widths = widths

    def at(self, code):
        if code <= 0:
            return code * self.tangents[0]
        if code >= FINE_MAX:
            return 1 + (code - FINE_MAX) * self.tangents[-1]
        i = sum(1 for c in self.codes[1:-1] if c <= code)
        width = self.widths[i]
        t = (code - self.codes[i]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * self.shape[i]
                + (t ** 3 - 2 * t ** 2 + t) * width * self.tangents[i]
                + (-2 * t ** 3 + 3 * t ** 2) * self.shape[i + 1]
                + (t ** 3 - t ** 2) * width * self.tangents[i + 1])

    def code(self, share):
        if share <= 0:
            return share / self.tangents[0]
        if share >= 1:
            return FINE_MAX + (share - 1) / self.tangents[-1]
        low, high = 0.0, float(FINE_MAX)
        for _ in range(60):
            middle = (low + high) / 2
            if self.at(middle) < share:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def curve_margin(table, curve):
    """Fine margin of every measured band pair on the measured curve. The
    band search keeps the band whose mid-code frequency lies nearer the
    target, so the worst target lies halfway between two bands' mid-code
    frequencies. The margin is the distance in codes from the code that
    reaches it to the nearer rail, in the lower band up and in the upper
    band down. Every band is taken to have the preset band's curve shape
    between its own measured ends. Returns the least margin in codes and,
    as a share of the target, in frequency."""
    codes, shares = [], []
    for this, above in zip(table, table[1:]):
        if above["band"] != this["band"] + 1:
            continue
        spans = [row["f_fine255"] - row["f_fine0"] for row in (this, above)]
        middles = [row["f_fine0"] + curve.at(FINE_MID) * span
                   for row, span in zip((this, above), spans)]
        target = sum(middles) / 2
        up = curve.code((target - this["f_fine0"]) / spans[0])
        down = curve.code((target - above["f_fine0"]) / spans[1])
        codes.append(min(FINE_MAX - up, down))
        shares.append(min(this["f_fine255"] - target, target - above["f_fine0"]) / target)
    return min(codes), min(shares)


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
# Fine curve and supply pushing at the 4.0 GHz point
# ---------------------------------------------------------------------------

def preset_schedule(band, code):
    segments = [(0.0, band, 0, 0.0)]
    segments += [(change, band, code, mv * 1e-3) for mv, change, _, _ in PUSH_WINDOWS]
    segments.append((PUSH_WINDOWS[-1][3], band, code, 0.0))
    segments += [(change, band, fine, 0.0) for fine, change, _, _ in CURVE_WINDOWS[1:]]
    return [(time * 1e-9, b, f, offset) for time, b, f, offset in segments]


def preset_job(band, code):
    name = f"curve_b{band}_f{code}"
    return name, dcolib.timed_deck(name, preset_schedule(band, code), PRESET_STOP), PRESET_STOP


def preset_figures(data, vdd):
    edges = dcolib.merged_edges(data, vdd)

    def measure(begin, end):
        freq = dcolib.frequency(edges, begin * 1e-9, end * 1e-9)
        if freq is None:
            raise dcolib.SimulationError(f"no frequency from {begin} to {end} ns")
        return freq

    curve = [(fine, measure(begin, end)) for fine, _, begin, end in CURVE_WINDOWS]
    push = {mv: measure(begin, end) for mv, _, begin, end in PUSH_WINDOWS}
    return curve, push


def print_pushing(push):
    nominal = push[0]
    sides = {"down": (nominal - push[-PUSH_MV]) / PUSH_MV,
             "up": (push[PUSH_MV] - nominal) / PUSH_MV}
    worst = max(sides.values(), key=abs)
    print(f"f_pushing_nominal_ghz = {nominal / 1e9:.5f}")
    print(f"f_vdd_minus_{PUSH_MV}mv_ghz = {push[-PUSH_MV] / 1e9:.5f}")
    print(f"f_vdd_plus_{PUSH_MV}mv_ghz = {push[PUSH_MV] / 1e9:.5f}")
    for side, slope in sides.items():
        print(f"pushing_{side}_pct_per_mv = {pct(slope / nominal):.4f}")
        print(f"pushing_{side}_mhz_per_mv = {slope / 1e6:.3f}")
    print(f"pushing_pct_per_mv = {pct(worst / nominal):.4f}")
    print(f"pushing_mhz_per_mv = {worst / 1e6:.3f}")
    return worst / nominal


# ---------------------------------------------------------------------------
# Start at the top band
# ---------------------------------------------------------------------------

# The ring's start at ff collapsed the time step at 4 ps on node ref_in, and
# ran at 3 and 2 ps. The start figures do not depend on the step, so the
# start run alone steps down and retries.
START_SHRINK  = 0.75
START_RETRIES = 3
START_NAME    = f"start_b{START_BAND}_f{START_FINE}"


def start_job(shrinks=0):
    step = dcolib.STEP * START_SHRINK ** shrinks
    return START_NAME, dcolib.start_deck(START_NAME, START_BAND, START_FINE, step), dcolib.START_STOP


def run_side_by_side(workdir, jobs):
    """Runs the jobs at once and returns {name: data or the error}."""
    running = [(name, stop, benchlib.start(workdir, name, text)) for name, text, stop in jobs]
    outcome = {}
    for name, stop, process in running:
        try:
            benchlib.finish(workdir, name, process)
            outcome[name] = benchlib.check_stop(
                name, benchlib.read_data(os.path.join(workdir, name + ".dat")), stop)
        except dcolib.SimulationError as error:
            outcome[name] = error
    return outcome


def run_with_start(workdir, other=()):
    """The start run beside the other jobs, then the start run alone at a
    smaller step for as long as it collapses."""
    jobs = [start_job()] + list(other)
    outcome = run_side_by_side(workdir, jobs)
    for name, _, _ in jobs[1:]:
        if isinstance(outcome[name], Exception):
            raise outcome[name]
    # signoff voids a run whose output holds ngspice's message, so the note
    # gives the step alone
    shrinks = 0
    while isinstance(outcome[START_NAME], benchlib.Collapse) and shrinks < START_RETRIES:
        step = dcolib.STEP * START_SHRINK ** shrinks
        print(f"note: the start run collapsed its time step at a {step * 1e12:.2f} ps largest "
              f"step, and runs again at {step * START_SHRINK * 1e12:.2f} ps", file=sys.stderr)
        shrinks += 1
        outcome.update(run_side_by_side(workdir, [start_job(shrinks)]))
    if isinstance(outcome[START_NAME], Exception):
        raise outcome[START_NAME]
    return outcome


def print_start(data, vdd):
    """The start time exists only for a ring that starts. A latched ring
    prints the release skew and a note."""
    found = dcolib.start_figures(data, vdd)
    skew = found["release_p0"] - found["release_p4"]
    print(f"start_skew_ps = {skew * 1e12:.2f}")
    if found["done"] is None:
        print(f"note: band {START_BAND} fine {START_FINE} did not start: no "
              f"{dcolib.START_CYCLES} full-swing cycles in phase order by "
              f"{dcolib.START_STOP * 1e9:.2f} ns, p0 at {found['end_p0']:.3f} V and "
              f"p4 at {found['end_p4']:.3f} V at the end", file=sys.stderr)
        return
    print(f"start_top_ns = {(found['done'] - found['enable']) * 1e9:.3f}")


# ---------------------------------------------------------------------------
# Regulated ring
# ---------------------------------------------------------------------------
# Three runs, each from the supply ramp with pll_en, and dco_en PREROLL later.
# The pre-roll runs at the same largest step as the running ring, so the sweep
# is one run and shares one pre-roll. It starts the ring
# at the top band with the start case's 200 ps edge, steps the band through
# the short sweep at fine 255 from band 0 up, holds one unmeasured cycle
# while the fine code goes to 0, and steps back down at fine 0, so that
# every other change moves the band alone. At ss a full-range fine step
# moved the regulated node by 45 mV and took 2.5 ns to settle, and the
# largest band step, from the top band to band 0, 2 ns. Band 0, the slowest
# (0.61 GHz at ss), is measured over both of its reference cycles.
#
# Two supply runs take the band for 4.0 GHz at fine 128 and start 10 mV
# below and above vdd, so their first cycles give the DC pushing, then step
# to vdd at a falling reference edge, the run from below 12 ns after the
# enable and the run from above 32 ns after it. The pushing right after the
# step compares that half cycle with the one before, and the pushing 30 to
# 50 ns after the step compares five whole cycles with one. Vdd itself is
# the mean of both runs 30 to 50 ns after their steps, where the slow parts
# of the two opposite steps cancel. Before its step the run from above takes
# a 32-code fine step up and back, because at ss the regulated node was
# still 3 mV off 8 ns after the supply step, which hid the fine step's 90 %
# point. After its read window it takes the fine staircase for the gain and
# the fine curve. Times in ns, those of the supply runs from dco_en's source
# edge less EN_TIME, a falling reference edge.

PREROLL_NS     = dcolib.PREROLL * 1e9
REG_SETTLE     = 2.0         # band change to the sweep window
REG_START      = 2.7         # dco_en to the first sweep window, past the ring's start and its dip
REG_SETTLE_MV  = 0.5         # largest change of vring between a window's halves
STAIR_SETTLE   = 2.15        # fine change to a staircase window, past the next reference edge
REG_DC         = (PREROLL_NS + 8.0, PREROLL_NS + 12.0)
REG_STEP       = {False: PREROLL_NS + 12.0, True: PREROLL_NS + 32.0}
REG_FAST       = ((-3.8, -3.38), (0.2, 0.62))
REG_READ       = (30.0, 50.0)
REG_PATTERN    = (PREROLL_NS + 12.0, PREROLL_NS + 16.0)
REG_FINE_UP    = PREROLL_NS + 16.0
REG_FINE_DOWN  = PREROLL_NS + 24.0
REG_TAIL       = 4.0
REG_GUARD      = 0.25        # half a ring period and the code path, kept off a change
REG_TAIL_DOWN  = (REG_FINE_DOWN + REG_TAIL, REG_STEP[True] - REG_GUARD)
SWEEP_NAME     = "sweep"
FINE_STEP      = 32
STAIRCASE      = (0, 16, 48, 80, 112, 144, 176, 208, 239, FINE_MAX)
GAIN_CODES     = {32: (16, 48), 64: (48, 80), 96: (80, 112), 128: (112, 144),
                  160: (144, 176), 192: (176, 208), 223: (208, 239)}


def reg_ns(value):
    return value * 1e-9


def read_window(above):
    step = REG_STEP[above]
    return step + REG_READ[0], step + REG_READ[1]


def fast_windows(above):
    step = REG_STEP[above]
    return [(step + begin, step + end) for begin, end in REG_FAST]


def sweep_plan(bands):
    """The start case, the bands at fine 255 from the bottom up, one cycle
    that is not measured while the fine change settles, and the bands at
    fine 0 from the top down. Returns the plan and the indices of the
    windows that are no band's."""
    steps = [(START_BAND, START_FINE, True, 1)]
    steps += [(band, FINE_MAX, True, 2 if band == bands[0] else 1) for band in bands]
    steps.append((bands[-1], 0, True, 1))
    steps += [(band, 0, True, 2 if band == bands[0] else 1) for band in reversed(bands)]
    plan = Plan(steps, preroll=dcolib.PREROLL, settle=reg_ns(REG_SETTLE), start=reg_ns(REG_START),
                enable_ramp=dcolib.START_EDGE / 0.8, whole_steps=True)
    return plan, {0, len(bands) + 1}


def supply_plan(band, code, above):
    """Codes of one supply run: fine 128 to the read window's end, and from
    above the fine step and then the staircase after it."""
    if not above:
        return Plan([(band, code, True, 16)], stop=reg_ns(read_window(False)[1] + 0.5),
                    preroll=dcolib.PREROLL, settle=reg_ns(STAIR_SETTLE))
    steps = [(band, code, True, 4), (band, code + FINE_STEP, True, 2), (band, code, True, 15),
             (band, STAIRCASE[0], True, 2)]
    steps += [(band, fine, True, 1) for fine in STAIRCASE[1:]]
    return Plan(steps, preroll=dcolib.PREROLL, settle=reg_ns(STAIR_SETTLE))


def sweep_job(plan):
    extra = ["v(dco_en)", f"v({dcolib.RELEASE_P0})", f"v({dcolib.RELEASE_P4})"]
    return SWEEP_NAME, dcolib.deck(SWEEP_NAME, plan, extra), plan.stop


def regulated_supply_jobs(band, code):
    jobs, plans = [], {}
    for above in (False, True):
        offset = PUSH_MV * 1e-3 * (1 if above else -1)
        plan = supply_plan(band, code, above)
        name = f"supply_{'above' if above else 'below'}_b{band}"
        supply = [(0.0, offset), (reg_ns(REG_STEP[above]), 0.0)]
        jobs.append((name, dcolib.deck(name, plan, supply=supply), plan.stop))
        plans[above] = (name, plan)
    return jobs, plans


def window(data, edges, begin, end):
    freq = dcolib.frequency(edges, begin, end)
    if freq is None:
        raise dcolib.SimulationError(f"no frequency from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return freq


def sweep_table(plan, skipped, data, vdd):
    """Band table from the sweep run's windows, with the two halves of each
    window: frequency (where both halves hold a whole period) and the
    regulated node."""
    table, halves_pct, halves_mv = {}, [], []
    edges = dcolib.merged_edges(data, vdd)
    time, vring = data["time"], data["v(xtop.vring)"]
    for index, (band, fine, _, begin, end, _) in enumerate(plan.windows):
        if index in skipped:
            continue
        middle = 0.5 * (begin + end)
        row = table.setdefault(band, {"band": band})
        row[f"f_fine{fine}"] = window(data, edges, begin, end)
        first, second = (dcolib.frequency(edges, begin, middle),
                         dcolib.frequency(edges, middle, end))
        if first and second:
            halves_pct.append(pct(second / first - 1))
        halves_mv.append(1e3 * (benchlib.mean_between(time, vring, middle, end)
                                - benchlib.mean_between(time, vring, begin, middle)))
    return [table[band] for band in sorted(table)], halves_pct, halves_mv


def regulated_start(plan, data, vdd):
    """Start figures of the fine-255 run, the phases' swing taken as the
    regulated node at the end of its first cycle."""
    end = plan.windows[0][4]
    swing = benchlib.mean_between(data["time"], data["v(xtop.vring)"], end - 1e-9, end)
    return dcolib.start_figures(data, vdd, after=dcolib.PREROLL + dcolib.EN_TIME, swing=swing)


def regulated_target(table):
    """Band for 4.0 GHz at fine 128, or the nearest band where none
    reaches it."""
    try:
        return target_band(table)
    except dcolib.SimulationError:
        nearest = min(table, key=lambda row: abs(math.log((row["f_fine0"] + row["f_fine255"])
                                                          / 2 / TARGET_HZ)))
        print(f"note: no swept band brackets {TARGET_HZ / 1e9:.1f} GHz at fine {FINE_MID}, so the "
              f"4.0 GHz point is taken at band {nearest['band']}", file=sys.stderr)
        return nearest["band"], FINE_MID


def currents(data, begin, end):
    time = data["time"]
    mean = {name: benchlib.mean_between(time, data[f"i(v.xtop.{name})"], begin, end)
            for _, _, name in dcolib.METERS}
    mean["vring"] = benchlib.mean_between(time, data["v(xtop.vring)"], begin, end)
    return mean


def fine_step_figures(data, vdd):
    """90 % time and tail of the 32-code step up and back, each period's
    frequency less the reference cycle's pattern at fine 128. The pattern's
    cycle ends a cycle before the step, because a period that straddles
    the step would carry it into every later cycle."""
    samples = regmeas.instant_frequency(dcolib.merged_edges(data, vdd))
    period = dcolib.T_REF
    begin = reg_ns(REG_PATTERN[0])
    pattern = regmeas.phase_pattern(samples, begin, period)
    devs = regmeas.deviations(samples, pattern, begin, period, begin, reg_ns(REG_TAIL_DOWN[1]))
    up, down = reg_ns(REG_FINE_UP) + dcolib.EDGE / 2, reg_ns(REG_FINE_DOWN) + dcolib.EDGE / 2
    before_down = reg_ns(REG_FINE_DOWN - REG_GUARD)
    high = regmeas.mean_deviation(devs, up + reg_ns(REG_TAIL), before_down)
    results = {}
    results["up"] = regmeas.step_response(
        [d for d in devs if d[0] < before_down], up, 0.0, high, reg_ns(REG_TAIL))
    results["down"] = regmeas.step_response(
        [d for d in devs if d[0] <= reg_ns(REG_TAIL_DOWN[1])], down, high, 0.0, reg_ns(REG_TAIL))
    return results, high


def staircase_points(plan, data, vdd):
    edges = dcolib.merged_edges(data, vdd)
    points = {}
    for _, fine, _, begin, end, _ in plan.windows[-len(STAIRCASE):]:
        points[fine] = window(data, edges, begin, end)
    return points


def gains(points):
    found = {}
    for code, (low, high) in GAIN_CODES.items():
        found[code] = (points[high] - points[low]) / (high - low)
    if found[FINE_MID] <= 0:
        raise dcolib.SimulationError("fine code 128 does not raise the frequency")
    return found


def main_regulated(env, workdir):
    vdd = env["vdd"]
    if SWEEP != "short" or CASE != "all":
        return fail("the regulated ring runs the short sweep and every case")
    bands = list(SHORT_BANDS)
    print(f"note: {env['name']}, regulated ring, short sweep of bands {bands}, dco_en "
          f"{dcolib.PREROLL * 1e9:.0f} ns after pll_en", file=sys.stderr)

    # sweep and start
    try:
        plan, skipped = sweep_plan(bands)
        data = dcolib.run_all(workdir, [sweep_job(plan)])[SWEEP_NAME]
        table, halves_pct, halves_mv = sweep_table(plan, skipped, data, vdd)
        start = regulated_start(plan, data, vdd)
    except dcolib.SimulationError as error:
        return fail(error)
    write_table(os.path.join(workdir, "dco_bands.csv"), table)
    figures = table_figures(table)
    print(f"f_low_ghz = {table[0]['f_fine0'] / 1e9:.4f}")
    print(f"f_high_ghz = {table[-1]['f_fine255'] / 1e9:.4f}")
    print(f"overlap_pct = {pct(figures['overlap']):.2f}")
    print(f"band_step_max_pct = {pct(figures['step']):.3f}")
    print(f"fine_range_min_pct = {pct(figures['range']):.3f}")
    print(f"band_halves_pct = {max(halves_pct, key=abs):.4f}")
    print(f"band_halves_mv = {max(halves_mv, key=abs):.3f}")
    if max(abs(value) for value in halves_mv) > REG_SETTLE_MV:
        return fail(f"a band window is still settling, vring moves "
                    f"{max(halves_mv, key=abs):.2f} mV between its halves")
    print(f"start_skew_ps = {(start['release_p0'] - start['release_p4']) * 1e12:.2f}")
    if start["done"] is None:
        print(f"note: band {START_BAND} fine {START_FINE} did not start", file=sys.stderr)
    else:
        print(f"start_top_ns = {(start['done'] - start['enable']) * 1e9:.3f}")

    # supply runs at the 4.0 GHz point
    try:
        band, code = regulated_target(table)
        jobs, plans = regulated_supply_jobs(band, code)
        results = dcolib.run_all(workdir, jobs)
        below, above = results[plans[False][0]], results[plans[True][0]]
        edges = {key: dcolib.merged_edges(results[plans[key][0]], vdd) for key in (False, True)}

        def freq(key, span):
            return window(results[plans[key][0]], edges[key], reg_ns(span[0]), reg_ns(span[1]))

        dc = {key: freq(key, REG_DC) for key in (False, True)}
        read = {key: freq(key, read_window(key)) for key in (False, True)}
        fast = {key: freq(key, fast_windows(key)[1]) - freq(key, fast_windows(key)[0])
                for key in (False, True)}
        nominal = 0.5 * (read[False] + read[True])
        steps, _ = fine_step_figures(above, vdd)
        points = staircase_points(plans[True][1], above, vdd)
        margin_codes, margin_share = curve_margin(table, Curve(sorted(points.items())))
        gain = gains(points)
        power = [currents(run, *[reg_ns(t) for t in read_window(key)])
                 for key, run in ((False, below), (True, above))]
    except (dcolib.SimulationError, regmeas.MeasureError) as error:
        return fail(error)

    per_mv = PUSH_MV * nominal / 100
    dc_up, dc_down = (dc[True] - nominal) / per_mv, (nominal - dc[False]) / per_mv
    step_up, step_down = (read[False] - dc[False]) / per_mv, -(read[True] - dc[True]) / per_mv
    fast_up, fast_down = fast[False] / per_mv, -fast[True] / per_mv
    print(f"pushing_band = {band}")
    print(f"pushing_fine = {code}")
    print(f"f_pushing_nominal_ghz = {nominal / 1e9:.5f}")
    print(f"f_vdd_minus_{PUSH_MV}mv_ghz = {dc[False] / 1e9:.5f}")
    print(f"f_vdd_plus_{PUSH_MV}mv_ghz = {dc[True] / 1e9:.5f}")
    print(f"read_spread_pct = {pct(read[True] / read[False] - 1):.4f}")
    for side, value in (("up", fast_up), ("down", fast_down)):
        print(f"pushing_{side}_pct_per_mv = {value:.4f}")
        print(f"pushing_{side}_mhz_per_mv = {value * nominal / 100 / 1e6:.3f}")
    fast_worst = max(fast_up, fast_down, key=abs)
    print(f"pushing_pct_per_mv = {fast_worst:.4f}")
    print(f"pushing_mhz_per_mv = {fast_worst * nominal / 100 / 1e6:.3f}")
    print(f"push_dc_up_pct_mv = {dc_up:.5f}")
    print(f"push_dc_down_pct_mv = {dc_down:.5f}")
    print(f"push_dc_pct_mv = {max(abs(dc_up), abs(dc_down)):.5f}")
    print(f"push_step_up_pct_mv = {step_up:.5f}")
    print(f"push_step_down_pct_mv = {step_down:.5f}")
    print(f"push_step_pct_mv = {max(abs(step_up), abs(step_down)):.5f}")

    for fine in STAIRCASE:
        print(f"f_fine{fine}_ghz = {points[fine] / 1e9:.5f}")
    for fine, value in gain.items():
        print(f"kdco_fine{fine}_mhz = {value / 1e6:.4f}")
    print(f"gain_dev_pct = {max(abs(pct(k / gain[FINE_MID] - 1)) for k in gain.values()):.2f}")
    print(f"step90_up_ns = {steps['up'][0] * 1e9:.3f}")
    print(f"step90_down_ns = {steps['down'][0] * 1e9:.3f}")
    print(f"step90_ns = {max(steps['up'][0], steps['down'][0]) * 1e9:.3f}")
    print(f"step_tail_up_pct = {pct(steps['up'][1]):.2f}")
    print(f"step_tail_down_pct = {pct(steps['down'][1]):.2f}")
    print(f"step_tail_pct = {pct(max(steps['up'][1], steps['down'][1])):.2f}")

    print(f"fine_margin_codes = {margin_codes:.1f}")
    print(f"fine_margin_linear_codes = {figures['margin']:.1f}")
    print(f"fine_margin_pct = {pct(margin_share):.3f}")
    worst_dc = max(abs(dc_up), abs(dc_down))
    if worst_dc > 0:
        print(f"fine_margin_mv = {pct(margin_share) / worst_dc:.1f}")

    mean = {key: 0.5 * (power[0][key] + power[1][key]) for key in power[0]}
    ring = mean["vring"] * mean["vm_ring"] + vdd * mean["vm_dco"]
    regulator = vdd * mean["vm_ldo"] - mean["vring"] * mean["vm_ring"]
    reference = vdd * mean["vm_vref"]
    print(f"vring_v = {mean['vring']:.4f}")
    print(f"ring_ma = {mean['vm_ring'] * 1e3:.4f}")
    print(f"power_ring_mw = {ring * 1e3:.4f}")
    print(f"power_regulator_mw = {regulator * 1e3:.4f}")
    print(f"power_vref_mw = {reference * 1e3:.4f}")
    print(f"power_mw = {(ring + regulator + reference) * 1e3:.4f}")
    print(f"bands_swept = {len(table)}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    env = benchlib.corner()
    workdir = env["dir"]
    benchlib.write_spiceinit(workdir)

    if dcolib.DECK not in dcolib.DECKS:
        return fail(f"unknown DCO_DECK {dcolib.DECK}")
    if dcolib.REGULATED:
        return main_regulated(env, workdir)

    if CASE == "start":
        try:
            print_start(run_with_start(workdir)[START_NAME], env["vdd"])
        except dcolib.SimulationError as error:
            return fail(error)
        print(f"cpu_s = {benchlib.cpu_total():.1f}")
        return 0
    if CASE != "all":
        return fail(f"unknown DCO_CASE {CASE}")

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

    # start, fine curve and pushing
    band, code = target_band(table) if SWEEP == "short" else dcolib.choose_from_table(table, TARGET_HZ)
    curve_run = preset_job(band, code)
    try:
        results = run_with_start(workdir, [curve_run])
        print_start(results[START_NAME], env["vdd"])
        curve, push = preset_figures(results[curve_run[0]], env["vdd"])
        margin_codes, margin_share = curve_margin(table, Curve(curve))
    except dcolib.SimulationError as error:
        return fail(error)
    print(f"pushing_band = {band}")
    print(f"pushing_fine = {code}")
    pushing = print_pushing(push)
    for fine, freq in curve:
        print(f"f_fine{fine}_ghz = {freq / 1e9:.5f}")
    print(f"fine_margin_codes = {margin_codes:.1f}")
    print(f"fine_margin_linear_codes = {figures['margin']:.1f}")
    print(f"fine_margin_pct = {pct(margin_share):.3f}")
    print(f"fine_margin_mv = {margin_share / abs(pushing):.1f}")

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
