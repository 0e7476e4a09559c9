# ---------------------------------------------------------------------------
# counter.py           counter counts, capture time and power
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from benchlib import RAMP, crossings  # noqa: E402

T_REF      = 4e-9
CLOCK_LAG  = 100e-12       # clock source delay
CLOCK_EDGE = 20e-12
REF_EDGE   = 15e-12
STEP       = 3e-12         # largest time step
BAND       = 0.1           # settled within 10 % of the supply from a rail

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# The top case runs 26.5 clock periods a reference cycle, so the reference
# edge alternates between a quarter period after a rising and after a
# falling clock edge. Both half values are then met 38 ps from the nearest
# clock edge, and every expected count is exact. The bottom case (2.4
# periods a cycle) moves the edge over the period in steps of 0.4. Edge 2
# comes 0.05 period after a rising clock edge, close to the latest load.
#
# Reference edges are numbered from 1. Edge 1 is the power-up and is not
# judged. The counter runs over edges 2 to 4 and is gated from half a
# nanosecond before edge 5 to half a nanosecond after edge 7. After the
# wake-up the first count only serves as the base of the next, so counts are
# judged again from edge 9.

CASES = [
    # name      clock (Hz)   reference phase (periods)
    ("top",     6.625e9,     6.25),
    ("bottom",  0.6e9,       1.65),
]

# The top band at ss runs near 4.6 GHz, and the counter there counts right
# up to 6.375 GHz and drops the carry into bit 5 at 6.5 GHz. The ss top case
# therefore runs at 5.625 GHz (22.5 periods a cycle).
TOP_AT_CORNER = {"ss": 5.625e9}

# Crossing runs give the top frequency there in COUNTER_TOP_GHZ. It is
# raised to the next whole number and a half of periods a reference cycle,
# which keeps the top case's edge placement. COUNTER_CASES picks cases by
# name.
TOP_GHZ = os.environ.get("COUNTER_TOP_GHZ")
PICKED  = os.environ.get("COUNTER_CASES")

EDGES        = 11
RUN_LOADS    = [2, 3, 4]
GATED_LOADS  = [5, 6]
WAKE_LOADS   = [8, 9, 10]
RUN_WINDOW   = (2, 4)
GATED_WINDOW = (5, 7)

OUTPUTS = ["count0", "count1", "count2", "count3", "count4", "count5", "half"]


