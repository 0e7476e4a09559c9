# ---------------------------------------------------------------------------
# counter.py           counter counts, capture time and power
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

T_REF      = 4e-9
CLOCK_LAG  = 100e-12       # clock source delay
CLOCK_EDGE = 20e-12
REF_EDGE   = 15e-12
RAMP       = 20e-12
STEP       = 3e-12         # largest time step
BAND       = 0.1           # settled within 10 % of the supply from a rail

DONE_MARK = "counter_run_complete"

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

EDGES        = 11
RUN_LOADS    = [2, 3, 4]
GATED_LOADS  = [5, 6]
WAKE_LOADS   = [8, 9, 10]
RUN_WINDOW   = (2, 4)
GATED_WINDOW = (5, 7)

OUTPUTS = ["count0", "count1", "count2", "count3", "count4", "count5", "half"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corner environment
# ---------------------------------------------------------------------------

def corner():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    vdd = env.get("SIGNOFF_VDD")
    if vdd is None:
        with open(header) as handle:
            found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if not found:
            raise BenchError("no supply in the corner header")
        vdd = found.group(1)
    return {
        "name":    env.get("SIGNOFF_CORNER", "tt"),
        "vdd":     float(vdd),
        "header":  header,
        "netlist": env["SIGNOFF_NETLIST"],
        "dir":     env["SIGNOFF_DIR"],
    }


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def edge_time(ref_delay, edge):
    return ref_delay + REF_EDGE / 2 + (edge - 1) * T_REF


def deck(name, frequency, phase, where):
    period = 1.0 / frequency
    ref_delay = CLOCK_LAG + CLOCK_EDGE / 2 + phase * period - REF_EDGE / 2
    en_fall = edge_time(ref_delay, GATED_WINDOW[0]) - 0.5e-9
    en_rise = edge_time(ref_delay, GATED_WINDOW[1]) + 0.5e-9
    stop = edge_time(ref_delay, EDGES) + 0.2e-9
    loads = "\n".join(
        f"C{net:7} {net:7} 0 {{1f*cap_spread*wire_scale}}\n"
        f"Xload{k}  0 vdd {net:7} logic{k} INVx1_ASAP7_75t_R\n"
        f"Clogic{k} logic{k}  0 {{0.15f*cap_spread*wire_scale}}"
        for k, net in enumerate(OUTPUTS))
    text = f"""Ikadro counter testbench, {name} clock
.include {where['header']}
.include {where['netlist']}

* ============================================================================
* Stimulus
* ============================================================================

Vdd     vdd     0 pwl(0 0 {RAMP} {{vdd}})
Vcount  vcount  0 pwl(0 0 {RAMP} {{vdd}})

* phase buffer
Vclock  clock_source 0 pulse(0 {{vdd}} {CLOCK_LAG} {CLOCK_EDGE} {CLOCK_EDGE} {period / 2 - CLOCK_EDGE} {period})
Rclock  clock_source clock_drive {{50*res_spread}}
Cclock_drive clock_drive 0 {{0.15f*cap_spread*wire_scale}}
Xclock  0 vdd clock_drive clk BUFx2_ASAP7_75t_R
Cclk    clk 0 {{0.5f*cap_spread*wire_scale}}

* reference
Vref    ref_source 0 pulse(0 {{vdd}} {ref_delay} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF})
Rref    ref_source ref_drive {{50*res_spread}}
Cref_drive ref_drive 0 {{0.15f*cap_spread*wire_scale}}
Xref    0 vdd ref_drive ref BUFx2_ASAP7_75t_R
Cref    ref 0 {{2f*cap_spread*wire_scale}}

* enable
Ven     en_source 0 pwl(0 0 {RAMP} {{vdd}} {en_fall} {{vdd}} {en_fall + 20e-12} 0 {en_rise} 0 {en_rise + 20e-12} {{vdd}})
Ren     en_source en_drive {{50*res_spread}}
Cen_drive en_drive 0 {{0.15f*cap_spread*wire_scale}}
Xen     0 vdd en_drive en BUFx2_ASAP7_75t_R
Cen     en 0 {{1f*cap_spread*wire_scale}}

* ============================================================================
* Counter and logic inputs
* ============================================================================

Xcounter en clk ref count5 count4 count3 count2 count1 count0 half vcount 0 counter

{loads}

* The dynamic nodes of the counter have no operating point, so the run
* starts from zero behind the supply ramp. A largest step above 3 ps
* stalled at the clock buffer's input at the slow clock (10 ps at tt, 5 ps
* at ff).
.option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap itl4=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {STEP} uic
wrdata {name}.dat v(clk) v(ref) v(en) v(xcounter.load) {' '.join(f'v({net})' for net in OUTPUTS)} i(vcount)
echo "{DONE_MARK}"
.endc

.end
"""
    return text, stop, ref_delay


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(workdir, name, text, stop):
    pdk = os.environ["PDK_ROOT"]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(os.path.join(workdir, name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=workdir,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(workdir, name + ".log")) as handle:
        log = handle.read()
    collapse = re.search(r"[Tt]imestep too small.*", log)
    if collapse:
        raise BenchError(f"{name}: {collapse.group(0).strip()}")
    if DONE_MARK not in log or os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"{name}: ngspice did not finish, see {name}.log")
    data = read_data(os.path.join(workdir, name + ".dat"))
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"{name}: transient stopped early")
    return data, cpu


