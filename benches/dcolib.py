# ---------------------------------------------------------------------------
# dcolib.py            DCO deck writer, runner and measurements
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from benchlib import (BAND_BITS, BANDS, FINE_BITS, FINE_MAX, FINE_MID, RAMP, TOP,  # noqa: E402,F401
                      SimulationError, corner, write_spiceinit)

T_REF      = 4e-9
REF_START  = 2e-9            # first rising edge of ref_in
REF_EDGE   = 100e-12         # ref_in 10-90 % edge, as the loop drives it
REF_SWING  = 0.35
EDGE       = 20e-12          # code and enable source edges
EN_TIME    = 0.3e-9
START      = 1.0e-9          # ring start after the enable
SETTLE     = 0.6e-9          # code change to measuring window
PROBE_END  = 2.8e-9          # stop of a one-code probe run
STEP       = 4e-12           # largest time step at every corner
GRID_STEP  = 2e-12           # time step limit around each rising reference edge
GRID_BEGIN = -20e-12
GRID_END   = 160e-12
KDCO_SPAN  = 16

# Every DCO run takes the ring's short deck (benches/ring.sp), which drops
# the counter and the output buffer. At band 111 and fine 139, 155 and 171
# at tt, in the preset search's point run, it ran 31 to 38 kHz (8 ppm)
# faster than the whole top level, with a DCO gain of 1.25991 against
# 1.26006 MHz a code and the same receiver delay within 0.001 ps.
# DCO_DECK=whole runs the whole top level instead, and DCO_DECK=regulated
# the ring on its regulator (benches/ring_reg.sp).
DECKS      = ("short", "whole", "regulated")
DECK       = os.environ.get("DCO_DECK", "short")
WHOLE      = DECK == "whole"
REGULATED  = DECK == "regulated"
RING_REG   = os.path.join(benchlib.ROOT, "benches/ring_reg.sp")

# On the regulated ring pll_en rises with the supply and dco_en PREROLL later,
# 32 reference cycles as the sequencer waits. The regulator's tail and DAC
# biases charge their filters within its start pulse, about 40 ns at tt,
# and a ring enabled 24 ns after pll_en started on a node 60 mV low that
# crept up for 20 ns. Every plan of that deck is shifted by PREROLL.
PREROLL    = 128e-9

CPU_SECONDS = benchlib.CPU_SECONDS
DONE_MARK  = benchlib.DONE_MARK


# ---------------------------------------------------------------------------
# Code plans
# ---------------------------------------------------------------------------
# A plan is a list of steps (band, fine, enabled, cycles). Codes change half
# a reference cycle after a rising edge of ref_in, so every measuring window
# holds a sampler decision, as in the loop. The first step also carries the
# enable and the ring start.

def change_time(index, preroll=0.0):
    return preroll + REF_START + (index + 0.5) * T_REF


