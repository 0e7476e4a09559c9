# ---------------------------------------------------------------------------
# modellib.py          block figures of one corner for the loop model
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import dco as dcobench  # noqa: E402
import dcolib  # noqa: E402
import noiselib  # noqa: E402
import regmeas  # noqa: E402
import regnoise  # noqa: E402
import phases  # noqa: E402
import refsource  # noqa: E402
from benchlib import BANDS, BAND_BITS, FINE_MAX, FINE_MID, crossings, sample  # noqa: E402
from dcolib import Plan, T_REF  # noqa: E402

TARGET_HZ   = 4.0e9
F_REF       = 1 / T_REF
BASE_BAND   = BANDS - 1
CHECK_BAND  = 0
WINDOW_SKIP = 0.25e-9        # code change to the start of its frequency window
LAG_BEFORE  = (-1.6e-9, -0.05e-9)
LAG_AFTER   = (0.3e-9, 1.8e-9)
START_EDGES = (2, 7)         # p0 rising edges that fix the started ring's phase line

# Noise at the table's 4.0 GHz code, cheaper than the noise bench's method:
# half the phase kicks on an even grid, a third of the vring kicks, no
# linearity kicks and 12 bias points in place of 32. At the noise bench's own
# code at tt (band 111, fine 156) this moves the figure at 1 MHz from -93.00
# to -92.91 dBc/Hz, and by 0.1 dB at 100 kHz and 10 MHz.
NOISE_METHOD = dict(phase_kicks=12, phase_stride=5, vring_kicks=4, linear_kicks=[],
                    bias_points=12, whole=False)
NOISE_OFFSETS = (1e5, 1e6, 1e7)

EXTRA_SAVES = ("v(ref_in)", "v(ref)", "v(dco_en)")

# On the regulated ring (DCO_DECK=regulated) every plan starts dcolib.PREROLL
# after pll_en, and every code is held two reference cycles, since a band or
# fine step moves the regulated node and settles over about 2 ns. Each step
# is still measured over its last whole cycle, as on the header ring, so the
# samplers' slowing while they hold a decision weighs the same in both. The
# lag's second line then starts a cycle after the change.
REGULATED   = dcolib.REGULATED
PREROLL     = dcolib.PREROLL if REGULATED else 0.0
STEP_CYCLES = 2 if REGULATED else 1
LAG_SETTLED = (T_REF + 0.3e-9, 2 * T_REF - 0.2e-9)


class ModelError(RuntimeError):
    pass


cpu_total = benchlib.cpu_total
thread_cpu = benchlib.thread_cpu


# ---------------------------------------------------------------------------
# Edges and windows
# ---------------------------------------------------------------------------

def phase_edges(data, vdd):
    """{k: rising crossings of p_k}."""
    return {k: dcolib.rising_edges(data["time"], data[f"v(xtop.p{k})"], vdd / 2)
            for k in range(8)}


def crossing_times(data, name, level, rising=True):
    return crossings(data["time"], data[name], level, rising)


