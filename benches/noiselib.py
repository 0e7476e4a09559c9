# ---------------------------------------------------------------------------
# noiselib.py          ring decks, runs and edges for the noise benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import refsource  # noqa: E402

TOP        = os.path.join(os.getcwd(), "analog/ikadro.sp")
BAND_BITS  = 7
FINE_BITS  = 8
BANDS      = 1 << BAND_BITS
FINE_MAX   = (1 << FINE_BITS) - 1
FINE_MID   = 1 << (FINE_BITS - 1)

T_REF      = 4e-9
REF_START  = 2e-9
REF_EDGE   = 100e-12
REF_SWING  = 0.35
RAMP       = 20e-12
EN_TIME    = 0.3e-9
DONE_MARK  = "noise_run_complete"
OSC_OPTIONS = ".option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap"

PHASES     = [f"p{k}" for k in range(8)]
VRING      = "xtop.xdco.vring"


class SimulationError(RuntimeError):
    pass


CPU_SECONDS = []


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
            raise SimulationError("no vdd in the corner header")
        vdd = found.group(1)
    return {
        "name":    env.get("SIGNOFF_CORNER", "tt"),
        "vdd":     float(vdd),
        "header":  header,
        "netlist": env["SIGNOFF_NETLIST"],
        "dir":     env["SIGNOFF_DIR"],
    }


def write_spiceinit(workdir):
    pdk = os.environ["PDK_ROOT"]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


# ---------------------------------------------------------------------------
# Top-level instance and its drivers
# ---------------------------------------------------------------------------

def bit_names(prefix, count):
    return [f"{prefix}{b}" for b in range(count - 1, -1, -1)]


def top_instance():
    ports = (["ref_in", "pll_en", "dco_en", "cnt_en", "out_en"]
             + bit_names("band", BAND_BITS) + bit_names("fine", FINE_BITS)
             + ["ref"] + [f"q{k}" for k in range(8)] + bit_names("count", 6)
             + ["half", "clk_out", "vdd", "0"])
    return ["Xtop " + " ".join(ports[:17]), "+ " + " ".join(ports[17:]) + " ikadro",
            "Cpin     clk_out 0 {20f*cap_spread}"]


def code_levels(band, fine, vdd):
    levels = {"pll_en": vdd, "out_en": vdd, "cnt_en": 0.0}
    for bit in range(BAND_BITS):
        levels[f"band{bit}"] = vdd * ((band >> bit) & 1)
    for bit in range(FINE_BITS):
        levels[f"fine{bit}"] = vdd * ((fine >> bit) & 1)
    return levels


def transient_drivers(band, fine, vdd, stop):
    """Codes and enables from PWL sources behind 100 ohm, as the logic
    drives the top level. The DCO enable comes after the supply ramp."""
    lines = [f"Vdd      vdd 0 PWL(0 0 {RAMP:.4g} {vdd:.4g})"]
    pulse = refsource.reference_pwl(REF_START, stop, REF_SWING, REF_EDGE)
    lines += [f"Vref     ref_s 0 {pulse}", "Rref     ref_s ref_in {50*res_spread}"]
    levels = code_levels(band, fine, vdd)
    levels["dco_en"] = vdd
    for net, level in levels.items():
        start = EN_TIME if net == "dco_en" else 0.0
        if level and start:
            text = f"PWL(0 0 {start:.4g} 0 {start + RAMP:.4g} {level:.4g})"
        elif level:
            text = f"PWL(0 0 {RAMP:.4g} {level:.4g})"
        else:
            text = "PWL(0 0 1 0)"
        lines.append(f"V{net:<8} {net}_s 0 {text}")
        lines.append(f"R{net:<8} {net}_s {net} {{100*res_spread}}")
        lines.append(f"C{net:<8} {net} 0 {{0.15f*cap_spread*wire_scale}}")
    return lines


# ---------------------------------------------------------------------------
# Transient deck
# ---------------------------------------------------------------------------

def kick_source(name, node, kicks, width, scale):
    """Triangular current pulses into node, one per (time, weight), each of
    weight * scale coulombs. The reference run keeps the same corner points
    at zero current, so both runs see the same breakpoints."""
    points = [(0.0, 0.0)]
    for when, charge in kicks:
        peak = 2.0 * charge / width * scale
        points += [(when, 0.0), (when + width / 2, peak), (when + width, 0.0)]
    text = " ".join(f"{t:.9g} {i:.6g}" for t, i in points)
    return f"{name} 0 {node} PWL({text})"