class Plan:
    """pre-roll delays the enable and every change, settle is the wait from a
    change to its window, start the wait from the enable, and enable_ramp
    the 0-100 % ramp of dco_en's source. A step of several cycles is
    measured in its last cycle, or over all of them with whole_steps."""

    def __init__(self, steps, stop=None, preroll=0.0, settle=SETTLE, start=START,
                 enable_ramp=EDGE, whole_steps=False):
        self.steps = []
        self.windows = []
        self.preroll = preroll
        self.enable_ramp = enable_ramp
        slot = 0
        for band, fine, enabled, cycles in steps:
            begin = 0.0 if slot == 0 else change_time(slot - 1, preroll)
            slot += cycles
            end = change_time(slot - 1, preroll)
            if cycles > 1 and not whole_steps:
                measure = end - T_REF + settle
            elif begin == 0.0:
                measure = preroll + EN_TIME + start
            else:
                measure = begin + settle
            # supply current over the last whole cycle where there is one
            whole = end - T_REF if cycles > 1 else measure
            self.steps.append((begin, band, fine, enabled))
            self.windows.append((band, fine, enabled, measure, end, whole))
        self.stop = self.windows[-1][4] if stop is None else stop
        if stop is not None:
            band, fine, enabled, measure, _, whole = self.windows[-1]
            self.windows[-1] = (band, fine, enabled, measure, stop, whole)

    def levels(self, value_of, delay=0.0, first_edge=EDGE):
        """PWL text of one source, value_of(band, fine, enabled) in volts.
        With a delay the source starts at 0 V and takes its first value then,
        over first_edge."""
        points = [(0.0, 0.0)] if delay else []
        level = 0.0 if delay else None
        for index, (begin, band, fine, enabled) in enumerate(self.steps):
            value = value_of(band, fine, enabled)
            begin = max(begin, delay)
            edge = first_edge if delay and index == 0 else EDGE
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points.append((begin, level))
                points.append((begin + edge, value))
            level = value
        points.append((self.stop + 1e-9, level))
        return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def drivers(plan, vdd, whole):
    """Every port from a PWL source behind 100 ohm into its wire, as the
    logic's outputs drive the top level in the loop."""
    sources = [("dco_en", lambda b, f, e: vdd if e else 0.0)]
    for bit in range(BAND_BITS - 1, -1, -1):
        sources.append((f"band{bit}", lambda b, f, e, bit=bit: vdd * ((b >> bit) & 1)))
    for bit in range(FINE_BITS - 1, -1, -1):
        sources.append((f"fine{bit}", lambda b, f, e, bit=bit: vdd * ((f >> bit) & 1)))

    lines = []
    for net, value_of in sources:
        if net == "dco_en":
            levels = plan.levels(value_of, plan.preroll + EN_TIME, plan.enable_ramp)
        else:
            levels = plan.levels(value_of)
        lines += benchlib.driver(net, "PWL(" + levels + ")")
    enables = (("pll_en", "{vdd}"), ("out_en", "{vdd}"), ("cnt_en", "0")) if whole else \
        (("pll_en", "{vdd}"),)
    for net, level in enables:
        lines += benchlib.driver(net, f"PWL(0 0 {RAMP:.4g} {level})")
    return lines


def edge_grid(stop):
    """Breakpoints every GRID_STEP around each rising reference edge, on a
    source that drives only its own resistor."""
    times = []
    edge = REF_START - REF_EDGE / 2 / 0.8
    while edge < stop:
        time = edge + GRID_BEGIN
        while time <= edge + GRID_END:
            times.append(time)
            time += GRID_STEP
        edge += T_REF
    lines = ["* The receiver's edge fires the eight samplers within a few ps at ff.",
             "* A 4 ps step across it fails Newton, and the step then collapses for",
             "* good, so the step is held at 2 ps there by these breakpoints.",
             "Vgrid    grid 0 PWL("]
    for index in range(0, len(times), 8):
        lines.append("+ " + " ".join(f"{t:.6g} 0" for t in times[index:index + 8]))
    lines += ["+ )", "Rgrid    grid 0 1k"]
    return lines


def reference():
    pulse = (f"PULSE(0 {REF_SWING} {REF_START - REF_EDGE / 2 / 0.8:.6g} {REF_EDGE / 0.8:.6g} "
             f"{REF_EDGE / 0.8:.6g} {T_REF / 2 - REF_EDGE / 0.8:.6g} {T_REF:.6g})")
    return ["* reference from 50 ohm",
            f"Vref     ref_s 0 {pulse}",
            "Rref     ref_s ref_in {50*res_spread}"]


def deck(title, plan, extra=(), whole=None, regulated=None, supply=None):
    """extra: further vectors to save and write, after the phases. whole
    takes the whole top level in place of the ring's short deck, regulated
    the ring on its regulator, with its meters saved. supply: (time, offset
    from vdd) points after the ramp, none for a steady supply."""
    whole = WHOLE if whole is None else whole
    regulated = REGULATED if regulated is None else regulated
    env = corner()
    vdd = env["vdd"]
    saves = [f"v(xtop.p{k})" for k in range(8)] + list(extra) + ["i(vdd)"]
    if regulated:
        ring = metered_ring(env)
        saves += REGULATED_SAVES
    else:
        ring = TOP if whole else benchlib.RING
    lines = [
        *benchlib.heading(title, env, ring),
        "",
        *(supply_steps(supply, vdd) if supply else benchlib.supply()),
        "",
        *reference(),
        "",
        "* enables and codes",
        *drivers(plan, vdd, whole),
        "",
        *edge_grid(plan.stop),
        "",
        *(benchlib.top_instance() if whole else benchlib.ring_instance()),
        "",
        benchlib.SOLVER,
        *benchlib.transient(plan.stop, STEP, title.replace(" ", "_") + ".dat", saves),
    ]
    return "\n".join(lines)