def window_frequency(edges, begin, end):
    f = dcolib.frequency(edges, begin, end)
    if f is None:
        raise ModelError(f"no frequency between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return f


def code_windows(plan):
    """(band, fine, begin, end) of every step: from WINDOW_SKIP after its
    change to the next change, the last whole cycle of a longer step. The
    first step's window starts once the ring runs."""
    windows = []
    for band, fine, _, _, end, _ in plan.windows:
        begin = max(end - T_REF + WINDOW_SKIP, plan.preroll + dcolib.EN_TIME + dcolib.START)
        windows.append((band, fine, begin, end))
    return windows


def fit_line(points):
    """Least squares y = a + b x."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


def phase_lag(edges, change, after=LAG_AFTER):
    """Cycles lost at a code change against an instant change, and the
    frequencies before and after. Each phase's edges are numbered through the
    run, a line is fitted to them on either side, and both lines are taken
    to the change. A first-order settling of time constant tau loses
    (f_after - f_before) * tau cycles."""
    lags, before_f, after_f = [], [], []
    for k in range(8):
        times = edges[k]
        sides = []
        for low, high in (LAG_BEFORE, after):
            points = [(t, n) for n, t in enumerate(times) if change + low <= t <= change + high]
            if len(points) < 3:
                return None
            sides.append(fit_line(points))
        (a0, f0), (a1, f1) = sides
        lags.append((a0 + f0 * change) - (a1 + f1 * change))
        before_f.append(f0)
        after_f.append(f1)
    return sum(lags) / 8, sum(before_f) / 8, sum(after_f) / 8


# ---------------------------------------------------------------------------
# DCO table
# ---------------------------------------------------------------------------
# The period is close to linear in the band bits, since each bit switches a
# binary-weighted capacitor on every phase node. One run measures the top
# band and each single-bit flip from it at mid-scale fine code, then band 0
# as a check. A second run at the band nearest 4.0 GHz gives the fine shape,
# which is taken as a share of frequency for every band. The dco bench's
# short sweeps show that share holding to within 1.9 points of fine range
# over the bands (9.1 to 10.9 % at tt).
#
# The bits do not add exactly in period: the larger capacitors slow the
# edges, so the bottom band runs 1 to 3 % slower than the sum predicts. The
# table therefore adds the bits in period to the power alpha, with alpha set
# so that the check band comes out right, and the band for 4.0 GHz, measured
# in the second run, is the independent check of that correction. That band
# then keeps its measured figures.
#
# Both runs take the ring's short deck, which runs 8 ppm fast against the
# whole top level at the 4.0 GHz band at tt with the same gain (dcolib.py).
# Its supply current leaves out the counter and the output buffer, so the
# DCO power here is that of the ring, its bias, samplers and phase buffers.

def flip_bands():
    return [BASE_BAND - (1 << k) for k in range(BAND_BITS)]


# The regulator cannot hold its node when the ring starts at a high band: at
# band 127 at tt the node fell from 0.55 to 0.40 V and was still 2.5 mV low
# 16 ns later. On the regulated ring both runs therefore start at band 0,
# whose start hardly moves the node, and the band run then climbs through
# the flips in small current steps.
START_PREFIX = [(CHECK_BAND, FINE_MID, True, 3)] if REGULATED else []


def band_plan():
    # The base band holds two cycles, so that its window misses the ring's
    # start.
    cycles = STEP_CYCLES
    if REGULATED:
        return Plan(START_PREFIX
                    + [(band, FINE_MID, True, cycles) for band in reversed(flip_bands())]
                    + [(BASE_BAND, FINE_MID, True, cycles)], preroll=PREROLL)
    return Plan([(BASE_BAND, FINE_MID, True, 2)]
                + [(band, FINE_MID, True, cycles) for band in flip_bands()]
                + [(CHECK_BAND, FINE_MID, True, cycles)], preroll=PREROLL)


def fine_plan(band):
    # The first, longer step holds the code over one reference edge, which
    # gives the lag that the samplers alone cause at a change. Fine 127
    # against 128 gives the step at the DAC's top carry, and the last step,
    # with the ring disabled, the supply current of everything else.
    cycles = STEP_CYCLES
    plan = Plan(START_PREFIX
                + [(band, FINE_MID, True, cycles + 1), (band, 0, True, cycles),
                   (band, FINE_MAX, True, cycles), (band, FINE_MID - 1, True, cycles),
                   (band, FINE_MID - 1, False, 1)], preroll=PREROLL)
    plan.prefix = len(START_PREFIX)
    plan.prefix_cycles = sum(step[3] for step in START_PREFIX)
    return plan


def held_change(plan):
    """The change instant one cycle into the fine run's held step."""
    return dcolib.change_time(sum(step[3] for step in START_PREFIX), plan.preroll)


def lag_after():
    return LAG_SETTLED if REGULATED else LAG_AFTER


def swing_of(data, vdd, begin, end):
    """High level of the phases: the regulated node, or the supply."""
    if "v(xtop.vring)" not in data:
        return vdd
    return benchlib.mean_between(data["time"], data["v(xtop.vring)"], begin, end)


def run_plan(workdir, name, plan, preroll=None):
    """One table run, from the shared pre-roll's split where pre-roll is given as
    (split, initial conditions)."""
    job = (name, dcolib.deck(name, plan, EXTRA_SAVES), plan.stop)
    if preroll is None:
        return dcolib.run_all(workdir, [job], parallel=1)[name]
    return dcolib.run_from_preroll(workdir, [job], preroll, parallel=1)[name]


# On the regulated ring both table runs hold band 0 at mid-scale through the
# pre-roll and the ring's start, so the pre-roll is run once for both, up to its
# split before the enable.
TABLE_PREROLL = "table_preroll"


def table_preroll(workdir, bands, fines):
    if not REGULATED:
        return None
    split = dcolib.split_time(PREROLL)
    texts = [dcolib.deck(TABLE_PREROLL, plan, EXTRA_SAVES) for plan in (bands, fines)]
    return dcolib.run_preroll(workdir, TABLE_PREROLL, texts, split)


def bit_weights(periods, alpha=1.0):
    base = periods[BASE_BAND] ** alpha
    return base, [periods[BASE_BAND - (1 << k)] ** alpha - base for k in range(BAND_BITS)]


def fitted_period(base, weights, band, alpha=1.0):
    return (base + sum(w for k, w in enumerate(weights) if not (band >> k) & 1)) ** (1 / alpha)


def fit_alpha(periods):
    """Exponent at which the bits add up to the check band's period."""
    def miss(alpha):
        base, weights = bit_weights(periods, alpha)
        return fitted_period(base, weights, CHECK_BAND, alpha) / periods[CHECK_BAND] - 1.0

    low, high = 0.5, 1.5
    if miss(low) * miss(high) > 0:
        raise ModelError("no exponent between 0.5 and 1.5 fits the check band")
    for _ in range(50):
        middle = (low + high) / 2
        if miss(low) * miss(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def band_figures(data, plan, vdd):
    edges = dcolib.merged_edges(data, vdd)
    periods = {}
    for band, _, begin, end in code_windows(plan):
        periods[band] = 1.0 / window_frequency(edges, begin, end)
    base, weights = bit_weights(periods)
    error = periods[CHECK_BAND] / fitted_period(base, weights, CHECK_BAND) - 1.0
    alpha = fit_alpha(periods)
    base, weights = bit_weights(periods, alpha)

    # Band settling from each change. A slow band gives too few edges in the
    # windows and is passed over.
    per_phase = phase_edges(data, vdd)
    taus = []
    for index in range(1, len(plan.windows)):
        found = phase_lag(per_phase, plan.steps[index][0] + dcolib.EDGE / 2, lag_after())
        if found is not None:
            lag, f_before, f_after = found
            taus.append(lag / (f_after - f_before))
    if len(taus) < 3:
        raise ModelError("too few band changes with edges enough for the settling")
    taus.sort()
    return {"periods": periods, "base": base, "weights": weights, "alpha": alpha,
            "check_error": error, "band_tau": taus[len(taus) // 2], "band_taus": taus}


def nearest_band(base, weights, alpha, target):
    return min(range(BANDS),
               key=lambda b: abs(math.log(fitted_period(base, weights, b, alpha) * target)))


def fine_figures(data, plan, vdd):
    edges = dcolib.merged_edges(data, vdd)
    skip = plan.prefix
    windows = code_windows(plan)[skip:]
    steps = plan.steps[skip:]
    on = [(fine, begin, end) for (_, fine, begin, end), step in zip(windows, steps) if step[3]]
    f = {fine: window_frequency(edges, begin, end) for fine, begin, end in on}
    per_phase = phase_edges(data, vdd)

    # samplers alone at the held step's falling reference edge
    held = phase_lag(per_phase, held_change(plan) + dcolib.EDGE / 2, lag_after())
    changes = [phase_lag(per_phase, steps[index][0] + dcolib.EDGE / 2, lag_after())
               for index in (1, 2, 3)]
    if held is None or None in changes:
        raise ModelError("too few edges about the fine steps")
    lag_s, before_s, after_s = held
    taus = []
    for lag, f_before, f_after in changes:
        taus.append((lag - lag_s) / ((f_after - f_before) - (after_s - before_s)))

    # Each neighbouring step is the mean slope of the half range on that
    # side, so 1 means an even DAC at its top carry.
    below = (f[FINE_MID - 1] - f[0]) / (FINE_MID - 1)
    above = (f[FINE_MAX] - f[FINE_MID]) / (FINE_MAX - FINE_MID)
    carry = (f[FINE_MID] - f[FINE_MID - 1]) / ((below + above) / 2)

    # supply current with the ring on at mid-scale and with it disabled
    time, current = data["time"], data["i(vdd)"]
    _, _, begin, end = windows[0]
    on_current = -dcolib.mean_current(time, current, begin, end)
    _, _, begin, end = windows[-1]
    off_current = -dcolib.mean_current(time, current, begin, end)
    if dcolib.frequency(edges, begin, end) is not None:
        raise ModelError("the DCO still runs with dco_en low")
    found = {"f": f, "dac_tau": sum(taus) / len(taus), "dac_taus": taus,
             "sampler_lag": lag_s, "sampler_df": after_s - before_s, "carry_ratio": carry,
             "on_current": on_current, "off_current": off_current}

    # regulated node and ring current at each code
    if "v(xtop.vring)" in data:
        found["vring"] = {fine: benchlib.mean_between(time, data["v(xtop.vring)"], begin, end)
                          for fine, begin, end in on}
        _, _, begin, end = windows[0]
        found["ring_current"] = benchlib.mean_between(time, data["i(v.xtop.vm_ring)"], begin, end)
        found["vring_mid"] = benchlib.mean_between(time, data["v(xtop.vring)"], begin, end)
    return found


def fine_curve(f):
    """The quadratic through fine 0, 128 and 255."""
    codes = (0, FINE_MID, FINE_MAX)
    values = [f[c] for c in codes]

    def curve(x):
        total = 0.0
        for i, (xi, yi) in enumerate(zip(codes, values)):
            term = yi
            for j, xj in enumerate(codes):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total
    return curve


def fine_code_for(f, target):
    """Fine code at which the quadratic through fine 0, 128 and 255 meets
    target."""
    curve = fine_curve(f)
    low, high = 0.0, float(FINE_MAX)
    if not curve(low) <= target <= curve(high):
        raise ModelError(f"{target / 1e9:.3f} GHz is outside the fine range of the band")
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def start_figures(data, vdd, until):
    """Enable to the first rising p0 crossing of the started ring's phase
    line, and a check of the held state. until: the end of the start's
    window."""
    enable = crossing_times(data, "v(dco_en)", vdd / 2)
    if not enable:
        raise ModelError("dco_en never rises")
    enable = enable[0]
    p0 = [t for t in dcolib.rising_edges(data["time"], data["v(xtop.p0)"], vdd / 2) if t > enable]
    first, last = START_EDGES
    points = [(n, t) for n, t in enumerate(p0) if first <= n <= last and t < until]
    if len(points) < 3:
        raise ModelError("too few p0 edges between the enable and the first reference edge")
    intercept, period = fit_line(points)
    held_p0 = sample(data["time"], data["v(xtop.p0)"], enable - 10e-12)
    held_p4 = sample(data["time"], data["v(xtop.p4)"], enable - 10e-12)
    if not (held_p0 < vdd / 2 < held_p4):
        raise ModelError("the disabled ring does not hold p0 low and p4 high")
    return {"dco_start": intercept - enable, "first_edge": p0[0] - enable,
            "dco_phase0": 0.75, "start_period": period}


def refrx_delay(data, vdd):
    """ref_in at half its swing to ref at vdd/2, mean of the last three
    rising edges, after the receiver's coupling has settled."""
    inputs = crossing_times(data, "v(ref_in)", dcolib.REF_SWING / 2)
    outputs = crossing_times(data, "v(ref)", vdd / 2)
    delays = []
    for t in inputs[-3:]:
        after = [o for o in outputs if t < o < t + 1e-9]
        if not after:
            raise ModelError("no ref edge after a ref_in edge")
        delays.append(after[0] - t)
    if len(delays) < 3:
        raise ModelError("too few reference edges for the receiver delay")
    return sum(delays) / len(delays)


def differential_slope(data, vdd, begin, end, swing=None):
    """Mean slope of p_k - p_(k+4) at its crossings in [begin, end], and
    the mean 10-90 % rise time of p0 there, of swing where the phases do not
    reach vdd."""
    swing = vdd if swing is None else swing
    time = data["time"]
    slopes = []
    for k in range(8):
        a, b = data[f"v(xtop.p{k})"], data[f"v(xtop.p{(k + 4) % 8})"]
        for i in range(1, len(time)):
            if begin <= time[i] <= end:
                d0, d1 = a[i - 1] - b[i - 1], a[i] - b[i]
                if d0 < 0 <= d1:
                    slopes.append((d1 - d0) / (time[i] - time[i - 1]))
    rises = []
    low = crossings(time, data["v(xtop.p0)"], 0.1 * swing)
    high = crossings(time, data["v(xtop.p0)"], 0.9 * swing)
    for t in low:
        if begin <= t <= end:
            later = [h for h in high if t < h < t + 0.2e-9]
            if later:
                rises.append(later[0] - t)
    if not slopes or not rises:
        raise ModelError("no phase crossings for the sampler drive")
    return sum(slopes) / len(slopes), sum(rises) / len(rises)


def table_rows(base, weights, alpha, shape, measured):
    """(band, f at fine 0, 128, 255) for every band. The band of the fine
    run takes its own measured figures."""
    rows = []
    for band in range(BANDS):
        if band == measured[0]:
            f = measured[1]
            rows.append((band, f[0], f[FINE_MID], f[FINE_MAX]))
            continue
        f_mid = 1.0 / fitted_period(base, weights, band, alpha)
        rows.append((band, f_mid * shape[0], f_mid, f_mid * shape[FINE_MAX]))
    return rows


def dco_runs(workdir, vdd, side_job=None):
    """Both table runs. side_job(data of the band run) runs beside the fine
    run and its result is returned with the figures."""
    benchlib.write_spiceinit(workdir)
    bands = band_plan()
    # The fine run's band is not yet known, and does not change its pre-roll.
    preroll = table_preroll(workdir, bands, fine_plan(CHECK_BAND))
    band_data = run_plan(workdir, "table_bands", bands, preroll)
    figures = band_figures(band_data, bands, vdd)
    figures["refrx_delay"] = refrx_delay(band_data, vdd)
    band = nearest_band(figures["base"], figures["weights"], figures["alpha"], TARGET_HZ)

    fines = fine_plan(band)
    side = {}
    if side_job is not None:
        worker = threading.Thread(target=lambda: side.update(result=guarded(side_job, band_data)))
        worker.start()
    fine_data = run_plan(workdir, "table_fine", fines, preroll)
    if side_job is not None:
        worker.join()
        if isinstance(side.get("result"), Exception):
            raise side["result"]
    fine = fine_figures(fine_data, fines, vdd)
    # The regulated ring starts at the bottom band, whose p0 edges that fix
    # the phase line outrun the first reference edge, so its window runs to
    # the start step's end.
    until = dcolib.REF_START if not REGULATED else dcolib.change_time(fines.prefix_cycles - 1, fines.preroll)
    figures.update(start_figures(fine_data, vdd, until))

    f = fine["f"]
    shape = {0: f[0] / f[FINE_MID], FINE_MAX: f[FINE_MAX] / f[FINE_MID]}
    fitted = 1.0 / fitted_period(figures["base"], figures["weights"], band, figures["alpha"])
    code = fine_code_for(f, TARGET_HZ)
    curve = fine_curve(f)
    figures.update({
        "band": band, "fine": fine, "shape": shape, "fine_exact": code,
        "kdco": curve(code + 0.5) - curve(code - 0.5),
        "band_error": fitted / f[FINE_MID] - 1.0,
        "rows": table_rows(figures["base"], figures["weights"], figures["alpha"], shape,
                           (band, f)),
        "side": side.get("result"),
        "supply_current": fine["on_current"],
    })
    _, _, begin, end = code_windows(fines)[fines.prefix]
    figures["swing"] = swing_of(fine_data, vdd, begin, end)
    figures["slope"], figures["p0_rise"] = differential_slope(fine_data, vdd, begin, end,
                                                              figures["swing"])
    if "vring" in fine:
        # The fine code moves the ring only through the regulated node, so
        # the ring's gain on that node is the fine range over its swing.
        low, high = fine["vring"][0], fine["vring"][FINE_MAX]
        if high - low <= 0:
            raise ModelError("the fine code does not raise the regulated node")
        figures["ring_gain"] = (f[FINE_MAX] - f[0]) / (high - low)
    return figures


def guarded(job, argument):
    try:
        return job(argument)
    except Exception as error:  # noqa: BLE001
        return error


# ---------------------------------------------------------------------------
# Supply pushing
# ---------------------------------------------------------------------------
# The ring's short deck at the table's 4.0 GHz code, its supply stepped from
# vdd - 10 mV to vdd + 10 mV at a code-change instant. Each level is measured
# over the last whole window before the next change, so each window holds
# one sampler decision, as in the table runs. The first slot holds the
# ring's start.

PUSH_MV     = 10.0
PUSH_SLOTS  = 3


def pushing_plan(band, fine):
    return Plan([(band, fine, True, 1)] * PUSH_SLOTS)


def pushing_deck(plan):
    text = dcolib.deck("pushing", plan, ())
    ramp = benchlib.supply()[0]
    if text.count(ramp) != 1:
        raise ModelError("the DCO deck's supply line is not the one the pushing run replaces")
    low, high = f"{{vdd-{PUSH_MV / 1e3:g}}}", f"{{vdd+{PUSH_MV / 1e3:g}}}"
    step = dcolib.change_time(PUSH_SLOTS - 2)
    stepped = (f"Vdd      vdd 0 PWL(0 0 {benchlib.RAMP:.4g} {low} {step:.6g} {low} "
               f"{step + benchlib.RAMP:.6g} {high})")
    return text.replace(ramp, stepped)


def pushing(workdir, vdd, band, fine):
    """Frequency at vdd -/+ PUSH_MV at (band, fine), and the pushing as a
    share of their mean frequency a millivolt."""
    plan = pushing_plan(band, fine)
    before = cpu_total()
    data = benchlib.run_all(workdir, [("pushing", pushing_deck(plan), plan.stop)],
                            parallel=1)["pushing"]
    spent = cpu_total() - before
    edges = dcolib.merged_edges(data, vdd)
    windows = []
    for slot in (PUSH_SLOTS - 2, PUSH_SLOTS - 1):
        change = dcolib.change_time(slot - 1)
        windows.append((change + dcolib.SETTLE, dcolib.change_time(slot)))
    (low_begin, low_end), (high_begin, high_end) = windows
    f_low = window_frequency(edges, low_begin, low_end)
    f_high = window_frequency(edges, high_begin, high_end)

    # Settling: each window split in halves. The ring slows at every rising
    # reference edge, which falls in the first half, so the step's window is
    # compared against the same split of the window before it.
    def halves(begin, end):
        middle = (begin + end) / 2
        return window_frequency(edges, middle, end) / window_frequency(edges, begin, middle)

    drift = halves(high_begin, high_end) / halves(low_begin, low_end) - 1
    share = (f_high - f_low) / ((f_high + f_low) / 2) / (2 * PUSH_MV)
    return {"f_low": f_low, "f_high": f_high, "pushing": share, "settle_drift": drift,
            "band": band, "fine": fine, "cpu": spent}


# ---------------------------------------------------------------------------
# Supply path of the regulated ring
# ---------------------------------------------------------------------------
# Two runs at the table's 4.0 GHz code, one from 10 mV below vdd and one
# from above, each stepping to vdd at the dco bench's step time, read in its
# windows: the DC pushing with the reference and the filters settled, and
# the fast part in the half cycle after the step. Each run stops at the end
# of the settling trace, and the level 16 to 24 ns after the step stands for
# the dco bench's read 30 to 50 ns after it, which costs 26 ns more a run
# and changes nothing that the model takes.
#
# The settling comes from the ring's period-by-period frequency after the
# step, less the pattern of the reference cycle before it, with the level of
# the read window taken off. Its area S and first moment M give the time
# constant M / S and the initial part S^2 / M of a single exponential.

SUPPLY_STEP   = dcobench.PREROLL_NS + 12.0                       # ns, supply step in both runs
SUPPLY_DC     = (dcobench.PREROLL_NS + 8.0, dcobench.PREROLL_NS + 12.0)  # ns, offset supply, settled
SUPPLY_FAST   = ((dcobench.PREROLL_NS + 8.2, dcobench.PREROLL_NS + 8.62),
                 (dcobench.PREROLL_NS + 12.2, dcobench.PREROLL_NS + 12.62))
SUPPLY_TRACE  = 24e-9        # step to the end of the settling trace
SUPPLY_READ   = (16.0, 24.0) # ns after the step, the level the step settles to
SUPPLY_CYCLES = 10           # code held past the trace's end


def supply_jobs(band, code):
    jobs, plans = [], {}
    for above in (False, True):
        offset = dcobench.PUSH_MV * 1e-3 * (1 if above else -1)
        stop = dcobench.reg_ns(SUPPLY_STEP) + SUPPLY_TRACE + 0.5e-9
        plan = Plan([(band, code, True, SUPPLY_CYCLES)], stop=stop, preroll=dcolib.PREROLL,
                    settle=dcobench.reg_ns(dcobench.STAIR_SETTLE))
        name = f"supply_{'above' if above else 'below'}"
        supply = [(0.0, offset), (dcobench.reg_ns(SUPPLY_STEP), 0.0)]
        jobs.append((name, dcolib.deck(name, plan, supply=supply), plan.stop))
        plans[above] = name
    return jobs, plans


def settling(data, vdd, read_level):
    """Time constant and initial size (Hz) of the step's settling, above
    the read window's level, from one supply run."""
    samples = regmeas.instant_frequency(dcolib.merged_edges(data, vdd))
    step = dcobench.reg_ns(SUPPLY_STEP)

    # Periods that end past the step would carry its start into the pattern.
    before = [(t, f) for t, f in samples if t + 0.5 / f <= step]
    pattern = regmeas.phase_pattern(before, step - T_REF, T_REF)
    devs = regmeas.deviations(samples, pattern, step - T_REF, T_REF, step, step + SUPPLY_TRACE)
    area = moment = 0.0
    for (t0, d0), (t1, d1) in zip(devs, devs[1:]):
        r0, r1 = d0 - read_level, d1 - read_level
        area += 0.5 * (r0 + r1) * (t1 - t0)
        moment += 0.5 * ((t0 - step) * r0 + (t1 - step) * r1) * (t1 - t0)
    if area == 0 or moment / area <= 0:
        raise ModelError("the supply step's settling has no single time constant")
    tau = moment / area
    return tau, area / tau


def supply_path(workdir, env, band, code):
    """Pushing of the regulated ring, each in % a mV: DC, fast and 16 to
    24 ns after a 10 mV step, up and down, and the settling's time constant
    and initial pushing."""
    vdd = env["vdd"]
    jobs, names = supply_jobs(band, code)
    before = thread_cpu()
    results = dcolib.run_all(workdir, jobs)
    spent = thread_cpu() - before
    runs = {above: results[names[above]] for above in (False, True)}
    edges = {above: dcolib.merged_edges(runs[above], vdd) for above in (False, True)}

    def freq(above, span):
        found = dcolib.frequency(edges[above], dcobench.reg_ns(span[0]), dcobench.reg_ns(span[1]))
        if found is None:
            raise ModelError(f"no frequency from {span[0]:.2f} to {span[1]:.2f} ns")
        return found

    dc = {above: freq(above, SUPPLY_DC) for above in (False, True)}
    after = tuple(SUPPLY_STEP + value for value in SUPPLY_READ)
    read = {above: freq(above, after) for above in (False, True)}
    fast = {above: freq(above, SUPPLY_FAST[1]) - freq(above, SUPPLY_FAST[0])
            for above in (False, True)}
    nominal = 0.5 * (read[False] + read[True])
    per_mv = dcobench.PUSH_MV * nominal / 100
    figures = {
        "band": band, "fine": code, "nominal": nominal, "cpu": spent,
        "dc_up": (dc[True] - nominal) / per_mv, "dc_down": (nominal - dc[False]) / per_mv,
        "step_up": (read[False] - dc[False]) / per_mv,
        "step_down": -(read[True] - dc[True]) / per_mv,
        "fast_up": fast[False] / per_mv, "fast_down": -fast[True] / per_mv,
    }

    # The step from below goes up, the one from above down, so the second
    # run's changes are turned round.
    taus, initials = [], []
    for above, sign in ((False, 1.0), (True, -1.0)):
        level = read[above] - dc[above]
        tau, initial = settling(runs[above], vdd, level)
        taus.append(tau)
        initials.append(sign * (level + initial) / per_mv)
    figures["settle_tau"] = sum(taus) / 2
    figures["settle_taus"] = taus
    figures["start_up"], figures["start_down"] = initials

    # The model's response: the chord of both DC levels, and the mean of
    # both steps' initial pushing, decaying to it.
    figures["dc"] = (dc[True] - dc[False]) / (2 * per_mv)
    figures["fast"] = sum(initials) / 2
    figures["step"] = (figures["step_up"] + figures["step_down"]) / 2
    return figures


# ---------------------------------------------------------------------------
# Regulator noise
# ---------------------------------------------------------------------------
# The regulator's output noise at the 4.0 GHz code, from .noise with the
# ring as its average load, referred through the ring's gain on the
# regulated node to the model's white and flicker FM: S_y = (K / f0)^2 S_v,
# so c = (K / f0)^2 W / 2 and d = (K / f0)^2 F / 2 for S_v = W + F / f.

NOISE_REPORT = (1e4, 1e5, 1e6, 1e7, 1e8)


def regulator_noise(workdir, env, dco):
    fine = dco["fine"]
    code = int(round(dco["fine_exact"]))
    before = thread_cpu()
    capacitance = regnoise.ring_capacitance(workdir, env, dco["band"], fine["vring_mid"])
    node, frequencies, density = regnoise.output_noise(workdir, env, fine["vring_mid"],
                                                       fine["ring_current"], capacitance, code)
    white, flicker, miss = regnoise.fit_white_flicker(frequencies, density)
    f0 = fine_curve(fine["f"])(dco["fine_exact"])
    share = (dco["ring_gain"] / f0) ** 2
    with open(os.path.join(workdir, "regulator_noise.csv"), "w") as handle:
        handle.write("frequency_hz,density_nv,fit_nv\n")
        for f, v in zip(frequencies, density):
            handle.write(f"{f:.6g},{v * 1e9:.5g},{math.sqrt(white + flicker / f) * 1e9:.5g}\n")
    return {"node": node, "capacitance": capacitance, "white_v2": white, "flicker_v2": flicker,
            "miss": miss, "white": share * white / 2, "flicker": share * flicker / 2, "f0": f0,
            "density": {f: regnoise.density_at(frequencies, density, f) for f in NOISE_REPORT},
            "cpu": thread_cpu() - before}


def regulated_noise(ring, regulator):
    """The ring's groups that hold noise, and the regulator's as a group of
    its own, in the shape of dco_noise's figures."""
    white = ring["white"] + regulator["white"]
    flicker = ring["flicker"] + regulator["flicker"]
    shares = {g: (ring["white"] * w / white, ring["flicker"] * k / flicker)
              for g, (w, k) in ring["shares"].items() if w > 0 or k > 0}
    shares["regulator"] = (regulator["white"] / white, regulator["flicker"] / flicker)
    merged = dict(ring)
    merged.update({"white": white, "flicker": flicker, "shares": shares})
    return merged


# ---------------------------------------------------------------------------
# Sampler and retimer thresholds
# ---------------------------------------------------------------------------
# A short deck holds the reference receiver, the eight samplers and the
# counter, with their devices offset as in the phases bench under one of its
# named seeds, so each sampler carries the input offset of that die. The
# receiver drives ref from 50 ohm as on the top level. Each sampler gets its
# own pair of phase inputs, complementary ramps with the ring's differential
# slope at 4.0 GHz from a stiff source, since a phase node (tens of fF) hardly
# moves under a sampler's kickback. The counter's clock is a ramp with p0's
# rise time into the phase buffer's kit cell, as p0 drives it.
#
# All seventeen crossings are bisected together, one run a step. Every run is
# the same up to the input timing, so each threshold is taken against the ref
# crossing of its own run, and the receiver's coupling may still be settling.
# The first reference edge bisects the rising input crossings and the
# retimer, the second the falling input crossings.
#
# The deck takes one largest step of 2 ps through the whole run and the
# default sparse solver. A step of 5 ps taken while the counter's flops still
# switched after a clock edge left NaN in the solution, and every retry
# started from it. With KLU the run also stopped after the time step had
# landed exactly on a source's breakpoint by its own stride, which the old
# breakpoint grid about each edge made likely.

SEED_NAME      = "alder"
THRESH_FIRST   = 1.0e-9      # first rising edge of ref_in in the threshold deck
THRESH_STEPS   = 8
THRESH_SPAN    = (-20e-12, 160e-12)   # bracket about each ref_in edge
THRESH_STEP    = 2e-12       # largest time step, through the whole run
THRESH_SOLVER  = ".option rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap"
CLOCK_HZ       = TARGET_HZ
CLOCK_LEAD     = 0.5e-9      # clock burst about the first edge, before and after
CLOCK_TRAIL    = 0.8e-9


def seeded_netlist(workdir, env, seed_name=SEED_NAME):
    """Copies of every block with the offsets of one named seed, or none
    with seed_name None."""
    cells = open(env["netlist"]).read()
    top = open(benchlib.TOP).read()
    netlist = phases.Netlist(cells, top)
    seed = None if seed_name is None else dict(phases.SEEDS)[seed_name]
    text, top_name, _ = netlist.text(seed)
    body = text[text.index(f".subckt {top_name} "):]
    body = body[:body.index(f".ends {top_name}")]
    names = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            names[fields[0].lower()] = fields[-1]
    wanted = [f"xsampler{k}" for k in range(8)] + ["xrefrx", "xcounter"]
    missing = [w for w in wanted if w not in names]
    if missing:
        raise ModelError(f"no seeded copy of {', '.join(missing)} in the top level")
    # Only the seeded copies are kept, since the kit cells the deck places
    # itself come from the corner's own netlist.
    copies, keep = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            keep = "__" in fields[1]
        if keep:
            copies.append(line)
        if fields and fields[0].lower() == ".ends":
            keep = False
    label = seed_name or "none"
    path = os.path.join(workdir, f"cells_{label}.spice")
    with open(path, "w") as handle:
        handle.write(f"* copies of every block, mismatch seed {label}, generated by "
                     "benches/modellib.py\n" + "\n".join(copies) + "\n")
    return path, names


def ramp_points(events, vdd, width, high=False):
    """PWL of a rail-to-rail input, events as (time, rising) at the ramps'
    centres, starting high or low."""
    level = vdd if high else 0.0
    points = [(0.0, level)]
    for when, rising in events:
        target = vdd if rising else 0.0
        points += [(when - width / 2, level), (when + width / 2, target)]
        level = target
    points.append((1.0, level))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def clock_points(first, period, count, vdd, width):
    points = [(0.0, 0.0)]
    for n in range(count):
        rise = first + n * period
        points += [(rise - width / 2, 0.0), (rise + width / 2, vdd),
                   (rise + period / 2 - width / 2, vdd), (rise + period / 2 + width / 2, 0.0)]
    points.append((1.0, 0.0))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def threshold_deck(env, netlist, names, rising, falling, clock, slope, p0_rise, edges, stop,
                   swing=None):
    """rising, falling: crossing times of each sampler's inputs at the two
    edges; clock: time of the p0 crossing nearest the first edge; swing: the
    phases' high level, vdd unless the ring runs on a regulated node."""
    vdd = env["vdd"]
    swing = vdd if swing is None else swing
    width = 2 * swing / slope
    period = 1.0 / CLOCK_HZ
    first = clock - int(CLOCK_LEAD / period) * period
    count = int((CLOCK_LEAD + CLOCK_TRAIL) / period)
    wire = "{0.15f*cap_spread*wire_scale}"
    lines = [
        *benchlib.heading("sampler and retimer thresholds", env, netlist),
        "",
        *benchlib.supply(),
        "",
        "* reference from 50 ohm into the receiver",
        f"Vref     ref_s 0 {refsource.reference_pwl(edges[0], stop)}",
        "Rref     ref_s ref_in {50*res_spread}",
        *benchlib.driver("pll_en", f"PWL(0 0 {benchlib.RAMP:.4g} {{vdd}})", into="pll_en_a"),
        f"Xrefrx   ref_in pll_en_a ref vdd 0 {names['xrefrx']}",
        "Cw_ref   ref 0 {2f*cap_spread*wire_scale}",
        "",
    ]
    for k in range(8):
        up = ramp_points([(rising[k], True), (falling[k], False)], swing, width)
        down = ramp_points([(rising[k], False), (falling[k], True)], swing, width, high=True)
        lines += [
            f"Vinp{k}    inp{k}_s 0 PWL({up})",
            f"Vinn{k}    inn{k}_s 0 PWL({down})",
            f"Rinp{k}    inp{k}_s inp{k} {{100*res_spread}}",
            f"Rinn{k}    inn{k}_s inn{k} {{100*res_spread}}",
            f"Cinp{k}    inp{k} 0 {{0.5f*cap_spread*wire_scale}}",
            f"Cinn{k}    inn{k} 0 {{0.5f*cap_spread*wire_scale}}",
            f"Xsampler{k} ref inp{k} inn{k} q{k} qb{k} vdd 0 {names[f'xsampler{k}']}",
        ]
        for net in (f"q{k}", f"qb{k}"):
            lines += [f"Cw_{net}   {net} 0 {{1f*cap_spread*wire_scale}}",
                      f"Xrx_{net}  0 vdd {net} r{net} INVx1_ASAP7_75t_R",
                      f"Cw_r{net}  r{net} 0 {wire}"]
    counts = [f"count{b}" for b in range(5, -1, -1)] + ["half"]
    lines += [
        "",
        "* counter on a p0-like clock through its phase buffer",
        f"Vclk     clk_s 0 PWL({clock_points(first, period, count, swing, p0_rise / 0.8)})",
        "Rclk     clk_s p0 {100*res_spread}",
        "Cw_p0    p0 0 {0.5f*cap_spread*wire_scale}",
        "Xbuf0    0 vdd p0 pb0 BUFx2_ASAP7_75t_R",
        "Cw_pb0   pb0 0 {0.5f*cap_spread*wire_scale}",
        *benchlib.driver("cnt_en", f"PWL(0 0 {benchlib.RAMP:.4g} {{vdd}})", into="cnt_en_a"),
        f"Xcounter cnt_en_a pb0 ref {' '.join(counts)} vdd 0 {names['xcounter']}",
    ]
    for net in counts:
        lines += [f"Cw_{net}  {net} 0 {{1f*cap_spread*wire_scale}}",
                  f"Xrx_{net} 0 vdd {net} r{net} INVx1_ASAP7_75t_R",
                  f"Cw_r{net} r{net} 0 {wire}"]
    saves = (["v(ref_in)", "v(ref)", "v(p0)", "v(xcounter.load)"]
             + [f"v(q{k})" for k in range(8)] + [f"v({net})" for net in counts])
    lines += [
        "",
        THRESH_SOLVER,
        *benchlib.transient(stop, THRESH_STEP, "thresholds.dat", saves),
    ]
    return "\n".join(lines)


def thresholds(workdir, env, slope, p0_rise, seed_name=SEED_NAME, swing=None):
    """Threshold of every sampler at its rising and falling input crossing
    and of the retimer, each against the ref crossing at vdd/2 (positive =
    decides later), and the count's load after the retimed p0 edge."""
    vdd = env["vdd"]
    netlist, names = seeded_netlist(workdir, env, seed_name)
    edges = [THRESH_FIRST + n * T_REF for n in range(2)]
    stop = edges[1] + 0.45e-9
    period = 1.0 / CLOCK_HZ
    brackets = {key: [edges[1 if key[0] == "fall" else 0] + THRESH_SPAN[0],
                      edges[1 if key[0] == "fall" else 0] + THRESH_SPAN[1]]
                for key in [("rise", k) for k in range(8)] + [("fall", k) for k in range(8)]
                + [("clock", 0)]}
    start = {key: list(span) for key, span in brackets.items()}
    runs = []
    spent = 0.0
    for _ in range(THRESH_STEPS):
        middle = {key: sum(span) / 2 for key, span in brackets.items()}
        text = threshold_deck(env, netlist, names,
                              [middle[("rise", k)] for k in range(8)],
                              [middle[("fall", k)] for k in range(8)],
                              middle[("clock", 0)], slope, p0_rise, edges, stop, swing)
        data = benchlib.run_all(workdir, [("thresholds", text, stop)], parallel=1)["thresholds"]
        with open(os.path.join(workdir, "thresholds.log")) as handle:
            spent += float(re.findall(r"ngspice_cpu_s = ([0-9.]+)", handle.read())[-1])
        ref = crossing_times(data, "v(ref)", vdd / 2)
        at = {n: min(ref, key=lambda t: abs(t - edges[n] - 0.05e-9)) for n in (0, 1)}
        if any(abs(at[n] - edges[n]) > 0.3e-9 for n in at):
            raise ModelError("the receiver gave no ref edge near a threshold edge")
        for k in range(8):
            after_rise = sample(data["time"], data[f"v(q{k})"], edges[1] - 0.2e-9) > vdd / 2
            after_fall = sample(data["time"], data[f"v(q{k})"], stop - 0.01e-9) > vdd / 2
            # q high after the rising crossing: the crossing came before the
            # decision, so the threshold lies later
            brackets[("rise", k)][0 if after_rise else 1] = middle[("rise", k)]
            brackets[("fall", k)][1 if after_fall else 0] = middle[("fall", k)]
        loads = [t for t in crossing_times(data, "v(xcounter.load)", vdd / 2)
                 if edges[0] < t < edges[0] + 1e-9]
        if not loads:
            raise ModelError("the retimer gave no load after the first edge")
        caught = loads[0] - middle[("clock", 0)] < 1.75 * period
        # caught at the middle clock edge: that edge came after the ref
        # edge's sampling point, so the flip lies earlier
        brackets[("clock", 0)][1 if caught else 0] = middle[("clock", 0)]
        runs.append({"ref": at, "clock": middle[("clock", 0)], "caught": caught,
                     "load": loads[0], "data": data})

    # A bisection that never moved one end has met the bracket's edge.
    ends = [key for key, (low, high) in brackets.items()
            if low == start[key][0] or high == start[key][1]]
    if ends:
        raise ModelError(f"threshold outside its bracket: {', '.join(f'{k[0]}{k[1]}' for k in ends)}")
    ref1 = sum(r["ref"][0] for r in runs) / len(runs)
    ref2 = sum(r["ref"][1] for r in runs) / len(runs)
    spread = max(max(abs(r["ref"][0] - ref1), abs(r["ref"][1] - ref2)) for r in runs)
    rise = [sum(brackets[("rise", k)]) / 2 - ref1 for k in range(8)]
    fall = [sum(brackets[("fall", k)]) / 2 - ref2 for k in range(8)]
    clock = sum(brackets[("clock", 0)]) / 2
    retime = ref1 - clock

    # count load, from a run that caught the ref edge at its middle clock
    # edge: the next p0 crossing is the retimed edge
    caught = [r for r in runs if r["caught"]]
    if not caught:
        raise ModelError("no threshold run caught the ref edge at its middle clock edge")
    run = caught[-1]
    data = run["data"]
    retimed = run["clock"] + period
    settled = []
    for net in [f"count{b}" for b in range(6)] + ["half"]:
        changes = [t for rising in (True, False)
                   for t in crossing_times(data, f"v({net})", vdd / 2, rising)
                   if retimed < t < retimed + 1e-9]
        settled += changes
    if not settled:
        raise ModelError("no count bit changed at the load after the first edge")
    return {"rise": rise, "fall": fall, "retime": retime, "load": max(settled) - retimed,
            "load_first": min(settled) - retimed, "ref_spread": spread,
            "resolution": (THRESH_SPAN[1] - THRESH_SPAN[0]) / 2 ** THRESH_STEPS, "cpu": spent}


# ---------------------------------------------------------------------------
# Reference jitter
# ---------------------------------------------------------------------------
# The receiver's first stage sees the slowest edge, so it sets the jitter:
# its output noise, integrated over the whole band, over the slope that the
# 100 ps input edge gives there. .noise and .ac run at the self-biased
# operating point, with ref_in held low through its 50 ohm. The samplers'
# input noise, a few hundred microvolts against a phase slope of tens of
# mV/ps, is left out.

def ref_noise(workdir, env):
    vdd = env["vdd"]
    lines = [
        *benchlib.heading("reference receiver noise", env),
        "",
        f"Vdd      vdd 0 DC {vdd:.4g}",
        "Vin      ref_s 0 DC 0 AC 1",
        "Rref     ref_s ref_in {50*res_spread}",
        f"Ven      en 0 DC {vdd:.4g}",
        "Xrefrx   ref_in en ref vdd 0 refrx",
        "Cw_ref   ref 0 {2f*cap_spread*wire_scale}",
        "",
        ".option rshunt=1e10",
        ".control",
        "ac lin 1 1e9 1e9",
        "let gain = mag(v(xrefrx.xout))",
        "print gain",
        "noise v(xrefrx.xout) Vin dec 20 1e5 1e12 1",
        "setplot noise2",
        "print onoise_total",
        f"echo {benchlib.DONE_MARK}",
        ".endc",
        ".end",
        "",
    ]
    log = benchlib.run(workdir, "ref_noise", "\n".join(lines))
    gain = re.search(r"^gain\s*=\s*([-+0-9.eE]+)", log, re.M)
    total = re.search(r"^onoise_total\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not gain or not total:
        raise ModelError("no gain or output noise in the receiver's noise run")
    slope = 0.8 * dcolib.REF_SWING / dcolib.REF_EDGE
    return float(total.group(1)) / (float(gain.group(1)) * slope), float(gain.group(1)), \
        float(total.group(1))


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def dco_noise(workdir, env, band, fine, f_hz, current):
    if REGULATED:
        method = noiselib.Method(**NOISE_METHOD, regulated=True, preroll=PREROLL,
                                 settle=PREROLL + noiselib.Method().settle)
    else:
        method = noiselib.Method(**NOISE_METHOD)
    result = noiselib.phase_noise(band, fine, f_hz, workdir, env["vdd"], method, current)
    frequencies = result["frequencies"]
    f0 = result["f0"]
    at = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / 1e6)))
    f = frequencies[at]
    white = sum(result["by_group"][g][at][0] for g in noiselib.GROUPS)
    flicker = sum(result["by_group"][g][at][1] for g in noiselib.GROUPS)
    shares = {g: (result["by_group"][g][at][0] / white, result["by_group"][g][at][1] / flicker)
              for g in noiselib.GROUPS}
    offsets = {offset: noiselib.dbc(noiselib.interpolate_loglog(frequencies, result["total"],
                                                                offset))
               for offset in NOISE_OFFSETS}
    return {"white": white * f * f / (f0 * f0), "flicker": flicker * f ** 3 / (f0 * f0),
            "f0": f0, "shares": shares, "offsets": offsets, "power": result["power"],
            "notes": result["notes"], "kicks": len(result["rows"]),
            "bias_points": result["bias_points"]}


# ---------------------------------------------------------------------------
# Whole corner
# ---------------------------------------------------------------------------

def measure(workdir, env, noise=True):
    """Every block figure of one corner, with the CPU time of each step. A
    file for noiseless runs only leaves the two noise runs out."""
    vdd = env["vdd"]
    spent = {}

    def side(band_data):
        # Thresholds beside the fine run, at the slope and rise time of the
        # band run's step nearest 4.0 GHz, scaled to 4.0 GHz.
        edges = dcolib.merged_edges(band_data, vdd)
        steps = [(window_frequency(edges, begin, end), begin, end)
                 for _, _, begin, end in code_windows(band_plan())]
        f, begin, end = min(steps, key=lambda step: abs(math.log(step[0] / TARGET_HZ)))
        swing = swing_of(band_data, vdd, begin, end)
        slope, rise = differential_slope(band_data, vdd, begin, end, swing)
        return thresholds(workdir, env, slope * TARGET_HZ / f, rise * f / TARGET_HZ,
                          swing=swing)

    before = cpu_total()
    dco = dco_runs(workdir, vdd, side)
    if isinstance(dco["side"], Exception):
        raise dco["side"]
    spent["thresholds"] = dco["side"]["cpu"]
    spent["table"] = cpu_total() - before - spent["thresholds"]

    figures = {"dco": dco, "thresholds": dco["side"], "noise": None, "supply": None,
               "regulator": None, "spent": spent}
    # The supply runs go beside the noise runs, which need nothing from them.
    supply = {}
    worker = None
    if REGULATED:
        code = int(round(dco["fine_exact"]))
        worker = threading.Thread(target=lambda: supply.update(
            result=guarded(lambda _: supply_path(workdir, env, dco["band"], code), None)))
        worker.start()
    try:
        if noise:
            noise_runs(workdir, env, dco, figures, spent)
    finally:
        if worker is not None:
            worker.join()
    if worker is not None:
        if isinstance(supply["result"], Exception):
            raise supply["result"]
        figures["supply"] = supply["result"]
        spent["supply"] = figures["supply"]["cpu"]
    return figures


def noise_runs(workdir, env, dco, figures, spent):
    """The reference receiver's noise and the ring's, and on the regulated
    ring the regulator's beside it."""

    before = thread_cpu()
    jitter, gain, rms = ref_noise(workdir, env)
    spent["ref_noise"] = thread_cpu() - before

    before = thread_cpu()
    band, fine = dco["band"], int(round(dco["fine_exact"]))
    figures["noise"] = dco_noise(workdir, env, band, fine, TARGET_HZ, dco["supply_current"])
    spent["noise"] = thread_cpu() - before
    if REGULATED:
        figures["regulator"] = regulator_noise(workdir, env, dco)
        spent["regulator_noise"] = figures["regulator"]["cpu"]
        figures["ring_noise"] = figures["noise"]
        figures["noise"] = regulated_noise(figures["ring_noise"], figures["regulator"])
    figures.update({"ref_jitter": jitter, "ref_gain": gain, "ref_rms": rms, "noise_fine": fine,
                    "noise_band": band})
    return figures


def write_params(path, env, figures, run):
    """The parameter file of the loop model."""
    dco, thresh, noise = figures["dco"], figures["thresholds"], figures["noise"]
    f = dco["fine"]["f"]
    lines = [
        f"# generated by benches/modellib.py from the {run} run at corner {env['name']},",
        "# schematic figures (ASAP7 models, stated wire loads)",
        f"# DCO table: bands {BASE_BAND} and its single-bit flips at fine {FINE_MID}, bits added",
        f"#   in period to the power {dco['alpha']:.4f}, band {CHECK_BAND} as the check "
        f"({100 * dco['check_error']:+.3f} % off the plain sum)",
        f"#   band {dco['band']} measured at fine 0, {FINE_MID} and {FINE_MAX}: "
        f"{f[0] / 1e9:.5f}, {f[FINE_MID] / 1e9:.5f}, {f[FINE_MAX] / 1e9:.5f} GHz, "
        f"the fit {100 * dco['band_error']:+.3f} % off there, the measured figures kept",
        f"# samplers: devices offset as in the phases bench, seed {SEED_NAME}; rising input",
        "#   crossing below, falling crossing (ps): "
        + " ".join(f"{1e12 * t:.2f}" for t in thresh["fall"]),
        f"corner        {env['name']}",
        f"vdd           {env['vdd']:g}",
        f"f_ref         {F_REF:.6g}",
    ]
    for band, low, middle, high in dco["rows"]:
        lines.append(f"band          {band:3d} {low:.6e} {middle:.6e} {high:.6e}")
    lines += [
        f"dac_tau       {dco['fine']['dac_tau']:.4e}",
        f"band_tau      {dco['band_tau']:.4e}",
        f"dco_start     {dco['dco_start']:.4e}",
        f"dco_phase0    {dco['dco_phase0']:g}",
        f"refrx_delay   {dco['refrx_delay']:.4e}",
    ]
    for k, offset in enumerate(thresh["rise"]):
        lines.append(f"sampler       {k} {offset:.4e}")
    lines += [
        f"counter_retime {thresh['retime']:.4e}",
        f"counter_load  {thresh['load']:.4e}",
    ]
    supply = figures.get("supply")
    if supply is not None:
        lines += [
            f"# supply path of the regulated ring at band {supply['band']} fine {supply['fine']}, "
            f"% a mV: DC {supply['dc_up']:+.5f} up {supply['dc_down']:+.5f} down,",
            f"#   16 to 24 ns after a 10 mV step {supply['step_up']:+.5f} up "
            f"{supply['step_down']:+.5f} down, fast half cycle {supply['fast_up']:+.5f} up "
            f"{supply['fast_down']:+.5f} down",
            f"supply_dc     {supply['dc']:.6f}",
            f"supply_fast   {supply['fast']:.6f}",
            f"supply_tau    {supply['settle_tau']:.4e}",
        ]
    if noise is None:
        lines.append("# no noise: this file serves the noiseless runs alone")
    else:
        lines += [
            f"# phase noise at band {figures['noise_band']} fine {figures['noise_fine']}, "
            f"{noise['f0'] / 1e9:.4f} GHz: "
            + ", ".join(f"{v:.1f} dBc/Hz at {o / 1e6:g} MHz" for o, v in noise["offsets"].items()),
            "# noise_ref: receiver first stage only, samplers left out",
            f"noise_white   {noise['white']:.4e} {noise['f0']:.6e}",
            f"noise_flicker {noise['flicker']:.4e} {noise['f0']:.6e}",
        ]
        if figures.get("regulator") is not None:
            lines.append("# regulator: .noise at the regulated node through the ring's gain on it")
        for group, (white, flicker) in noise["shares"].items():
            lines.append(f"noise_source  {group} {white:.6f} {flicker:.6f}")
        lines.append(f"noise_ref     {figures['ref_jitter']:.4e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_table(path, env, figures, run):
    """The fitted DCO table alone, in the parameter file's band format."""
    lines = [f"# generated by benches/modellib.py from the {run} run at corner {env['name']}"]
    for band, low, middle, high in figures["dco"]["rows"]:
        lines.append(f"band          {band:3d} {low:.6e} {middle:.6e} {high:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
