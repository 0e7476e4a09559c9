# ---------------------------------------------------------------------------
# dcolib.py            DCO deck writer, runner and measurements
# ---------------------------------------------------------------------------

import math
import os
import subprocess

BAND_BITS = 6
FINE_BITS = 8
BANDS     = 1 << BAND_BITS
FINE_MAX  = (1 << FINE_BITS) - 1
FINE_MID  = 1 << (FINE_BITS - 1)

EDGE_PS   = 20
RAMP_PS   = 20
EN_TIME   = 0.3e-9
REF_DELAY = 1.0e-6
START_NS  = 1.0
SETTLE_NS = 0.2
STEP      = 5e-12
# The ff models stall at 5 ps on nodes held near 0 V (first seen on en_b of
# the bias block at the enable edge). cshunt cures it only at values that
# slow the ring by several percent, so ff takes a smaller step instead.
STEP_FF   = 2e-12
FINE_SPAN = 0.07
KDCO_SPAN = 16

DONE_MARK = "dco_run_complete"

# ---------------------------------------------------------------------------
# Corner environment
# ---------------------------------------------------------------------------

def corner():
    env = os.environ
    return {
        "name":        env.get("SIGNOFF_CORNER", "tt"),
        "vdd":         float(env.get("SIGNOFF_VDD", "0.7")),
        "header":      env["SIGNOFF_HEADER"],
        "netlist":     env["SIGNOFF_NETLIST"],
        "dir":         env["SIGNOFF_DIR"],
    }


def write_spiceinit(workdir):
    pdk = os.environ["PDK_ROOT"]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


# ---------------------------------------------------------------------------
# Code schedules
# ---------------------------------------------------------------------------
# A schedule is a list of (time in s, band, fine) steps, the first at t = 0.
# Each bit becomes a PWL source into its own kit buffer.

