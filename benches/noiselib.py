# ---------------------------------------------------------------------------
# noiselib.py          ring decks, runs and edges for the noise benches
# ---------------------------------------------------------------------------

import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import refsource  # noqa: E402
from benchlib import (BAND_BITS, BANDS, FINE_BITS, FINE_MAX, FINE_MID, RAMP, TOP,  # noqa: E402,F401
                      SimulationError, corner, crossings, mean_between, sample,
                      write_spiceinit)

T_REF      = 4e-9
REF_START  = 2e-9
REF_EDGE   = 100e-12
REF_SWING  = 0.35
EN_TIME    = 0.3e-9
DONE_MARK  = benchlib.DONE_MARK

PHASES     = [f"p{k}" for k in range(8)]
VRING      = "xtop.xdco.vring"
REG_VRING  = "xtop.vring"
RING_REG   = os.path.join(benchlib.ROOT, "benches/ring_reg.sp")

CPU_SECONDS = benchlib.CPU_SECONDS


# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------

def code_levels(band, fine, vdd):
    levels = {"pll_en": vdd, "out_en": vdd, "cnt_en": 0.0}
    for bit in range(BAND_BITS):
        levels[f"band{bit}"] = vdd * ((band >> bit) & 1)
    for bit in range(FINE_BITS):
        levels[f"fine{bit}"] = vdd * ((fine >> bit) & 1)
    return levels


def transient_drivers(band, fine, vdd, stop, whole=True, preroll=0.0):
    """Codes and enables from PWL sources behind 100 ohm, as the logic
    drives the top level. The DCO enable comes after the supply ramp, and
    pre-roll later still."""
    lines = benchlib.supply()
    pulse = refsource.reference_pwl(REF_START, stop, REF_SWING, REF_EDGE)
    lines += [f"Vref     ref_s 0 {pulse}", "Rref     ref_s ref_in {50*res_spread}"]
    levels = code_levels(band, fine, vdd)
    levels["dco_en"] = vdd
    for net, level in levels.items():
        start = preroll + EN_TIME if net == "dco_en" else 0.0
        if level and start:
            text = f"PWL(0 0 {start:.4g} 0 {start + RAMP:.4g} {level:.4g})"
        elif level:
            text = f"PWL(0 0 {RAMP:.4g} {level:.4g})"
        else:
            text = "PWL(0 0 1 0)"
        if whole or net not in ("cnt_en", "out_en"):
            lines += benchlib.driver(net, text)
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


def transient_deck(title, band, fine, stop, step, kicks=None, width=4e-12, scale=1.0,
                   whole=True, regulated=False, preroll=0.0):
    """kicks: {node: [(time, weight), ...]}, scale in coulombs a unit weight.
    whole takes the whole top level, otherwise the ring's short deck, and
    regulated the short deck of the ring on its regulator, enabled pre-roll
    after the supply."""
    env = corner()
    vdd = env["vdd"]
    whole = whole and not regulated
    ring = RING_REG if regulated else TOP if whole else benchlib.RING
    nodes = [f"v(xtop.{p})" for p in PHASES] + [f"v({REG_VRING if regulated else VRING})"]
    lines = [
        *benchlib.heading(title, env, ring),
        "",
        *transient_drivers(band, fine, vdd, stop, whole, preroll),
        "",
        *(benchlib.top_instance() if whole else benchlib.ring_instance()),
        "",
    ]
    for index, (node, series) in enumerate(sorted((kicks or {}).items())):
        lines.append(kick_source(f"Ikick{index}", node, series, width, scale))
    lines += ["", benchlib.SOLVER,
              *benchlib.transient(stop, step, f"{title}.dat", nodes + ["i(vdd)"])]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run(workdir, name, text):
    return benchlib.run(workdir, name, text)


def run_transient(workdir, name, text, stop):
    return benchlib.run_transient(workdir, name, text, stop)