def supply_steps(points, vdd):
    """The supply ramp to the first point's level, then a SUPPLY_EDGE step
    to each later level. points: (time, offset from vdd in volts)."""
    wave = [(0.0, 0.0), (RAMP, vdd + points[0][1])]
    level = points[0][1]
    for time, offset in points[1:]:
        if time <= wave[-1][0]:
            raise SimulationError("supply steps out of order")
        wave += [(time, vdd + level), (time + SUPPLY_EDGE, vdd + offset)]
        level = offset
    return ["Vdd      vdd 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in wave) + ")"]


# ---------------------------------------------------------------------------
# Meters of the regulated ring
# ---------------------------------------------------------------------------
# The bench writes its own copy of ring_reg.sp with a 0 V source in series
# with each supply pin of the reference, the regulator and the ring, and
# with the ring's pin on the regulated node, so their currents can be saved.

METERS = (("xvref", "vdd", "vm_vref"), ("xldo", "vdd", "vm_ldo"),
          ("xdco", "vdd", "vm_dco"), ("xdco", "vring", "vm_ring"))
REGULATED_SAVES = ["v(xtop.vring)"] + [f"i(v.xtop.{meter})" for _, _, meter in METERS]
METERED_RING = "ring_reg_metered.sp"


def cards(text):
    """SPICE cards of a text, continuation lines joined, comments kept as
    they are."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subckt_ports(netlist_text, name):
    for card in cards(netlist_text):
        fields = card.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise SimulationError(f"no subcircuit {name} in the netlist")


def metered_text(ring_text, netlist_text):
    out = []
    placed = set()
    for card in cards(ring_text):
        fields = card.split()
        instance = fields[0].lower() if fields else ""
        wanted = [(port, meter) for name, port, meter in METERS if name == instance]
        if not wanted:
            out.append(card)
            continue
        if instance in placed:
            raise SimulationError(f"ring_reg.sp holds {instance} twice")
        placed.add(instance)
        nodes, model = fields[1:-1], fields[-1].lower()
        ports = subckt_ports(netlist_text, model)
        if len(ports) != len(nodes):
            raise SimulationError(f"{instance} has {len(nodes)} nodes for {len(ports)} ports")
        meters = []
        for port, meter in wanted:
            if port not in ports:
                raise SimulationError(f"{model} has no port {port}")
            index = ports.index(port)
            node = nodes[index]
            nodes[index] = f"{node}_{meter}"
            meters.append(f"{meter.capitalize():<8} {node} {node}_{meter} 0")
        out.append(" ".join([fields[0]] + nodes + [fields[-1]]))
        out += meters
    missing = {name for name, _, _ in METERS} - placed
    if missing:
        raise SimulationError(f"ring_reg.sp lacks {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def metered_ring(env):
    """Writes the metered copy in the corner's folder, whole and only when
    it changes, since decks of one folder run side by side."""
    with open(RING_REG) as handle:
        ring_text = handle.read()
    with open(env["netlist"]) as handle:
        netlist_text = handle.read()
    text = metered_text(ring_text, netlist_text)
    path = os.path.join(env["dir"], METERED_RING)
    if os.path.exists(path):
        with open(path) as handle:
            if handle.read() == text:
                return path
    scratch = path + ".new"
    with open(scratch, "w") as handle:
        handle.write(text)
    os.replace(scratch, path)
    return path


# ---------------------------------------------------------------------------
# Timed decks
# ---------------------------------------------------------------------------
# A schedule is a list of segments (time, band, fine, supply offset), the
# first at time 0. Codes change with EDGE, the supply with SUPPLY_EDGE, and
# dco_en rises once from EN_TIME with the given 10-90 % edge. The whole top
# level takes the supply, as it would on a chip, and the code sources keep
# their nominal levels into the kit buffers.

SUPPLY_EDGE = 50e-12


def timed_deck(title, schedule, stop, enable_edge=EDGE, extra=(), step=STEP):
    env = corner()
    vdd = env["vdd"]

    def points(value_of, edge):
        found = []
        level = None
        for time, band, fine, offset in schedule:
            value = value_of(band, fine, offset)
            if level is None:
                found.append((0.0, value))
            elif value != level:
                found += [(time, level), (time + edge, value)]
            level = value
        found.append((stop + 1e-9, level))
        return found

    def wave(value_of, edge):
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points(value_of, edge)) + ")"

    # supply ramp first, then the steps
    supply = points(lambda b, f, o: vdd + o, SUPPLY_EDGE)
    supply = [(0.0, 0.0), (RAMP, supply[0][1])] + supply[1:]
    ramp = enable_edge / 0.8
    lines = ["Vdd      vdd 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in supply) + ")",
             "",
             *reference(),
             "",
             "* enables and codes"]
    lines += benchlib.driver("dco_en", f"PWL(0 0 {EN_TIME:.6g} 0 {EN_TIME + ramp:.6g} {vdd:.4g})")
    for bit in range(BAND_BITS - 1, -1, -1):
        lines += benchlib.driver(f"band{bit}", wave(
            lambda b, f, o, bit=bit: vdd * ((b >> bit) & 1), EDGE))
    for bit in range(FINE_BITS - 1, -1, -1):
        lines += benchlib.driver(f"fine{bit}", wave(
            lambda b, f, o, bit=bit: vdd * ((f >> bit) & 1), EDGE))
    for net, level in (("pll_en", "{vdd}"), ("out_en", "{vdd}"), ("cnt_en", "0")):
        lines += benchlib.driver(net, f"PWL(0 0 {RAMP:.4g} {level})")
    saves = [f"v(xtop.p{k})" for k in range(8)] + list(extra) + ["i(vdd)"]
    return "\n".join([
        *benchlib.heading(title, env, TOP),
        "",
        *lines,
        "",
        *edge_grid(stop),
        "",
        *benchlib.top_instance(),
        "",
        benchlib.SOLVER,
        *benchlib.transient(stop, step, title + ".dat", saves),
    ])


# ---------------------------------------------------------------------------
# Start at the top band
# ---------------------------------------------------------------------------
# The ring is enabled from its held state with a slow edge on dco_en, which
# reaches the DCO through the top level's kit buffer. The hold devices'
# gates are saved, so the release of p0 and p4 can be timed even when the
# ring latches.

START_EDGE   = 200e-12       # dco_en 10-90 % edge
START_STOP   = 2.45e-9
START_CYCLES = 4
RELEASE_P0   = "xtop.xdco.enb"
RELEASE_P4   = "xtop.xdco.ent"


def start_deck(title, band, fine, step=STEP):
    return timed_deck(title, [(0.0, band, fine, 0.0)], START_STOP, START_EDGE,
                      [f"v({RELEASE_P0})", f"v({RELEASE_P4})", "v(dco_en)"], step)


def full_swing_edges(time, wave, vdd):
    """Rising mid-rail crossings of a node that came from below 10 % of the
    supply and goes on past 90 % before it falls again."""
    edges = []
    low_seen = False
    pending = None
    for i in range(1, len(time)):
        value = wave[i]
        if value < 0.1 * vdd:
            low_seen = True
            pending = None
        if wave[i - 1] < vdd / 2 <= value and low_seen:
            share = (vdd / 2 - wave[i - 1]) / (value - wave[i - 1])
            pending = time[i - 1] + share * (time[i] - time[i - 1])
            low_seen = False
        if pending is not None and value > 0.9 * vdd:
            edges.append(pending)
            pending = None
    return edges


def start_figures(data, vdd, cycles=START_CYCLES, after=EN_TIME, swing=None):
    """Enable midpoint, release times of p0 and p4 (the mid-rail crossing of
    each hold gate) and the p0 edge that closes the given number of
    consecutive full-swing cycles in the order p0 to p7. That edge is None
    when the ring latches or is still starting at the end of the run. after
    is the start of dco_en's edge, and swing the ring's supply where it is
    not vdd."""
    time = data["time"]

    def after_enable(wave, rising=True):
        return [t for t in benchlib.crossings(time, wave, vdd / 2, rising) if t > after]

    enable = after_enable(data["v(dco_en)"])
    release_p4 = after_enable(data[f"v({RELEASE_P4})"])
    release_p0 = after_enable(data[f"v({RELEASE_P0})"], rising=False)
    if not enable or not release_p4 or not release_p0:
        raise SimulationError("the enable never reached the hold devices")
    edges = sorted((t, k) for k in range(8)
                   for t in full_swing_edges(time, data[f"v(xtop.p{k})"], swing or vdd)
                   if t > enable[0])
    done = None
    started, count, expected = False, 0, 0
    for t, k in edges:
        if not started:
            started, count, expected = k == 0, 0, 1
            continue
        if k != expected:
            started, count, expected = k == 0, 0, 1
            continue
        if k == 0:
            count += 1
            if count == cycles:
                done = t
                break
        expected = (k + 1) % 8
    last = {k: data[f"v(xtop.p{k})"][-1] for k in (0, 4)}
    return {"enable": enable[0], "release_p0": release_p0[0], "release_p4": release_p4[0],
            "done": done, "edges": len(edges), "end_p0": last[0], "end_p4": last[4]}


def run_all(workdir, jobs, parallel=2):
    return benchlib.run_all(workdir, jobs, parallel)


# ---------------------------------------------------------------------------
# Shared pre-roll
# ---------------------------------------------------------------------------
# Decks that run alike up to a split, with the same supply, enables and
# first codes, need that stretch simulated once. One run takes it to the
# split and writes every node voltage there. Each deck then starts at the
# split, its sources and breakpoints moved back by it and its times moved
# forward again when read, from an operating point with every node held at
# those voltages, which leaves only the devices' internal nodes to solve.
# Without uic, because those internal nodes take no initial condition and
# would start at 0 V. The split lies half way through the low half of a
# reference cycle, before the ring's enable, so no node is switching.

def split_time(preroll):
    """The last instant at or before pre-roll a quarter of a reference cycle
    ahead of a rising edge of ref_in."""
    cycles = math.floor((preroll - REF_START + T_REF / 4) / T_REF)
    split = REF_START + cycles * T_REF - T_REF / 4
    if split <= REF_START:
        raise SimulationError("no reference cycle ends before the pre-roll does")
    return split


def source_points(card):
    """(head, kind, arguments) of a PWL or PULSE source card, or None for
    a card that is neither."""
    fields = card.split()
    if not fields or fields[0][0].upper() != "V" or "(" not in card:
        return None
    for kind in ("PWL", "PULSE"):
        at = card.upper().find(kind + "(")
        if at > 0 and card.rstrip().endswith(")"):
            return card[:at], kind, card[at + len(kind) + 1:].rstrip()[:-1].split()
    raise SimulationError(f"cannot move the source {fields[0]} in time")


def moved_source(card, split):
    """A PWL or PULSE card with split taken off its times. The level at the
    split must be held there, not ramping."""
    found = source_points(card)
    if found is None:
        return card
    head, kind, args = found
    name = card.split()[0]
    if kind == "PULSE":
        low, high, delay, rise, fall, width, period = args
        delay, rise, fall, width, period = (float(v) for v in (delay, rise, fall, width, period))
        if split < delay:
            return f"{head}PULSE({low} {high} {delay - split:.6g} {rise:.6g} {fall:.6g} " \
                   f"{width:.6g} {period:.6g})"
        phase = (split - delay) % period
        if phase < rise + width + fall:
            raise SimulationError(f"{name} is not low at the split")
        return f"{head}PULSE({low} {high} {period - phase:.6g} {rise:.6g} {fall:.6g} " \
               f"{width:.6g} {period:.6g})"
    if len(args) % 2:
        raise SimulationError(f"{name} has an odd PWL list")
    points = [(float(args[i]), args[i + 1]) for i in range(0, len(args), 2)]
    before = [point for point in points if point[0] <= split]
    after = [point for point in points if point[0] > split]
    if not before:
        raise SimulationError(f"{name} starts after the split")
    level = before[-1][1]
    if after and after[0][1] != level:
        raise SimulationError(f"{name} is ramping across the split")
    moved = [(0.0, level)] + [(time - split, value) for time, value in after]
    return f"{head}PWL(" + " ".join(f"{time:.6g} {value}" for time, value in moved) + ")"


def held_source(card, split):
    """A card as it runs up to the split: PWL points past it left out."""
    found = source_points(card)
    if found is None or found[1] != "PWL":
        return card
    head, _, args = found
    points = [(args[i], args[i + 1]) for i in range(0, len(args), 2)
              if float(args[i]) <= split]
    return f"{head}PWL(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def body(text):
    """A deck's cards from its second up to its control block."""
    found = cards(text)
    end = next(i for i, card in enumerate(found) if card.startswith(".save"))
    return found[1:end]