def read_data(path):
    if not os.path.exists(path):
        raise BenchError(f"missing data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        raise BenchError(f"empty data file {path}")
    columns = list(zip(*rows))
    data = {}
    for name, column in zip(names, columns):
        key = re.sub(r"^v\((.*)\)$", r"\1", name)
        data[key] = list(column)
    return data


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def crossings(time, values, level, rising):
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    return found


def value_at(time, values, when):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / (time[high] - time[low])


def average(time, values, start, end):
    total = 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], start), min(time[k], end)
        if b > a:
            total += 0.5 * (values[k - 1] + values[k]) * (b - a)
    return total / (end - start)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def measure(name, frequency, data, vdd, ref_delay):
    period = 1.0 / frequency
    time = data["time"]
    middle = 0.5 * vdd
    refs = crossings(time, data["ref"], middle, True)
    expected_refs = [edge_time(ref_delay, k) for k in range(1, EDGES + 1)]
    if len(refs) != EDGES or any(abs(a - b) > 100e-12 for a, b in zip(refs, expected_refs)):
        raise BenchError(f"{name}: reference edges not found")
    ref_at = {k + 1: t for k, t in enumerate(refs)}
    clock_rises = crossings(time, data["clk"], middle, True)
    clock_falls = crossings(time, data["clk"], middle, False)
    load_rises = crossings(time, data["xcounter.load"], middle, True)

    def load_after(edge):
        found = [t for t in load_rises if ref_at[edge] < t < ref_at[edge] + 3 * period]
        if len(found) != 1:
            raise BenchError(f"{name}: no single load after reference edge {edge}")
        return found[0]

    def read(edge):
        """Count and half loaded after edge, as the logic reads them at the
        next rising reference edge, and whether every bit sat at a rail."""
        when = ref_at[edge + 1]
        levels = [value_at(time, data[net], when) for net in OUTPUTS]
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
            values = data[net]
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
    where = corner()
    workdir = where["dir"]
    os.makedirs(workdir, exist_ok=True)
    results = []
    cpu_total = 0.0
    try:
        for name, frequency, phase in CASES:
            if name == "top":
                frequency = TOP_AT_CORNER.get(where["name"], frequency)
            text, stop, ref_delay = deck(name, frequency, phase, where)
            data, cpu = run(workdir, name, text, stop)
            cpu_total += cpu
            figures = measure(name, frequency, data, where["vdd"], ref_delay)
            figures["cpu_s"] = cpu
            results.append((name, figures))
    except BenchError as error:
        print(f"ERROR: {error}")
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
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