def run_transients(workdir, jobs):
    """Several transients side by side, jobs as (name, text, stop). Returns
    their data in order, or raises the first failure."""
    results = benchlib.run_all(workdir, jobs, parallel=len(jobs))
    return [results[name] for name, _, _ in jobs]


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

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


# The ISF code below keeps its periods in variables named period.
period_of = period


# ---------------------------------------------------------------------------
# Noise deck at bias points
# ---------------------------------------------------------------------------
# Every forced node is held by a DC source and its current is sensed by a
# CCVS of one ohm, so each .noise output is the short-circuit noise current
# into that node (A^2/Hz read as V^2/Hz). KLU is left out because it breaks
# .noise.

def dco_ports(netlist, name="dco"):
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SimulationError(f"no {name} subcircuit in the netlist")
    return found.group(1).split()


def noise_core(netlist, regulated=False):
    """The DCO with its bias block, in a wrapper named like the top level,
    so node and device names match the transient (xtop.p0, xtop.xdco.*).
    The regulated ring's node is held as one of the forced nodes, so its
    regulator stays out, and its noise is taken on its own."""
    # The phase buffers and samplers reach the held nodes only through their
    # gates, so they are left out. Their kit cells' capacitor-only nets would
    # otherwise defeat the operating point, which .noise needs.
    if regulated:
        ports = dco_ports(netlist, "dcoreg")
        outer = [p for p in ports if p not in ("vring", "vdd", "vss") and not p.startswith("p")]
        return [
            ".subckt noise_core " + " ".join(outer) + " vdd vss",
            "Xdco " + " ".join(ports) + " dcoreg",
            "Cw_vring vring vss {1f*cap_spread*wire_scale}",
            ".ends noise_core",
        ], outer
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