def preroll_of(text, split):
    """What a deck runs up to the split, to compare decks that share it."""
    return [held_source(card, split) for card in body(text) if not card.startswith("*")]


def preroll_deck(title, text, split):
    """The deck run to the split, every node voltage written there."""
    lines = [f"* {title}", *body(text), "",
             ".control",
             f"tran 1p {split:.6g} {split - 0.05e-9:.6g} {STEP:.4g} uic",
             "set filetype=ascii",
             f"write {title}.raw",
             f"echo {benchlib.DONE_MARK}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def read_state(path):
    """Node voltages at the last point of an ASCII raw file."""
    if not os.path.exists(path):
        raise SimulationError(f"missing state file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ASCII raw file") from error
    variables = [line.split() for line in lines[start:start + count]]
    if any(len(fields) != 3 for fields in variables):
        raise SimulationError(f"{path}: unreadable variable list")
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(float(fields[-1]))
    if len(numbers) < count or len(numbers) % count:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} variables")
    last = numbers[-count:]
    state = {}
    for (_, name, kind), value in zip(variables, last):
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        state[name] = value
    return state


class PreRoll:
    """A run pre-roll: its split, the path of its initial conditions, and what
    the decks that start from it must run up to the split."""

    def __init__(self, split, initial, shared):
        self.split, self.initial, self.shared = split, initial, shared