def transient_deck(title, band, fine, stop, step, kicks=None, width=4e-12, scale=1.0):
    """kicks: {node: [(time, weight), ...]}, scale in coulombs a unit weight."""
    env = corner()
    vdd = env["vdd"]
    nodes = [f"v(xtop.{p})" for p in PHASES] + [f"v({VRING})"]
    lines = [
        f"* {title}, {env['name']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {TOP}",
        "",
        *transient_drivers(band, fine, vdd, stop),
        "",
        *top_instance(),
        "",
    ]
    for index, (node, series) in enumerate(sorted((kicks or {}).items())):
        lines.append(kick_source(f"Ikick{index}", node, series, width, scale))
    lines += [
        "",
        OSC_OPTIONS,
        ".save " + " ".join(nodes) + " i(vdd)",
        ".control",
        f"tran 1p {stop:.6g} 0 {step:.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.dat " + " ".join(nodes) + " i(vdd)",
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run(workdir, name, text):
    """One ngspice run, its CPU time taken from the process itself."""
    write_spiceinit(workdir)
    with open(os.path.join(workdir, name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log, \
            open(os.path.join(workdir, name + ".err"), "w") as err:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=workdir,
                                   stdout=log, stderr=err)
        _, _, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    CPU_SECONDS.append(cpu)
    with open(os.path.join(workdir, name + ".log"), "a") as handle:
        handle.write(f"\nngspice_cpu_s = {cpu:.2f}\n")
    with open(os.path.join(workdir, name + ".log")) as handle:
        log = handle.read()
    with open(os.path.join(workdir, name + ".err")) as handle:
        log += handle.read()
    for pattern in (r"Timestep too small.*", r"simulation\(s\) aborted.*",
                    r"doAnalyses:.*", r"\nError:.*"):
        bad = re.search(pattern, log)
        if bad:
            raise SimulationError(f"{name}: {bad.group(0).strip()}")
    if DONE_MARK not in log:
        raise SimulationError(f"{name}: ngspice did not finish, see {name}.log")
    return log


def read_columns(path):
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
    return dict(zip(names, columns)), names


def run_transient(workdir, name, text, stop):
    run(workdir, name, text)
    data, names = read_columns(os.path.join(workdir, name + ".dat"))
    data["time"] = data[names[0]]
    if not data["time"] or data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: transient stopped early")
    return data


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def crossings(time, wave, threshold, rising=True):
    edges = []
    for i in range(1, len(time)):
        low, high = wave[i - 1], wave[i]
        if (rising and low < threshold <= high) or (not rising and low > threshold >= high):
            fraction = (threshold - low) / (high - low)
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return edges


def node_edges(data, vdd, begin=0.0):
    """{(phase, rising): [times]} after begin."""
    out = {}
    for phase in PHASES:
        wave = data[f"v(xtop.{phase})"]
        for rising in (True, False):
            out[(phase, rising)] = [t for t in crossings(data["time"], wave, vdd / 2, rising)
                                    if t >= begin]
    return out


def period(edges, begin, end):
    """Mean period from the rising edges of all eight phases in [begin, end]."""
    spans = []
    for phase in PHASES:
        inside = [t for t in edges[(phase, True)] if begin <= t <= end]
        if len(inside) >= 2:
            spans.append(((inside[-1] - inside[0]), len(inside) - 1))
    if not spans:
        return None
    return sum(s for s, _ in spans) / sum(n for _, n in spans)


def mean_between(time, wave, begin, end):
    total = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], begin), min(time[i], end)
        if high > low:
            total += 0.5 * (wave[i - 1] + wave[i]) * (high - low)
    return total / (end - begin)


def sample(time, wave, when):
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= when:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return wave[lo]
    fraction = (when - time[lo]) / (time[hi] - time[lo])
    return wave[lo] + fraction * (wave[hi] - wave[lo])


# ---------------------------------------------------------------------------
# Noise deck at bias points
# ---------------------------------------------------------------------------
# Every forced node is held by a DC source and its current is sensed by a
# CCVS of one ohm, so each .noise output is the short-circuit noise current
# into that node (A^2/Hz read as V^2/Hz). KLU is left out because it breaks
# .noise.

def dco_ports(netlist):
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+dco\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SimulationError("no dco subcircuit in the netlist")
    return found.group(1).split()


def noise_core(netlist):
    """The DCO with its bias block, in a wrapper named like the top level,
    so node and device names match the transient (xtop.p0, xtop.xdco.*)."""
    # The phase buffers and samplers reach the held nodes only through their
    # gates, so they are left out. Their kit cells' capacitor-only nets would
    # otherwise defeat the operating point, which .noise needs.
    ports = dco_ports(netlist)
    outer = [p for p in ports if p not in ("vbp", "vdd", "vss") and not p.startswith("p")]
    inner = [p for p in ports]
    return [
        ".subckt noise_core " + " ".join(outer) + " vdd vss",
        "Xdco " + " ".join(inner) + " dco",
        "Xbias en vbp vdd vss bias",
        "Cw_vbp vbp vss {1f*cap_spread*wire_scale}",
        ".ends noise_core",
    ], outer