def noise_deck(title, band, fine, points, outputs, sweep, regulated=False):
    """points: list of {node: volts}, one a bias point; outputs: forced
    nodes whose current is a noise output; sweep: (points a decade, fstart,
    fstop). Writes one binary raw file a bias point and output."""
    env = corner()
    vdd = env["vdd"]
    forced = sorted(points[0])
    core, outer = noise_core(env["netlist"], regulated)
    levels = code_levels(band, fine, vdd)
    levels["en"] = vdd
    lines = [
        *benchlib.heading(title, env),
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


total_cpu = benchlib.cpu_total


# ---------------------------------------------------------------------------
# Phase noise from the ISF and .noise
# ---------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so the phase noise is an estimate
# built from simulated sensitivities and device noise, after the impulse
# sensitivity function method of "A general theory of phase noise in
# electrical oscillators" (Hajimiri and Lee, IEEE JSSC, 1998).
#
# Impulse sensitivity function (ISF), in time units
#   A charge kick q into a node at phase x of the cycle advances every later
#   edge by dt, and Gamma_t(x) = dt / q (s/C). The usual normalized form is
#   Gamma(x) = 2 pi f0 q_max Gamma_t(x), with q_max = C_node * V_swing.
#   The kicks are triangular pulses from a current source, the accepted way
#   to inject charge for an ISF. Node p2 is kicked for the phase nodes, and
#   the eight-fold symmetry of the ring gives the other seven,
#   Gamma_pk(x) = Gamma_p2(x - d_k), where d_k is the delay of pk behind p2.
#   The ring supply node vring is kicked as well, and its ISF is folded onto
#   one eighth of the cycle, since every stage loads it in turn.
#
# Device noise at the bias points
#   The nodes are held at their values at N points of one cycle, and .noise
#   gives each device's noise current into every held node (white part at
#   the top frequency, flicker part at each offset). With eff_d(t) =
#   sum_n s_dn Gamma_t,n(t) sqrt(S_dn(t)) the effective ISF of device d
#   (Gamma(t) alpha(t) in the paper's terms), the single-sided PSDs give
#     white   L_d(df) = f0^2 <eff_d,white^2>   / (2 df^2)    (1/f^2)
#     flicker L_d(df) = f0^2 <eff_d,flicker>^2 / (2 df^2)    (1/f^3)
#   where <> is the mean over the cycle. Only the ISF's mean upconverts
#   flicker noise, so its sign matters. A device's current leaves one held
#   node and enters the other, so s_dn is +1 for the node that takes most
#   of its noise and -1 for any other.

KICK_NODE = "xtop.p2"
GROUPS    = ["stage_nmos", "stage_pmos", "cross", "dac", "header", "bank", "other"]


class Method:
    """Kick schedule, time step and bias points of one phase noise run."""

    def __init__(self, **changes):
        self.step         = 2.5e-12      # largest time step of both ISF runs
        self.retries      = 3
        self.step_shrink  = 0.8
        self.settle       = 2.3e-9       # first kick, after the first reference edge
        self.kick_width   = 4e-12
        self.kick_share   = 0.02         # kick charge against C_est * vdd
        self.vring_gain   = 4.0          # vring holds more charge than a phase node
        self.phase_kicks  = 24
        self.phase_stride = 7            # phase step of 7/24 cycle, prime to 24
        self.vring_kicks  = 12
        # doubled kicks on the phase grid of the p2 kicks, so they compare
        # with a measured point and not with an interpolation across an edge
        self.linear_kicks = [(KICK_NODE, 2 / 24), (KICK_NODE, 10 / 24), (KICK_NODE, 17 / 24),
                             (VRING, 0.05)]
        self.spacing      = 1.25         # least cycles between kicks
        self.before       = 0.65         # cycles measured before a kick
        self.after        = 0.6          # cycles from a kick to its measuring window
        self.bias_points  = 32
        self.sweep        = (2, 1e4, 1e9)   # .noise points a decade, start, stop
        self.whole        = True         # whole top level, or the ring's short deck
        self.regulated    = False        # the ring on its regulator, enabled pre-roll later
        self.preroll      = 0.0
        for key, value in changes.items():
            if not hasattr(self, key):
                raise AttributeError(f"no phase noise setting {key}")
            setattr(self, key, value)
        self.vring = REG_VRING if self.regulated else VRING
        self.linear_kicks = [(self.vring if node == VRING else node, phase)
                             for node, phase in self.linear_kicks]


def group_of(device):
    path = device.split(".", 1)[-1]
    parts = path.split(".")
    leaf = parts[-1]
    if "xbias" in parts:
        return "header"
    if "xdco" not in parts:
        return "other"
    if leaf.startswith("nx"):
        return "cross"
    if leaf.startswith(("nrn", "ndn", "nhold0", "ncut4")):
        return "stage_nmos"
    if leaf.startswith(("nrp", "ndp", "nhold4", "ncut0")):
        return "stage_pmos"
    if leaf.startswith(("ncs", "nds", "nrep", "nmir", "ndio", "nfp", "nfn")):
        return "dac"
    if leaf.startswith(("nhead", "ntail")):
        return "header"
    if leaf.startswith(("nsb", "nbp", "nbn")):
        return "bank"
    return "other"


# Kick schedule
# Kick times step through the cycle from an arbitrary origin, and each
# kick's phase is measured afterwards from the kicked run's own edges. The
# sampler decisions at every reference edge disturb the ring a little, and
# by a slightly different amount once its phase has moved, so no kick is
# measured across a reference edge.

def reference_edges(stop):
    edges, when = [], REF_START
    while when < stop + 1e-9:
        edges.append(when)
        when += T_REF / 2
    return edges


def schedule(period, method):
    """Kick positions in cycles. Each step is a whole number of cycles plus
    a fraction prime to the kick count, so the phases fall on an even grid,
    and a slot near a reference edge moves on by whole cycles."""
    m = method
    guard = reference_edges(m.settle + 60e-9)

    def clear(position):
        when = position * period
        return all(not (when - m.before * period - 0.15e-9 <= edge
                        <= when + (m.spacing + 0.2) * period + 0.1e-9) for edge in guard)

    kicks = []
    position = math.ceil(m.settle / period)

    def place(node, scale, step):
        nonlocal position
        position += step
        while not clear(position):
            position += 1
        kicks.append({"node": node, "time": position * period, "scale": scale})

    for j in range(m.phase_kicks):
        place(KICK_NODE, 1.0, 0.0 if j == 0 else 1 + m.phase_stride / m.phase_kicks)
    for j in range(m.vring_kicks):
        place(m.vring, m.vring_gain, 1 + 2 / 8 + 1 / (8 * m.vring_kicks))
    for node, phase in m.linear_kicks:
        gain = 2.0 * (m.vring_gain if node in (VRING, REG_VRING) else 1.0)
        step = (phase - position) % 1.0
        while step < m.spacing:
            step += 1.0
        place(node, gain, step)
    stop = kicks[-1]["time"] + (m.spacing + 0.4) * period
    return kicks, stop


# ISF from the kicked and reference runs

def offsets(reference, kicked):
    """(time, kicked minus reference) for every matched edge."""
    pairs = []
    for key, ref_times in reference.items():
        kick_times = kicked[key]
        j = 0
        for t in ref_times:
            while j < len(kick_times) - 1 and kick_times[j] < t - 60e-12:
                j += 1
            if j < len(kick_times) and abs(kick_times[j] - t) < 60e-12:
                pairs.append((t, kick_times[j] - t))
    pairs.sort()
    return pairs


def window_mean(pairs, begin, end):
    inside = [o for t, o in pairs if begin <= t < end]
    if len(inside) < 4:
        raise SimulationError(f"too few edges between {begin:.4g} and {end:.4g}")
    return sum(inside) / len(inside)


def measure_isf(kicks, charge, period, ref_data, kick_data, vdd, method):
    m = method
    ref_edges = node_edges(ref_data, vdd, 1.5e-9)
    kick_edges = node_edges(kick_data, vdd, 1.5e-9)
    pairs = offsets(ref_edges, kick_edges)
    rising_p2 = kick_edges[("p2", True)]
    results = []
    for index, kick in enumerate(kicks):
        when = kick["time"]
        following = kicks[index + 1]["time"] if index + 1 < len(kicks) else when + 2 * period
        before = window_mean(pairs, when - m.before * period, when)
        after = window_mean(pairs, when + m.after * period,
                            min(following, when + (m.spacing + 0.2) * period))
        advance = before - after
        centre = when + m.kick_width / 2
        last_rise = max(t for t in rising_p2 if t <= centre)
        phase = ((centre - last_rise) / period) % 1.0
        q = charge * kick["scale"]
        results.append({"node": kick["node"], "phase": phase, "q": q, "scale": kick["scale"],
                        "advance": advance, "gamma_t": advance / q, "time": when})

    # node capacitance from the step a kick leaves on p2
    caps = []
    wave_ref, wave_kick = ref_data[f"v({KICK_NODE})"], kick_data[f"v({KICK_NODE})"]
    for row in results:
        if row["node"] != KICK_NODE:
            continue
        end = row["time"] + m.kick_width
        step = (sample(kick_data["time"], wave_kick, end)
                - sample(ref_data["time"], wave_ref, end))
        if step > 0:
            caps.append(row["q"] / step)
    if not caps:
        raise SimulationError("no kick step on the kicked node")
    caps.sort()
    return results, caps[len(caps) // 2]


def isf_pair(band, fine, series, kicks, stop, step, period, workdir, vdd, method, current=None):
    """Reference and kicked runs at one largest step. The kick charge comes
    from the ring's switched charge. Given the supply current (A) of an
    earlier run at the same code, both runs go side by side, otherwise the
    reference run sets it first."""
    m = method

    def kick_charge(supply):
        # A wider ring gets a larger kick. The whole supply current
        # overstates the switched charge a little.
        c_estimate = supply * period / (8 * vdd)
        return m.kick_share * c_estimate * vdd

    reference = transient_deck("isf_reference", band, fine, stop, step, series, m.kick_width, 0.0,
                               m.whole, m.regulated, m.preroll)
    if current is None:
        ref_data = run_transient(workdir, "isf_reference", reference, stop)
    else:
        charge = kick_charge(current)
        kicked = transient_deck("isf_kicked", band, fine, stop, step, series, m.kick_width, charge,
                                m.whole, m.regulated, m.preroll)
        ref_data, kick_data = run_transients(workdir, [("isf_reference", reference, stop),
                                                       ("isf_kicked", kicked, stop)])
    ref_edges = node_edges(ref_data, vdd, 1.5e-9)
    measured = period_of(ref_edges, m.settle, stop)
    if not measured:
        raise SimulationError("the ring does not oscillate")
    if abs(measured - period) > 0.02 * period:
        raise SimulationError(
            f"ring at {1e-9 / measured:.4f} GHz, too far from the preset's "
            f"{1e-9 / period:.4f} GHz for the kick schedule")
    period = measured
    cycles = int((stop - m.settle) / period)
    supply = -mean_between(ref_data["time"], ref_data["i(vdd)"], m.settle,
                           m.settle + cycles * period)
    if current is None:
        charge = kick_charge(supply)
        kicked = transient_deck("isf_kicked", band, fine, stop, step, series, m.kick_width, charge,
                                m.whole, m.regulated, m.preroll)
        kick_data = run_transient(workdir, "isf_kicked", kicked, stop)
    rows, c_node = measure_isf(kicks, charge, period, ref_data, kick_data, vdd, m)
    return ref_data, kick_data, (ref_edges, period, supply * vdd, charge, rows, c_node)


def periodic(points, span):
    """Linear interpolation of (x, y) samples periodic in span."""
    points = sorted((x % span, y) for x, y in points)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    xs = [xs[-1] - span] + xs + [xs[0] + span]
    ys = [ys[-1]] + ys + [ys[0]]

    def value(x):
        x %= span
        for i in range(1, len(xs)):
            if x <= xs[i]:
                fraction = (x - xs[i - 1]) / (xs[i] - xs[i - 1]) if xs[i] > xs[i - 1] else 0.0
                return ys[i - 1] + fraction * (ys[i] - ys[i - 1])
        return ys[-1]
    return value


# Noise at the bias points

def bias_points(ref_data, ref_edges, period, vdd, method):
    """Node voltages at even phases of one cycle away from the reference
    edges, phase 0 at a rising edge of p2."""
    guard = reference_edges(ref_data["time"][-1])
    start = None
    for t in ref_edges[("p2", True)]:
        if t > method.settle and all(not (t - 0.1e-9 <= e <= t + period + 0.2e-9) for e in guard):
            start = t
            break
    if start is None:
        raise SimulationError("no quiet cycle for the bias points")
    nodes = [f"xtop.{p}" for p in PHASES] + [method.vring]
    points, phases = [], []
    count = method.bias_points
    for k in range(count):
        when = start + k * period / count
        points.append({n: sample(ref_data["time"], ref_data[f"v({n})"], when) for n in nodes})
        phases.append(k / count)
    return points, phases, nodes


def read_noise(workdir, title, forced, count):
    """{device: {node: {"white": psd, "flicker": [psd at each frequency]}}}
    for every bias point, and the frequencies."""
    table = []
    frequencies = None
    for k in range(count):
        point = {}
        for index, node in enumerate(forced):
            path = os.path.join(workdir, f"{title}_b{k:02d}_o{index}.raw")
            data = read_raw(path)
            os.remove(path)
            frequencies = data["frequency"]
            for name in data:
                if not (name.startswith("onoise_") and name + "_1overf" in data):
                    continue
                total = data[name]
                flicker = data[name + "_1overf"]
                white = max(total[-1] ** 2 - flicker[-1] ** 2, 0.0)
                entry = point.setdefault(name[len("onoise_"):], {})
                entry[node] = {"white": white, "flicker": [v * v for v in flicker]}
        table.append(point)
    return table, frequencies


# Combination

def combine(table, phases, gammas, frequencies, f0):
    """Phase noise of every device at every frequency point, (white,
    flicker) in 1/Hz, from the ISF-weighted noise at the bias points."""
    devices = sorted(table[0])
    result = {}
    for device in devices:
        nodes = sorted(table[0][device])
        weight = {n: sum(point[device][n]["white"] + point[device][n]["flicker"][-1]
                         for point in table) for n in nodes}
        main = max(nodes, key=lambda n: weight[n])
        if weight[main] <= 0.0:
            continue
        sign = {n: (1.0 if n == main else -1.0) for n in nodes if weight[n] > 1e-6 * weight[main]}

        white_sq = 0.0
        flicker_mean = [0.0] * len(frequencies)
        for point, x in zip(table, phases):
            eff_white = sum(s * gammas[n](x) * math.sqrt(point[device][n]["white"])
                            for n, s in sign.items())
            white_sq += eff_white ** 2
            for i in range(len(frequencies)):
                flicker_mean[i] += sum(s * gammas[n](x) * math.sqrt(point[device][n]["flicker"][i])
                                       for n, s in sign.items())
        white_sq /= len(table)
        flicker_mean = [v / len(table) for v in flicker_mean]
        result[device] = [(f0 ** 2 * white_sq / (2 * f ** 2),
                           f0 ** 2 * m ** 2 / (2 * f ** 2))
                          for f, m in zip(frequencies, flicker_mean)]
    return result


def dbc(value):
    return 10 * math.log10(value) if value > 0 else float("-inf")


def interpolate_loglog(frequencies, values, f):
    for i in range(1, len(frequencies)):
        if frequencies[i - 1] <= f * 1.0000001 and f <= frequencies[i] * 1.0000001:
            a, b = frequencies[i - 1], frequencies[i]
            fraction = math.log(f / a) / math.log(b / a)
            return math.exp(math.log(values[i - 1]) + fraction
                            * (math.log(values[i]) - math.log(values[i - 1])))
    raise ValueError(f"{f} outside the noise sweep")


# Whole method

def phase_noise(band, fine, f_hz, workdir, vdd, method, current=None):
    """Phase noise of the ring at one code. Writes isf.csv and
    noise_by_source.csv into workdir and returns the figures, the noise of
    every group as (white, flicker) at each frequency, and the frequencies."""
    m = method
    period = 1.0 / f_hz
    kicks, stop = schedule(period, m)
    series = {}
    for kick in kicks:
        series.setdefault(kick["node"], []).append((kick["time"], kick["scale"]))

    # Reference and kicked runs share one largest step. A collapse of either
    # restarts the pair at a smaller step, as the loop bench does.
    step = m.step
    notes = []
    for attempt in range(m.retries):
        try:
            ref_data, _, figures = isf_pair(band, fine, series, kicks, stop, step, period,
                                            workdir, vdd, m, current)
            break
        except SimulationError as error:
            if not isinstance(error, benchlib.Collapse) or attempt == m.retries - 1:
                raise
            notes.append(f"{error}; retrying at {step * m.step_shrink * 1e12:.2f} ps")
            step *= m.step_shrink
    ref_edges, period, power, charge, rows, c_node = figures
    f0 = 1.0 / period

    # ISF of p2 and vring, and the linearity check by doubled kicks
    main_p2 = [r for r in rows if r["node"] == KICK_NODE and r["scale"] == 1.0]
    main_vr = [r for r in rows if r["node"] == m.vring and r["scale"] == m.vring_gain]
    gamma_p2 = periodic([(r["phase"], r["gamma_t"]) for r in main_p2], 1.0)
    gamma_vr = periodic([(r["phase"] % 0.125, r["gamma_t"]) for r in main_vr], 0.125)
    peak_p2 = max(abs(r["gamma_t"]) for r in main_p2)
    peak_vr = max(abs(r["gamma_t"]) for r in main_vr)
    deviations = []
    for r in rows:
        if r["node"] == KICK_NODE and r["scale"] == 2.0:
            deviations.append(abs(r["gamma_t"] - gamma_p2(r["phase"])) / peak_p2)
        if r["node"] == m.vring and r["scale"] == 2.0 * m.vring_gain:
            deviations.append(abs(r["gamma_t"] - gamma_vr(r["phase"])) / peak_vr)
    linearity = 100.0 * max(deviations) if deviations else None

    swing = max(ref_data[f"v({KICK_NODE})"][-2000:]) - min(ref_data[f"v({KICK_NODE})"][-2000:])
    q_max = c_node * swing
    normal = [2 * math.pi * f0 * q_max * r["gamma_t"] for r in main_p2]
    isf_dc = sum(normal) / len(normal)
    isf_rms = math.sqrt(sum(g * g for g in normal) / len(normal))

    # ISF of every held node, by the ring's symmetry
    p2_rise = ref_edges[("p2", True)]
    gammas = {m.vring: gamma_vr}
    for phase in PHASES:
        rises = ref_edges[(phase, True)]
        anchor = next(t for t in p2_rise if t > m.settle)
        follower = next(t for t in rises if t >= anchor)
        delay = ((follower - anchor) / period) % 1.0
        gammas[f"xtop.{phase}"] = (lambda d: (lambda x: gamma_p2(x - d)))(delay)

    with open(os.path.join(workdir, "isf.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase", "charge_c", "advance_s", "gamma_s_per_c", "gamma"])
        for r in rows:
            writer.writerow([r["node"], f"{r['phase']:.5f}", f"{r['q']:.4e}",
                             f"{r['advance']:.4e}", f"{r['gamma_t']:.5e}",
                             f"{2 * math.pi * f0 * q_max * r['gamma_t']:.5f}"])

    # .noise at the bias points
    points, phases, nodes = bias_points(ref_data, ref_edges, period, vdd, m)
    try:
        text, forced = noise_deck("bias", band, fine, points, nodes, m.sweep, m.regulated)
        run(workdir, "bias", text)
        table, frequencies = read_noise(workdir, "bias", forced, len(points))
    except (SimulationError, OSError, KeyError, ValueError) as error:
        raise SimulationError(f"noise at the bias points: {error}") from error
    if not table[0]:
        raise SimulationError("no device noise in the .noise output")

    # phase noise by group
    contributions = combine(table, phases, gammas, frequencies, f0)
    offsets_hz = [f for f in frequencies if 1e4 * 0.999 <= f <= 1e8 * 1.001]
    by_group = {g: [[0.0, 0.0] for _ in frequencies] for g in GROUPS}
    for device, values in contributions.items():
        group = group_of(device)
        for i, (white, flicker) in enumerate(values):
            by_group[group][i][0] += white
            by_group[group][i][1] += flicker
    totals = {g: [w + f for w, f in by_group[g]] for g in GROUPS}
    total = [sum(totals[g][i] for g in GROUPS) for i in range(len(frequencies))]
    if any(v <= 0 or math.isnan(v) for v in total):
        raise SimulationError("phase noise could not be formed")

    with open(os.path.join(workdir, "noise_by_source.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "total_dbc"] + [f"{g}_dbc" for g in GROUPS])
        for i, f in enumerate(frequencies):
            if f in offsets_hz:
                writer.writerow([f"{f:.6g}", f"{dbc(total[i]):.2f}"]
                                + [f"{dbc(totals[g][i]):.2f}" for g in GROUPS])

    return {"f0": f0, "power": power, "charge": charge, "c_node": c_node, "step": step,
            "rows": rows, "isf_dc": isf_dc, "isf_rms": isf_rms, "linearity": linearity,
            "bias_points": len(points), "frequencies": frequencies, "total": total,
            "totals": totals, "by_group": by_group, "notes": notes}