def run_preroll(workdir, title, texts, split):
    """Runs the pre-roll that every text shares and returns it. Texts that
    differ before the split are refused."""
    shared = preroll_of(texts[0], split)
    for text in texts[1:]:
        if preroll_of(text, split) != shared:
            raise SimulationError(f"{title}: the decks differ before the split")
    benchlib.run(workdir, title, preroll_deck(title, texts[0], split))
    state = read_state(os.path.join(workdir, title + ".raw"))
    if not state:
        raise SimulationError(f"{title}: no node voltages at the split")
    path = os.path.join(workdir, title + ".ic")
    with open(path, "w") as handle:
        handle.write(f"* node voltages at {split * 1e9:.4f} ns, from {title}\n")
        for name, value in sorted(state.items()):
            handle.write(f".ic v({name})={value:.9g}\n")
    return PreRoll(split, path, shared)


def from_preroll(text, split, initial):
    """A deck that starts at the split from the pre-roll's node voltages."""
    found = cards(text)
    control = next(i for i, card in enumerate(found) if card.startswith(".save"))
    moved = [found[0]] + [moved_source(card, split) for card in found[1:control]]
    tail = []
    for card in found[control:]:
        if card.startswith("tran "):
            fields = card.split()
            if fields[-1] != "uic":
                raise SimulationError("a deck to start from a pre-roll must run from uic")
            fields[2] = f"{float(fields[2]) - split:.6g}"
            card = " ".join(fields[:-1])
        tail.append(card)
    return "\n".join(moved + [f".include {initial}"] + tail)