def noise_deck(title, band, fine, points, outputs, sweep):
    """points: list of {node: volts}, one a bias point; outputs: forced
    nodes whose current is a noise output; sweep: (points a decade, fstart,
    fstop). Writes one binary raw file a bias point and output."""
    env = corner()
    vdd = env["vdd"]
    forced = sorted(points[0])
    core, outer = noise_core(env["netlist"])
    levels = code_levels(band, fine, vdd)
    levels["en"] = vdd
    lines = [
        f"* {title}, {env['name']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        *core,
        "",
        f"Vdd      vdd 0 DC {vdd:.4g} AC 1",
    ]
    for net in outer:
        if net not in levels:
            raise SimulationError(f"dco port {net} has no level in the noise deck")
        lines.append(f"V{net:<8} {net}_s 0 DC {levels[net]:.4g}")
        lines.append(f"R{net:<8} {net}_s {net} {{100*res_spread}}")
    lines += ["Xtop " + " ".join(outer) + " vdd 0 noise_core", ""]
    for index, node in enumerate(forced):
        lines.append(f"Vforce{index} {node} 0 DC {points[0][node]:.6g}")
        lines.append(f"Hsense{index} sense{index} 0 Vforce{index} 1")
    per_decade, fstart, fstop = sweep
    lines += ["", ".option rshunt=1e10 method=trap", ".control", "set filetype=binary"]
    for k, point in enumerate(points):
        for index, node in enumerate(forced):
            lines.append(f"alter Vforce{index} dc = {point[node]:.6g}")
        for node in outputs:
            index = forced.index(node)
            lines.append(f"noise v(sense{index}) Vdd dec {per_decade} {fstart:.4g} {fstop:.4g} 1")
            lines.append("setplot noise1")
            lines.append(f"write {title}_b{k:02d}_o{index}.raw")
            lines.append("destroy all")
    lines += [f"echo {DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines), forced


def read_raw(path):
    """Vectors of an ngspice binary raw file, real data only."""
    import array
    if not os.path.exists(path):
        raise SimulationError(f"missing raw file {path}")
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    rows = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    if re.search(r"Flags:\s*complex", header):
        raise SimulationError(f"{path}: complex data")
    names = []
    listing = header[header.index("\nVariables:") + len("\nVariables:"):]
    for line in listing.strip().splitlines()[:count]:
        names.append(line.split()[1])
    values = array.array("d")
    values.frombytes(blob[marker + 8: marker + 8 + 8 * count * rows])
    return {name: [values[r * count + i] for r in range(rows)] for i, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Band and fine code for a target frequency
# ---------------------------------------------------------------------------

PROBE_STEP  = 4e-12
PROBE_START = 1.5e-9
PROBE_STOP  = 2.6e-9


def probe(workdir, band, fine):
    name = f"probe_b{band}_f{fine}"
    text = transient_deck(name, band, fine, PROBE_STOP, PROBE_STEP)
    data = run_transient(workdir, name, text, PROBE_STOP)
    edges = node_edges(data, corner()["vdd"], PROBE_START)
    found = period(edges, PROBE_START, PROBE_STOP)
    return 1.0 / found if found else 0.0


def own_preset(f_target, workdir):
    """Binary search over the band at mid-scale fine code, then the fine
    code from the band's two ends."""
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        freq = probe(workdir, middle, FINE_MID)
        if not freq:
            raise SimulationError(f"band {middle} does not oscillate")
        if freq < f_target:
            low = middle
        else:
            high = middle
    best = None
    for band in (low, high):
        f_low, f_high = probe(workdir, band, 0), probe(workdir, band, FINE_MAX)
        if not (f_low and f_high and f_high > f_low):
            continue
        position = (f_target - f_low) / (f_high - f_low)
        if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
            best = (band, position, f_low, f_high)
    if best is None:
        raise SimulationError("no band with a fine range around the target")
    band, position, f_low, f_high = best
    fine = int(round(min(max(position, 0.0), 1.0) * FINE_MAX))
    return {"band": band, "fine": fine, "f_hz": f_low + (f_high - f_low) * fine / FINE_MAX}


def preset(f_target, workdir):
    """The DCO bench's own preset search where it works, else a short
    search of our own."""
    try:
        import dcolib
        found = dcolib.find_preset(f_target, workdir)
        fine = min(max(int(round(found["fine"] + found.get("fine_frac", 0.0))), 0), FINE_MAX)
        estimate = f_target
        point = found.get("point") or {}
        if "f" in point and "code" in point and "kdco_hz_per_lsb" in found:
            estimate = point["f"] + (fine - point["code"]) * found["kdco_hz_per_lsb"]
        return {"band": int(found["band"]), "fine": fine, "f_hz": estimate,
                "source": "dcolib"}
    except Exception as error:  # noqa: BLE001
        print(f"note: DCO preset search failed ({error}), searching with own probes",
              file=sys.stderr)
    found = own_preset(f_target, workdir)
    found["source"] = "own"
    return found


def total_cpu():
    spent = sum(CPU_SECONDS)
    try:
        import dcolib
        spent += sum(getattr(dcolib, "CPU_SECONDS", []))
    except Exception:  # noqa: BLE001
        pass
    return spent