class BenchError(benchlib.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def top_clock(corner_name):
    if TOP_GHZ is None:
        return TOP_AT_CORNER.get(corner_name, CASES[0][1])
    try:
        wanted = float(TOP_GHZ) * 1e9
    except ValueError:
        raise BenchError(f"COUNTER_TOP_GHZ is not a number: {TOP_GHZ}")
    if not 0.6e9 < wanted < 10e9:
        raise BenchError(f"COUNTER_TOP_GHZ {TOP_GHZ} is outside 0.6 to 10 GHz")
    periods = math.ceil(wanted * T_REF - 0.5 - 1e-9) + 0.5
    return periods / T_REF


def picked_cases():
    if PICKED is None:
        return CASES
    names = PICKED.split(",")
    known = [case[0] for case in CASES]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise BenchError(f"COUNTER_CASES names no case of {', '.join(known)}: {PICKED}")
    return [case for case in CASES if case[0] in names]


def edge_time(ref_delay, edge):
    return ref_delay + REF_EDGE / 2 + (edge - 1) * T_REF


def deck(name, frequency, phase, where):
    period = 1.0 / frequency
    ref_delay = CLOCK_LAG + CLOCK_EDGE / 2 + phase * period - REF_EDGE / 2
    en_fall = edge_time(ref_delay, GATED_WINDOW[0]) - 0.5e-9
    en_rise = edge_time(ref_delay, GATED_WINDOW[1]) + 0.5e-9
    stop = edge_time(ref_delay, EDGES) + 0.2e-9
    # Times go in at full precision. The 0.6 GHz run collapsed its step at
    # 5.1 ns on the clock buffer's input with the period rounded to 12 digits.
    clock = (f"PULSE(0 {{vdd}} {CLOCK_LAG} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{period / 2 - CLOCK_EDGE} {period})")
    reference = (f"PULSE(0 {{vdd}} {ref_delay} {REF_EDGE} {REF_EDGE} "
                 f"{T_REF / 2 - REF_EDGE} {T_REF})")
    enable = (f"PWL(0 0 {RAMP} {{vdd}} {en_fall} {{vdd}} {en_fall + 20e-12} 0 "
              f"{en_rise} 0 {en_rise + 20e-12} {{vdd}})")
    lines = [
        f"Ikadro counter testbench, {name} clock",
        f".include {where['header']}",
        f".include {where['netlist']}",
        "",
        *benchlib.supply(),
        f"Vcount   vcount 0 PWL(0 0 {RAMP:.4g} {{vdd}})",
        "",
        "* p0 through its phase buffer, the reference and the enable, each from 50 ohm",
        *benchlib.driver("clock", clock, into="clk", ohms=50, wire="0.5f"),
        *benchlib.driver("reference", reference, into="ref", ohms=50, wire="2f"),
        *benchlib.driver("enable", enable, into="en", ohms=50),
        "",
        "Xcounter en clk ref count5 count4 count3 count2 count1 count0 half vcount 0 counter",
        "",
        "* logic inputs",
    ]
    for net in OUTPUTS:
        lines += [f"Cw_{net:<8} {net} 0 {{1f*cap_spread*wire_scale}}",
                  f"Xrx_{net:<7} 0 vdd {net} r{net} INVx1_ASAP7_75t_R",
                  f"Cw_r{net:<7} r{net} 0 {{0.15f*cap_spread*wire_scale}}"]
    saves = (["v(clk)", "v(ref)", "v(en)", "v(xcounter.load)"]
             + [f"v({net})" for net in OUTPUTS] + ["i(vcount)"])
    lines += [
        "",
        "* The dynamic nodes of the counter have no operating point, so the run",
        "* starts from zero behind the supply ramp. A largest step above 3 ps",
        "* stalled at the clock buffer's input at the slow clock (10 ps at tt, 5 ps",
        "* at ff).",
        benchlib.SOLVER + " itl4=100",
        *benchlib.transient(stop, STEP, f"{name}.dat", saves, exact=True),
    ]
    return "\n".join(lines), stop, ref_delay


value_at = benchlib.sample
average = benchlib.mean_between


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def measure(name, frequency, data, vdd, ref_delay):
    period = 1.0 / frequency
    time = data["time"]
    middle = 0.5 * vdd
    refs = crossings(time, data["v(ref)"], middle, True)
    expected_refs = [edge_time(ref_delay, k) for k in range(1, EDGES + 1)]
    if len(refs) != EDGES or any(abs(a - b) > 100e-12 for a, b in zip(refs, expected_refs)):
        raise BenchError(f"{name}: reference edges not found")
    ref_at = {k + 1: t for k, t in enumerate(refs)}
    clock_rises = crossings(time, data["v(clk)"], middle, True)
    clock_falls = crossings(time, data["v(clk)"], middle, False)
    load_rises = crossings(time, data["v(xcounter.load)"], middle, True)

    def load_after(edge):
        found = [t for t in load_rises if ref_at[edge] < t < ref_at[edge] + 3 * period]
        if len(found) != 1:
            raise BenchError(f"{name}: no single load after reference edge {edge}")
        return found[0]

    def read(edge):
        """Count and half loaded after edge, as the logic reads them at the
        next rising reference edge, and whether every bit sat at a rail."""
        when = ref_at[edge + 1]
        levels = [value_at(time, data[f"v({net})"], when) for net in OUTPUTS]
        clean = all(v < BAND * vdd or v > (1 - BAND) * vdd for v in levels)
        bits = [int(v > middle) for v in levels]
        count = sum(bit << k for k, bit in enumerate(bits[:6]))
        return count, bits[6], clean

    # counts against the clock edges between loads
    errors = 0
    half_errors = 0
    spacing = None
    reads = {}
    for edge in RUN_LOADS + GATED_LOADS + WAKE_LOADS:
        reads[edge] = read(edge)
    lines = []
    for group in (RUN_LOADS, WAKE_LOADS):
        expected = reads[group[0]][0]
        row = []
        for index, edge in enumerate(group):
            count, half, clean = reads[edge]
            if index > 0:
                start, end = load_after(group[index - 1]), load_after(edge)
                expected = (expected + sum(1 for t in clock_falls if start < t <= end)) % 64
            if count != expected or not clean:
                errors += 1

            # half is set when the edge came while the clock was high
            nearest = min(abs(ref_at[edge] - t) for t in clock_rises + clock_falls)
            spacing = nearest if spacing is None else min(spacing, nearest)
            last_rise = max(t for t in clock_rises if t < ref_at[edge])
            last_fall = max((t for t in clock_falls if t < ref_at[edge]), default=0.0)
            half_expected = int(last_rise > last_fall)
            if half != half_expected:
                half_errors += 1
            row.append((edge, count, expected, half, half_expected, clean))
        lines.append(row)

    # gated counts stay frozen
    frozen = [reads[edge] for edge in GATED_LOADS]
    if any(r[0] != frozen[0][0] or not r[2] for r in frozen):
        errors += 1

    # capture times
    # Settled is the last moment any output sits outside its rail band after
    # the edge, first change the first moment any output leaves its band.
    capture = None
    first_change = None
    delay_settle = 0.0
    delay_first = None
    for edge in RUN_LOADS + WAKE_LOADS:
        start, end = ref_at[edge], ref_at[edge + 1]
        settle_time = None
        first_time = None
        for net in OUTPUTS:
            values = data[f"v({net})"]
            before = value_at(time, values, start) > middle
            after = value_at(time, values, end) > middle
            for k in range(len(time)):
                if time[k] <= start or time[k] >= end:
                    continue
                v = values[k]
                away_before = (v < (1 - BAND) * vdd) if before else (v > BAND * vdd)
                away_after = (v < (1 - BAND) * vdd) if after else (v > BAND * vdd)
                if away_before:
                    first_time = time[k] if first_time is None else min(first_time, time[k])
                if away_after:
                    settle_time = time[k] if settle_time is None else max(settle_time, time[k])

        # A counter that stopped moves nothing, and its counts are already wrong.
        if settle_time is None or first_time is None:
            continue
        load = load_after(edge)
        launch = max(t for t in clock_rises if t < load)
        capture = (settle_time - start) if capture is None else max(capture, settle_time - start)
        first_change = (first_time - start) if first_change is None else min(first_change, first_time - start)
        delay_settle = max(delay_settle, settle_time - launch)
        delay_first = (first_time - launch) if delay_first is None else min(delay_first, first_time - launch)

    if capture is None:
        raise BenchError(f"{name}: no output moved after any reference edge")

    # power
    current = data["i(vcount)"]
    running = -average(time, current, ref_at[RUN_WINDOW[0]], ref_at[RUN_WINDOW[1]]) * vdd
    gated = -average(time, current, ref_at[GATED_WINDOW[0]], ref_at[GATED_WINDOW[1]]) * vdd

    # The edge that just misses the retimer loads two clock periods and the
    # clock-to-output delay later, the one that just makes it one period.
    worst = 2 * period + delay_settle
    earliest = period + delay_first
    return {
        "lines":             lines,
        "frozen":            frozen[0][0],
        "clock_ghz":         frequency * 1e-9,
        "count_errors":      errors,
        "half_errors":       half_errors,
        "edge_spacing_ps":   spacing * 1e12,
        "capture_ps":        capture * 1e12,
        "capture_worst_ps":  worst * 1e12,
        "first_change_ps":   first_change * 1e12,
        "first_change_worst_ps": earliest * 1e12,
        "setup_margin_ps":   (T_REF - worst) * 1e12,
        "running_uw":        running * 1e6,
        "gated_uw":          gated * 1e6,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    where = benchlib.corner()
    workdir = where["dir"]
    os.makedirs(workdir, exist_ok=True)
    results = []
    try:
        for name, frequency, phase in picked_cases():
            if name == "top":
                frequency = top_clock(where["name"])
            text, stop, ref_delay = deck(name, frequency, phase, where)
            data = benchlib.run_transient(workdir, name, text, stop)
            figures = measure(name, frequency, data, where["vdd"], ref_delay)
            figures["cpu_s"] = benchlib.CPU_SECONDS[-1]
            results.append((name, figures))
    except benchlib.SimulationError as error:
        print(f"ERROR: {error}")
        print(f"cpu_s = {benchlib.cpu_total():.1f}")
        return 1

    total_errors = 0
    for name, figures in results:
        for row in figures["lines"]:
            print(f"{name}: edge count expected half expected clean")
            for edge, count, expected, half, half_expected, clean in row:
                print(f"{name}: {edge:4d} {count:5d} {expected:8d} {half:4d} {half_expected:8d} {int(clean):5d}")
        print(f"{name}: gated count {figures['frozen']}")
        for key in ("clock_ghz", "count_errors", "half_errors", "edge_spacing_ps",
                    "capture_ps", "capture_worst_ps", "first_change_ps",
                    "first_change_worst_ps", "setup_margin_ps",
                    "running_uw", "gated_uw", "cpu_s"):
            value = figures[key]
            text = f"{value:d}" if isinstance(value, int) else f"{value:.4g}"
            print(f"{name}_{key} = {text}")
        total_errors += figures["count_errors"] + figures["half_errors"]
    print(f"count_errors = {total_errors}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    if total_errors:
        print(f"ERROR: {total_errors} counts or half flags wrong")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