def run_from_preroll(workdir, jobs, preroll, parallel=2):
    """run_all on decks that start at the pre-roll's split, their times read
    back from time zero of the pre-roll."""
    split = preroll.split
    for name, text, _ in jobs:
        if preroll_of(text, split) != preroll.shared:
            raise SimulationError(f"{name}: the deck differs from its pre-roll before the split")
    moved = [(name, from_preroll(text, split, preroll.initial), stop - split)
             for name, text, stop in jobs]
    results = benchlib.run_all(workdir, moved, parallel)
    for data in results.values():
        times = [time + split for time in data["time"]]
        for key, column in list(data.items()):
            if column is data["time"] and key != "time":
                data[key] = times
        data["time"] = times
    return results


read_data = benchlib.read_data


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edges(time, wave, threshold):
    return benchlib.crossings(time, wave, threshold)


def merged_edges(data, vdd):
    return sorted(t for k in range(8)
                  for t in rising_edges(data["time"], data[f"v(xtop.p{k})"], vdd / 2))


def frequency(edges, begin, end):
    """Mean frequency from merged eight-phase rising edges in [begin, end].
    Each period spans eight edges, so phase spacing errors cancel."""
    inside = [t for t in edges if begin <= t <= end]
    if len(inside) < 9:
        return None
    periods = [inside[i + 8] - inside[i] for i in range(len(inside) - 8)]
    return len(periods) / sum(periods)


