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

EDGE_PS   = 20
EN_TIME   = 0.1e-9
START_NS  = 2.0
SETTLE_NS = 0.5

DONE_MARK = "dco_run_complete"

REAL_SAMPLERS = True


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
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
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
# DCO with its real loads
# ---------------------------------------------------------------------------

def load_text(vdd_net="vdd"):
    lines = []
    if REAL_SAMPLERS:
        lines.append("* reference clock for the samplers, 250 MHz with 15 ps edges")
        lines.append("Vref   ref_src 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)")
        lines.append(f"Xref   vss {vdd_net} ref_src ref BUFx2_ASAP7_75t_R")
        lines.append("Cwref  ref vss {2f*cap_spread*wire_scale}")
    lines.append("* phase nets, samplers and phase buffers")
    for k in range(8):
        lines.append(f"Cwp{k}   p{k} vss {{0.5f*cap_spread*wire_scale}}")
    for k in range(8):
        if REAL_SAMPLERS:
            lines.append(f"Xs{k}    ref p{k} p{(k + 4) % 8} q{k} qb{k} {vdd_net} vss sampler")
            lines.append(f"Cwq{k}   q{k}  vss {{1f*cap_spread*wire_scale}}")
            lines.append(f"Cwqb{k}  qb{k} vss {{1f*cap_spread*wire_scale}}")
        else:
            lines.append(f"Nsp{k}   vss p{k} vss vss nmos_lvt L=20n nfin=2")
            lines.append(f"Nsn{k}   vss p{k} vss vss nmos_lvt L=20n nfin=2")
    for k in range(8):
        lines.append(f"Xpb{k}   vss {vdd_net} p{k} pb{k} BUFx2_ASAP7_75t_R")
        lines.append(f"Cwpb{k}  pb{k} vss {{1f*cap_spread*wire_scale}}")
        lines.append(f"Xpi{k}   vss {vdd_net} pb{k} pi{k} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def dco_text(schedule, vdd):
    bands = " ".join(f"band{b}" for b in reversed(range(BAND_BITS)))
    fines = " ".join(f"fine{b}" for b in reversed(range(FINE_BITS)))
    phases = " ".join(f"p{k}" for k in range(8))
    lines = [
        "* supplies, the DCO on its own source for power",
        "Vdd    vdd    0 PWL(0 0 20p {vdd})",
        "Vdco   vdddco 0 PWL(0 0 20p {vdd})",
        "* bias block, enabled from the start",
        "Xbias  vdd vbp vdd vss bias",
        "Cwvbp  vbp vss {1f*cap_spread*wire_scale}",
        "Vss    vss 0 0",
        driver_text(schedule, vdd),
        "* oscillator",
        f"Xdco   en {bands} {fines} vbp {phases} vdddco vss dco",
        load_text(),
    ]
    return "\n".join(lines)


def deck(title, schedule, stop, step, datafile, saves=None):
    env = corner()
    saves = saves or [f"v(p{k})" for k in range(8)] + ["i(vdco)"]
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        dco_text(schedule, env["vdd"]),
        ".option klu rshunt=1e10 method=gear",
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


def frequency(edges, begin, end, least=2):
    """Mean frequency from the rising edges inside [begin, end], or None."""
    inside = [t for t in edges if begin <= t <= end]
    if len(inside) < least + 1:
        return None
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean_current(time, current, begin, end):
    total = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], begin), min(time[i], end)
        if high > low:
            total += 0.5 * (current[i - 1] + current[i]) * (high - low)
    return total / (end - begin)


def settle_time(edges, change, tolerance=0.02):
    """Time from a code change until every later full cycle is within
    tolerance (share of the whole step) of the final period. Edges are the
    merged rising edges of all eight phases, so windows span eight of them."""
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
# Band sweep
# ---------------------------------------------------------------------------
# One transient covers a run of bands, each at fine 0 and fine 255. The fine
# code alternates between neighbours, so every step changes one code only.

def guess_frequency(band):
    return 0.9e9 * 4.0 ** (band / (BANDS - 1))


def sweep_schedule(bands, cycles=2.5):
    schedule, windows = [], []
    time = 0.0
    fine = 0
    for index, band in enumerate(bands):
        for step in range(2):
            lead = START_NS * 1e-9 if not schedule else 0.0
            length = lead + SETTLE_NS * 1e-9 + cycles / guess_frequency(band)
            schedule.append((time, band, fine))
            windows.append((band, fine, time + lead + SETTLE_NS * 1e-9, time + length))
            time += length
            if step == 0:
                fine = FINE_MAX - fine
    return schedule, windows, time