def bit_pwl(schedule, field, bit, vdd):
    edge = EDGE_PS * 1e-12
    points = []
    level = None
    for time, band, fine in schedule:
        code = band if field == "band" else fine
        value = vdd if (code >> bit) & 1 else 0.0
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points.append((time, level))
            points.append((time + edge, value))
        level = value
    points.append((1.0, level))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def driver_text(schedule, vdd):
    lines = ["* code and enable drivers"]
    edge = EDGE_PS * 1e-12
    lines.append(f"Ven    en_src    0 PWL(0 0 {EN_TIME:.4g} 0 {EN_TIME + edge:.4g} {vdd:.4g})")
    lines.append("Xen    vss vdd en_src en BUFx2_ASAP7_75t_R")
    lines.append("Cwen   en    vss {1f*cap_spread*wire_scale}")
    for field, bits in (("band", BAND_BITS), ("fine", FINE_BITS)):
        for bit in range(bits):
            net = f"{field}{bit}"
            lines.append(f"V{net} {net}_src 0 PWL({bit_pwl(schedule, field, bit, vdd)})")
            lines.append(f"X{net} vss vdd {net}_src {net} BUFx2_ASAP7_75t_R")
            lines.append(f"Cw{net} {net} vss {{1f*cap_spread*wire_scale}}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# DCO with its loads
# ---------------------------------------------------------------------------

def load_text():
    # The first reference edge is placed past the run, so the samplers stay
    # in precharge. A StrongARM deciding on the ring's edges collapses the
    # time step.
    lines = ["* reference clock for the samplers, 250 MHz with 15 ps edges",
             f"Vref   ref_src 0 PULSE(0 {{vdd}} {REF_DELAY:.4g} 15p 15p 1.985n 4n)",
             "Xref   vss vdd ref_src ref BUFx2_ASAP7_75t_R",
             "Cwref  ref vss {2f*cap_spread*wire_scale}",
             "* phase nets, samplers and phase buffers"]
    for k in range(8):
        lines.append(f"Cwp{k}   p{k} vss {{0.5f*cap_spread*wire_scale}}")
    for k in range(8):
        lines.append(f"Xs{k}    ref p{k} p{(k + 4) % 8} q{k} qb{k} vdd vss sampler")
        lines.append(f"Cwq{k}   q{k}  vss {{1f*cap_spread*wire_scale}}")
        lines.append(f"Cwqb{k}  qb{k} vss {{1f*cap_spread*wire_scale}}")
    for k in range(8):
        lines.append(f"Xpb{k}   vss vdd p{k} pb{k} BUFx2_ASAP7_75t_R")
        lines.append(f"Cwpb{k}  pb{k} vss {{1f*cap_spread*wire_scale}}")
        lines.append(f"Xpi{k}   vss vdd pb{k} pi{k} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def dco_text(schedule, vdd):
    bands = " ".join(f"band{b}" for b in reversed(range(BAND_BITS)))
    fines = " ".join(f"fine{b}" for b in reversed(range(FINE_BITS)))
    phases = " ".join(f"p{k}" for k in range(8))
    lines = [
        f"* supplies behind a {RAMP_PS} ps ramp, the DCO on its own source for power",
        f"Vdd    vdd    0 PWL(0 0 {RAMP_PS}p {{vdd}})",
        f"Vdco   vdddco 0 PWL(0 0 {RAMP_PS}p {{vdd}})",
        "Vss    vss    0 0",
        "* bias block, enabled from the start",
        "Xbias  vdd vbp vdd vss bias",
        "Cwvbp  vbp vss {1f*cap_spread*wire_scale}",
        driver_text(schedule, vdd),
        "* oscillator",
        f"Xdco   en {bands} {fines} vbp {phases} vdddco vss dco",
        load_text(),
    ]
    return "\n".join(lines)


def deck(title, schedule, stop, datafile, step=None):
    """Every run starts from the disabled ring at zero, with no initial
    condition, and enables it at EN_TIME."""
    env = corner()
    if step is None:
        step = STEP_FF if env["name"] == "ff" else STEP
    saves = [f"v(p{k})" for k in range(8)] + ["i(vdco)"]
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        dco_text(schedule, env["vdd"]),
        "* Trap with a looser abstol and vntol. The default tolerances let the",
        "* step collapse on large fine-code steps and at the enable edge, and",
        "* gear stalls there too.",
        ".option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap",
        ".save " + " ".join(saves),
        ".control",
        f"tran 1p {stop:.6g} 0 {step:.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {datafile} " + " ".join(saves),
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

class SimulationError(RuntimeError):
    pass


def start(workdir, name, text):
    write_spiceinit(workdir)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, name + ".log"), "w")
    progress = open(os.path.join(workdir, name + ".err"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=workdir,
                            stdout=log, stderr=progress)


def finish(workdir, name, process, stop):
    process.wait()
    with open(os.path.join(workdir, name + ".log")) as handle:
        log = handle.read()
    if DONE_MARK not in log:
        raise SimulationError(f"{name}: ngspice did not finish, see {name}.log")
    data = read_data(os.path.join(workdir, name + ".dat"))
    if not data["time"] or data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: transient stopped early")
    return data


def run_all(workdir, jobs, parallel=2):
    """jobs: list of (name, deck text, stop time); at most two at once."""
    results = {}
    pending = list(jobs)
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, text, stop = pending.pop(0)
            running.append((name, stop, start(workdir, name, text)))
        name, stop, process = running.pop(0)
        results[name] = finish(workdir, name, process, stop)
    return results


def read_data(path):
    if not os.path.exists(path):
        raise SimulationError(f"missing data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                continue
            for column, field in zip(columns, fields):
                column.append(float(field))
    data = dict(zip(names, columns))
    data["time"] = data.get(names[0], []) if names else []
    return data


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edges(time, wave, threshold):
    edges = []
    for i in range(1, len(time)):
        if wave[i - 1] < threshold <= wave[i]:
            fraction = (threshold - wave[i - 1]) / (wave[i] - wave[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return edges


def merged_edges(data, vdd):
    return sorted(t for k in range(8)
                  for t in rising_edges(data["time"], data[f"v(p{k})"], vdd / 2))


def frequency(edges, begin, end):
    """Mean frequency from merged eight-phase rising edges in [begin, end].
    Each period spans eight edges, so phase spacing errors cancel."""
    inside = [t for t in edges if begin <= t <= end]
    if len(inside) < 9:
        return None
    periods = [inside[i + 8] - inside[i] for i in range(len(inside) - 8)]
    return len(periods) / sum(periods)


def mean_current(time, current, begin, end):
    total = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], begin), min(time[i], end)
        if high > low:
            total += 0.5 * (current[i - 1] + current[i]) * (high - low)
    return total / (end - begin)


def settle_time(edges, change, tolerance=0.02):
    """Time from a code change until every later full cycle is within
    tolerance (share of the whole step) of the final period."""
    periods = [(edges[i], edges[i + 8] - edges[i]) for i in range(len(edges) - 8)]
    before = [p for t, p in periods if t + p <= change]
    after = [(t, p) for t, p in periods if t >= change]
    if not before or len(after) < 16:
        return None
    initial, final = before[-1], after[-1][1]
    band = tolerance * abs(final - initial)
    settled = None
    for t, p in after:
        if abs(p - final) > band:
            settled = None
        elif settled is None:
            settled = t
    return None if settled is None else settled - change


# ---------------------------------------------------------------------------
# Code sequences
# ---------------------------------------------------------------------------
# A sequence holds (band, fine, cycles) steps. The first step also waits for
# the enable and the ring start, every step waits SETTLE_NS before its
# measuring window of the given number of cycles.

def guess_frequency(band):
    return 1.0 / (0.182e-9 + (BANDS - 1 - band) * 8.1e-12)


def plan(steps):
    schedule, windows = [], []
    time = 0.0
    for index, (band, fine, cycles) in enumerate(steps):
        lead = START_NS * 1e-9 if index == 0 else 0.0
        begin = time + lead + SETTLE_NS * 1e-9
        end = begin + cycles / guess_frequency(band)
        schedule.append((time, band, fine))
        windows.append((band, fine, begin, end))
        time = end
    return schedule, windows, time


def run_sequences(workdir, sequences):
    """sequences: {name: steps}. Returns {name: [(band, fine, f, current)]}."""
    env = corner()
    jobs, plans = [], {}
    for name, steps in sequences.items():
        schedule, windows, stop = plan(steps)
        jobs.append((name, deck(f"dco {name}", schedule, stop, name + ".dat"), stop))
        plans[name] = (schedule, windows)
    results = run_all(workdir, jobs)
    out = {}
    for name, (schedule, windows) in plans.items():
        data = results[name]
        edges = merged_edges(data, env["vdd"])
        rows = []
        for band, fine, begin, end in windows:
            current = -mean_current(data["time"], data["i(vdco)"], begin, end)
            rows.append((band, fine, frequency(edges, begin, end), current))
        out[name] = rows
        out[name + "_edges"] = (edges, schedule)
    return out


# ---------------------------------------------------------------------------
# Band sweep
# ---------------------------------------------------------------------------
# Each run starts at its fastest band and steps down, with the fine code
# alternating between its ends so every step changes one code.

def sweep(workdir, cycles=2.5):
    """Per band: frequency and DCO current at fine 0 and 255, in two runs of
    about equal length. The windows are timed from the tt guess, and the
    slow corner runs near 0.6 of it, so 2.5 guessed cycles still hold the
    nine edges a frequency needs."""
    cost = [SETTLE_NS * 1e-9 + cycles / guess_frequency(b) for b in range(BANDS)]
    split, total = BANDS, 0.0
    while total < sum(cost) / 2:
        split -= 1
        total += cost[split]
    halves = {"sweep_high": range(BANDS - 1, split - 1, -1),
              "sweep_low":  range(split - 1, -1, -1)}
    sequences = {}
    for name, bands in halves.items():
        steps, fine = [], 0
        for band in bands:
            for _ in range(2):
                steps.append((band, fine, cycles))
                fine = FINE_MAX - fine
            fine = FINE_MAX - fine
        sequences[name] = steps
    results = run_sequences(workdir, sequences)
    table = {}
    for name in sequences:
        for band, fine, freq, current in results[name]:
            row = table.setdefault(band, {"band": band})
            row[f"f_fine{fine}"] = freq
            row[f"i_fine{fine}"] = current
    return [table[b] for b in sorted(table)]


# ---------------------------------------------------------------------------
# Preset search
# ---------------------------------------------------------------------------

def band_frequency(workdir, band):
    rows = run_sequences(workdir, {f"search_b{band}": [(band, FINE_MID, 4)]})
    freq = rows[f"search_b{band}"][0][2]
    if freq is None:
        raise SimulationError(f"band {band} does not oscillate")
    return freq


def search_band(f_target, workdir):
    """Binary search over the band at mid-scale fine code, one short run a
    step. Returns {band: frequency} of the bands measured."""
    low, high = 0, BANDS - 1
    measured = {}
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = band_frequency(workdir, middle)
        if measured[middle] < f_target:
            low = middle
        else:
            high = middle
    return measured


def choose(measured, f_target):
    band = min(measured, key=lambda b: abs(math.log(measured[b] / f_target)))
    kdco = measured[band] * FINE_SPAN / FINE_MAX
    code = FINE_MID + (f_target - measured[band]) / kdco
    code = int(round(min(max(code, KDCO_SPAN), FINE_MAX - KDCO_SPAN)))
    return band, code


def choose_from_table(table, f_target):
    """Band whose fine range holds f_target nearest its middle, and the code
    interpolated between the band's measured ends."""
    best = None
    for row in table:
        low, high = row.get("f_fine0"), row.get(f"f_fine{FINE_MAX}")
        if not (low and high and high > low):
            continue
        position = (f_target - low) / (high - low)
        if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
            best = (row["band"], position)
    if best is None:
        raise SimulationError("no band with a measured fine range")
    band, position = best
    code = int(round(min(max(position * FINE_MAX, KDCO_SPAN), FINE_MAX - KDCO_SPAN)))
    return band, code


def point(workdir, band, code, step_test=False):
    """Frequency at code and kdco from code +-KDCO_SPAN. With step_test the
    run first steps the fine code from 0 to 255 for the settling time."""
    steps = []
    if step_test:
        steps += [(band, 0, 6), (band, FINE_MAX, 12)]
    steps += [(band, code - KDCO_SPAN, 4), (band, code + KDCO_SPAN, 4), (band, code, 4)]
    name = f"point_b{band}_f{code}"
    results = run_sequences(workdir, {name: steps})
    rows = results[name]
    f_low, f_high, f_code = rows[-3][2], rows[-2][2], rows[-1][2]
    if None in (f_low, f_high, f_code):
        raise SimulationError(f"{name}: no frequency")
    found = {"band": band, "code": code, "f": f_code,
             "kdco": (f_high - f_low) / (2 * KDCO_SPAN), "current": rows[-1][3]}
    if step_test:
        edges, schedule = results[name + "_edges"]
        change = schedule[1][0] + EDGE_PS * 1e-12
        found["settle"] = settle_time([t for t in edges if t < schedule[2][0]], change)
    return found


def find_preset(f_target_hz, workdir, table=None, step_test=False):
    """Band and fine code for f_target_hz at the current corner. A band table
    from sweep() replaces the search."""
    if table is None:
        measured = search_band(f_target_hz, workdir)
        band, code = choose(measured, f_target_hz)
    else:
        band, code = choose_from_table(table, f_target_hz)
    found = point(workdir, band, code, step_test)
    if found["kdco"] <= 0:
        raise SimulationError("fine code does not raise the frequency")
    exact = code + (f_target_hz - found["f"]) / found["kdco"]
    exact = min(max(exact, 0.0), float(FINE_MAX))
    whole = int(math.floor(exact))
    return {"band": band, "fine": whole, "fine_frac": exact - whole,
            "kdco_hz_per_lsb": found["kdco"], "f_hz": found["f"],
            "f_target_hz": f_target_hz, "point": found}


def fit_points(band, fine_codes, workdir):
    """Measured frequency at each fine code of one band, in one run."""
    steps = [(band, code, 4) for code in fine_codes]
    name = f"fit_b{band}"
    rows = run_sequences(workdir, {name: steps})[name]
    points = []
    for _, code, freq, _ in rows:
        if freq is None:
            raise SimulationError(f"{name}: no frequency at fine {code}")
        points.append((code, freq))
    return points