mean_current = benchlib.mean_between


def settle_time(edges, change, end, tolerance=0.02):
    """Time from a code change until every later period is within tolerance
    (share of the whole step) of the mean of the last eight periods."""
    periods = [(edges[i], edges[i + 8] - edges[i]) for i in range(len(edges) - 8)
               if edges[i + 8] <= end]
    before = [p for t, p in periods if t + p <= change]
    after = [(t, p) for t, p in periods if t >= change]
    if not before or len(after) < 24:
        return None
    initial = before[-1]
    final = sum(p for _, p in after[-8:]) / 8
    band = tolerance * abs(final - initial)
    settled = None
    for t, p in after:
        if abs(p - final) > band:
            settled = None
        elif settled is None:
            settled = t
    return None if settled is None else settled - change


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_plans(workdir, plans, extra=(), whole=None):
    """plans: {name: Plan}. Returns {name: (rows, edges, data)}, each row
    (band, fine, enabled, frequency, supply current, begin, end)."""
    env = corner()
    jobs = [(name, deck(name, plan, extra, whole), plan.stop) for name, plan in plans.items()]
    results = run_all(workdir, jobs)
    out = {}
    for name, plan in plans.items():
        data = results[name]
        edges = merged_edges(data, env["vdd"])
        rows = []
        for band, fine, enabled, begin, end, cycle in plan.windows:
            current = -mean_current(data["time"], data["i(vdd)"], cycle, end)
            rows.append((band, fine, enabled, frequency(edges, begin, end), current, begin, end))
        out[name] = (rows, edges, data)
    return out


def probe_plan(band, fine):
    return Plan([(band, fine, True, 1)], stop=PROBE_END)


def probe(workdir, requests):
    """Frequency of each (band, fine) in its own short run from the disabled
    ring, two runs at once. A ring too slow for the window gives 0."""
    plans = {f"probe_b{band}_f{fine}": probe_plan(band, fine) for band, fine in requests}
    results = run_plans(workdir, plans)
    return [results[f"probe_b{band}_f{fine}"][0][0][3] or 0.0 for band, fine in requests]


# ---------------------------------------------------------------------------
# Band search
# ---------------------------------------------------------------------------
# Frequency rises with the band code, and the period falls about linearly
# with it. Two searches run side by side: the lowest band whose fine 255
# reaches f_low and the highest band whose fine 0 stays under f_high. Each
# probes the band where the period, interpolated between its bracket, meets
# the target, and bisects when that lands on a bracket end. A probe of the
# other fine end counts, scaled by a typical fine range, until its own end is
# measured there.

FINE_RATIO = 1.09

def next_probe(search):
    low, high = search["low"], search["high"]
    middle = (low + high) // 2
    points = dict(search["other"])
    points.update(search["points"])
    if low in points and high in points and points[low] > 0 and points[high] > 0:
        period_low, period_high = 1 / points[low], 1 / points[high]
        share = (period_low - 1 / search["target"]) / (period_low - period_high)
        guess = low + share * (high - low)
        guess = int(guess) if search["last_above"] else int(math.ceil(guess))
        if low < guess < high:
            return guess
    return middle


def band_limits(workdir, f_low, f_high, rounds=10):
    """Returns (lowest band whose fine 255 reaches f_low, highest band whose
    fine 0 stays at or under f_high, probes {(band, fine): frequency})."""
    searches = [
        {"target": f_low, "fine": FINE_MAX, "low": -1, "high": BANDS - 1},
        {"target": f_high, "fine": 0, "low": 0, "high": BANDS},
    ]
    for search in searches:
        search["points"] = {}
        search["other"] = {}
        search["last_above"] = False
    probes = {}
    requests = [(0, FINE_MAX), (BANDS - 1, 0)]
    for _ in range(rounds):
        for (band, fine), freq in zip(requests, probe(workdir, requests)):
            probes[(band, fine)] = freq
            search = searches[0] if fine == FINE_MAX else searches[1]
            search["points"][band] = freq
            other = searches[1] if fine == FINE_MAX else searches[0]
            other["other"][band] = freq / FINE_RATIO if fine == FINE_MAX else freq * FINE_RATIO
            search["last_above"] = freq >= search["target"]
            if freq >= search["target"]:
                search["high"] = band
            else:
                search["low"] = band
        requests = [(next_probe(s), s["fine"]) for s in searches if s["high"] - s["low"] > 1]
        if not requests:
            return searches[0]["high"], searches[1]["low"], probes
    raise SimulationError("band search did not converge")