def split_bands(parts=2):
    cost = [2 / guess_frequency(b) for b in range(BANDS)]
    total, groups, current, acc = sum(cost), [], [], 0.0
    for band in range(BANDS):
        current.append(band)
        acc += cost[band]
        if acc >= total * (len(groups) + 1) / parts and len(groups) < parts - 1:
            groups.append(current)
            current = []
    groups.append(current)
    return groups


def sweep(workdir, step=5e-12):
    """Per band: frequency at fine 0 and 255, and the DCO current at each."""
    env = corner()
    jobs, plans = [], {}
    for index, bands in enumerate(split_bands()):
        name = f"sweep{index}"
        schedule, windows, stop = sweep_schedule(bands)
        jobs.append((name, deck(f"dco band sweep {bands[0]} to {bands[-1]}",
                                schedule, stop, step, name + ".dat"), stop))
        plans[name] = windows
    results = run_all(workdir, jobs)
    table = {}
    for name, windows in plans.items():
        data = results[name]
        edges = rising_edges(data["time"], data["v(p0)"], env["vdd"] / 2)
        for band, fine, begin, end in windows:
            row = table.setdefault(band, {"band": band})
            row[f"f_fine{fine}"] = frequency(edges, begin, end)
            row[f"i_fine{fine}"] = -mean_current(data["time"], data["i(vdco)"], begin, end)
    return [table[b] for b in sorted(table)]


# ---------------------------------------------------------------------------
# Preset search
# ---------------------------------------------------------------------------

def pick_band(table, f_target):
    best = None
    for row in table:
        low, high = row.get("f_fine0"), row.get(f"f_fine{FINE_MAX}")
        if low is None or high is None or not low <= f_target <= high:
            continue
        code = FINE_MAX * (f_target - low) / (high - low)
        distance = abs(code - FINE_MAX / 2)
        if best is None or distance < best[0]:
            best = (distance, row["band"], code)
    if best is None:
        raise SimulationError(f"no band reaches {f_target / 1e9:.3f} GHz")
    return best[1], best[2]


def check_point(workdir, band, fine, step=5e-12, span=16):
    """Fine step 0 to 255 for settling, then fine +-span about the code."""
    env = corner()
    period = 1 / guess_frequency(band)
    marks = [0.0, START_NS * 1e-9 + 6 * period]
    for _ in range(3):
        marks.append(marks[-1] + SETTLE_NS * 1e-9 + 6 * period)
    stop = marks[-1] + SETTLE_NS * 1e-9 + 6 * period
    low, high = max(fine - span, 0), min(fine + span, FINE_MAX)
    codes = [0, FINE_MAX, low, high, fine]
    schedule = [(t, band, c) for t, c in zip(marks, codes)]
    name = f"check_b{band}_f{fine}"
    data = run_all(workdir, [(name, deck(f"dco check band {band} fine {fine}",
                                         schedule, stop, step, name + ".dat"), stop)])[name]
    threshold = env["vdd"] / 2
    p0 = rising_edges(data["time"], data["v(p0)"], threshold)
    merged = sorted(t for k in range(8)
                    for t in rising_edges(data["time"], data[f"v(p{k})"], threshold))
    ends = marks[1:] + [stop]
    freq = [frequency(p0, t + SETTLE_NS * 1e-9, e) for t, e in zip(marks, ends)]
    change = marks[1] + EDGE_PS * 1e-12
    settle = settle_time([t for t in merged if t < marks[2]], change)
    current = -mean_current(data["time"], data["i(vdco)"], marks[4] + SETTLE_NS * 1e-9, stop)
    kdco = None
    if freq[2] and freq[3] and high > low:
        kdco = (freq[3] - freq[2]) / (high - low)
    return {"f": freq[4], "f_low": freq[2], "f_high": freq[3], "kdco": kdco,
            "settle": settle, "current": current}


def find_preset(f_target_hz, workdir, table=None):
    """Band and fine code for f_target_hz at the current corner."""
    if table is None:
        table = sweep(workdir)
    band, code = pick_band(table, f_target_hz)
    fine = min(max(int(round(code)), 0), FINE_MAX)
    point = check_point(workdir, band, fine)
    if point["f"] is None or not point["kdco"]:
        raise SimulationError("check run gave no frequency")
    exact = fine + (f_target_hz - point["f"]) / point["kdco"]
    exact = min(max(exact, 0.0), float(FINE_MAX))
    whole = int(math.floor(exact))
    return {"band": band, "fine": whole, "fine_frac": exact - whole,
            "kdco_hz_per_lsb": point["kdco"], "f_hz": point["f"],
            "f_target_hz": f_target_hz, "check": point}