# ---------------------------------------------------------------------------
# Band sweep
# ---------------------------------------------------------------------------
# One continuous run for each fine end, with the band stepped once a
# reference cycle from the lowest band up.

def sweep(workdir, bands, whole=None):
    plans = {f"sweep_fine{fine}": Plan([(band, fine, True, 1) for band in bands])
             for fine in (0, FINE_MAX)}
    results = run_plans(workdir, plans, whole=whole)
    table = {band: {"band": band} for band in bands}
    for fine in (0, FINE_MAX):
        for band, _, _, freq, current, _, _ in results[f"sweep_fine{fine}"][0]:
            table[band][f"f_fine{fine}"] = freq
            table[band][f"i_fine{fine}"] = current
    return [table[band] for band in bands]


# ---------------------------------------------------------------------------
# Preset
# ---------------------------------------------------------------------------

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


def search_band(f_target, workdir):
    """Binary search over the band at mid-scale fine code, one short run a
    step. Returns {band: frequency} of the bands measured."""
    low, high = 0, BANDS - 1
    measured = {}
    while high - low > 1:
        middle = (low + high) // 2
        freq = probe(workdir, [(middle, FINE_MID)])[0]
        if not freq:
            raise SimulationError(f"band {middle} does not oscillate")
        measured[middle] = freq
        if freq < f_target:
            low = middle
        else:
            high = middle
    return measured


def choose(measured, f_target, fine_span):
    band = min(measured, key=lambda b: abs(math.log(measured[b] / f_target)))
    kdco = measured[band] * fine_span / FINE_MAX
    code = FINE_MID + (f_target - measured[band]) / kdco
    code = int(round(min(max(code, KDCO_SPAN), FINE_MAX - KDCO_SPAN)))
    return band, code


def point_steps(band, code):
    return [(band, code - KDCO_SPAN, True, 1), (band, code + KDCO_SPAN, True, 1),
            (band, code, True, 1)]


def point_figures(rows, band, code):
    f_low, f_high, f_code, current = rows[0][3], rows[1][3], rows[2][3], rows[2][4]
    if None in (f_low, f_high, f_code):
        raise SimulationError(f"band {band} code {code}: no frequency")
    return {"band": band, "code": code, "f": f_code,
            "kdco": (f_high - f_low) / (2 * KDCO_SPAN), "current": current}


def exact_code(found, f_target_hz):
    if found["kdco"] <= 0:
        raise SimulationError("fine code does not raise the frequency")
    exact = found["code"] + (f_target_hz - found["f"]) / found["kdco"]
    exact = min(max(exact, 0.0), float(FINE_MAX))
    whole = int(math.floor(exact))
    return {"band": found["band"], "fine": whole, "fine_frac": exact - whole,
            "kdco_hz_per_lsb": found["kdco"], "f_hz": found["f"],
            "f_target_hz": f_target_hz, "point": found}


def find_preset(f_target_hz, workdir, table=None, fine_span=0.07):
    """Band and fine code for f_target_hz at the current corner. A band table
    from sweep() replaces the search. The short deck's offset, three hundredths
    of a code, is taken up by a walk on the loop's own deck."""
    if table is None:
        band, code = choose(search_band(f_target_hz, workdir), f_target_hz, fine_span)
    else:
        band, code = choose_from_table(table, f_target_hz)
    name = f"point_b{band}_f{code}"
    rows = run_plans(workdir, {name: Plan(point_steps(band, code))})[name][0]
    return exact_code(point_figures(rows, band, code), f_target_hz)


def fit_points(band, fine_codes, workdir):
    """Measured frequency at each fine code of one band, in one run."""
    name = f"fit_b{band}"
    plan = Plan([(band, code, True, 1) for code in fine_codes])
    rows = run_plans(workdir, {name: plan})[name][0]
    points = []
    for _, code, _, freq, _, _, _ in rows:
        if freq is None:
            raise SimulationError(f"{name}: no frequency at fine {code}")
        points.append((code, freq))
    return points
