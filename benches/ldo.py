#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ldo.py               ring supply regulator on the ring's measured load
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import dcolib  # noqa: E402
import regmeas  # noqa: E402
from dcolib import FINE_MAX, FINE_MID, Plan, SimulationError  # noqa: E402

# ---------------------------------------------------------------------------
# Start, supply step and load run
# ---------------------------------------------------------------------------
# One transient of the regulated ring. pll_en rises with the supply and
# dco_en 128 ns (32 reference cycles) later, as the sequencer does, at band
# 127 fine 255, the largest ring current. Once the ring has settled the
# supply steps up 10 mV and 8 ns later back down, each with a 20 ps edge.
# Then the codes go to band 0 fine 0, the smallest current. Each load point
# is a mean over whole ring periods, and the ring node's step response is
# read period by period, which takes out the ring's own ripple. Each
# window ends a quarter nanosecond before the next change, so that no
# period in it holds the next edge.

MODES        = ("full", "dc", "long")
PREROLL      = 128e-9
TOP_CASE     = (dcolib.BANDS - 1, FINE_MAX)
LOW_CASE     = (0, 0)
TOP_CYCLES   = 10
LOW_CYCLES   = 3

HELD         = (120e-9, 128e-9)
START_CHECK  = (140e-9, 144e-9)
TOP_WINDOW   = (144e-9, 148e-9)
STEP_SIZE    = 10e-3
STEP_EDGE    = 20e-12
STEP_UP      = 149e-9
STEP_DOWN    = 157e-9
BEFORE_STEP  = (145e-9, 148.75e-9)
UP_DC        = (153e-9, 156.75e-9)
DOWN_DC      = (161e-9, 164.75e-9)
LOW_WINDOW   = (172e-9, 180e-9)

SETTLED      = 1e-3          # frequency drift allowed between the two start windows
START_BAND   = 0.01          # the ring's start ends when it stays within 1 %, over a reference cycle
NODE_BAND    = 0.01          # the regulator's start ends when vring stays within 1 %
STEP_BAND    = 0.2e-3        # settling band of the regulation error after a supply step
RAIL_MARGIN  = 0.02          # share of vdd from a rail that counts as stuck

RING_NODE    = "xtop.vring"
AMP_OUT      = "xtop.xldo.vamp"
SET_NODE     = "xtop.xldo.vset"
RING_METER   = "v.xtop.vm_ring"


def run_plan():
    return Plan([(*TOP_CASE, True, TOP_CYCLES), (*LOW_CASE, True, LOW_CYCLES)],
                preroll=PREROLL)


def supply_line(vdd):
    """The supply ramp, then the step up and back down."""
    points = [(0.0, 0.0), (benchlib.RAMP, vdd),
              (STEP_UP, vdd), (STEP_UP + STEP_EDGE, vdd + STEP_SIZE),
              (STEP_DOWN, vdd + STEP_SIZE), (STEP_DOWN + STEP_EDGE, vdd)]
    return "Vdd      vdd 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def run_deck(plan, vdd):
    extra = [f"v({AMP_OUT})", f"v({SET_NODE})"]
    text = dcolib.deck("ldo_run", plan, extra, whole=False, regulated=True)
    steady = benchlib.supply()[0]
    if text.count(steady) != 1:
        raise SimulationError("no single supply line in the regulated ring's deck")
    return text.replace(steady, supply_line(vdd))


def window_mean(data, name, span, edges):
    """Mean over the whole ring periods inside span, or over the whole span
    when the ring is not running."""
    time = data["time"]
    inside = [t for t in edges if span[0] <= t <= span[1]]
    begin, end = (inside[0], inside[-1]) if len(inside) >= 2 else span
    return benchlib.mean_between(time, data[name], begin, end)


def node_point(data, span, edges):
    return {"vring": window_mean(data, f"v({RING_NODE})", span, edges),
            "vset": window_mean(data, f"v({SET_NODE})", span, edges),
            "vamp": window_mean(data, f"v({AMP_OUT})", span, edges),
            "current": window_mean(data, f"i({RING_METER})", span, edges)}


def step_figures(node, error, change, before, after):
    """Peak and shift of the ring node after a supply step, and the time
    until the regulation error (node less set point) settles. The set
    point carries the reference's own response to the step, which the
    regulator follows, so the settling is read on the error."""
    baseline = regmeas.mean_deviation(node, *before)
    final = regmeas.mean_deviation(node, *after)
    inside = [(t, v) for t, v in node if change <= t < after[1]]
    peak, _ = regmeas.disturbance(inside, change, baseline, final, STEP_BAND)
    error_before = regmeas.mean_deviation(error, *before)
    error_final = regmeas.mean_deviation(error, *after)
    inside = [(t, v) for t, v in error if change <= t < after[1]]
    error_peak, settle = regmeas.disturbance(inside, change, error_before, error_final,
                                             STEP_BAND)
    return {"peak": peak, "shift": final - baseline, "error_peak": error_peak,
            "settle": settle}


def run_figures(data, vdd):
    """Regulator and ring start, latch check, load points and the ring node's
    response to the two supply steps."""
    time = data["time"]
    edges = dcolib.merged_edges(data, vdd)
    p0 = dcolib.rising_edges(time, data["v(xtop.p0)"], vdd / 2)
    figures = {}

    figures["held_point"] = node_point(data, HELD, [])
    held = figures["held_point"]["vring"]
    swing = [v for t, v in zip(time, data[f"v({RING_NODE})"]) if HELD[0] <= t <= HELD[1]]
    figures["held_swing"] = max(swing) - min(swing)
    node = [(t, v) for t, v in zip(time, data[f"v({RING_NODE})"]) if t <= HELD[1]]
    settled = regmeas.settle_into(node, held, NODE_BAND, 0.0)
    figures["held"] = held
    figures["ldo_start"] = None if settled is None else settled - benchlib.RAMP / 2

    top = node_point(data, TOP_WINDOW, p0)
    low = node_point(data, LOW_WINDOW, p0)
    vamp = top["vamp"]
    figures.update(top=top, low=low, vamp=vamp)
    stuck = [name for name, level in (("vring", top["vring"]), ("vamp", vamp))
             if level < RAIL_MARGIN * vdd or level > (1 - RAIL_MARGIN) * vdd]
    final = dcolib.frequency(edges, *TOP_WINDOW)
    before = dcolib.frequency(edges, *START_CHECK)
    figures["f_top"] = final
    figures["f_low"] = dcolib.frequency(edges, *LOW_WINDOW)
    figures["stuck"] = stuck
    figures["latched"] = bool(stuck) or final is None
    figures["ring_start"] = None
    if final is not None and before is not None and abs(before / final - 1) <= SETTLED:
        enable = PREROLL + dcolib.EN_TIME + dcolib.EDGE / 2
        samples = [s for s in regmeas.window_frequency(edges, dcolib.T_REF, enable)
                   if s[0] <= TOP_WINDOW[1]]
        ring_settled = regmeas.settle_into(samples, final, START_BAND, enable)
        if ring_settled is not None:
            figures["ring_start"] = ring_settled - enable

    figures["steps"] = {}
    if final is not None:
        node = regmeas.period_means(time, data[f"v({RING_NODE})"], p0)
        target = regmeas.period_means(time, data[f"v({SET_NODE})"], p0)
        error = [(t, v - w) for (t, v), (_, w) in zip(node, target)]
        figures["steps"]["up"] = step_figures(node, error, STEP_UP, BEFORE_STEP, UP_DC)
        figures["steps"]["down"] = step_figures(node, error, STEP_DOWN, UP_DC, DOWN_DC)
    return figures


# ---------------------------------------------------------------------------
# Long start
# ---------------------------------------------------------------------------
# LDO_MODE=long runs only a slow power-up instead, for make rather than
# CI. The supply ramps over 400 ns with pll_en tied high, so the regulator
# starts from its lowest supply, and dco_en rises 128 ns in, while the
# supply is still near a third of its value. The ring and the amplifier
# must both be out of their rails 80 ns after the ramp, with the ring at
# its frequency and the node at its set point.

LONG_RAMP    = 400e-9
LONG_STOP    = 500e-9
LONG_WINDOW  = (480e-9, 496e-9)
LONG_CHECK   = (464e-9, 480e-9)


def long_deck(vdd):
    plan = Plan([(*TOP_CASE, True, 1)], preroll=PREROLL, stop=LONG_STOP)
    text = dcolib.deck("ldo_long", plan, [f"v({AMP_OUT})", f"v({SET_NODE})"], whole=False,
                       regulated=True)
    steady = benchlib.supply()[0]
    if text.count(steady) != 1:
        raise SimulationError("no single supply line in the regulated ring's deck")
    text = text.replace(steady, f"Vdd      vdd 0 PWL(0 0 {LONG_RAMP:.6g} {vdd:.6g})")
    return plan, "\n".join(following(line, vdd) for line in text.splitlines())


def following(line, vdd):
    """A high enable or code source follows the supply's ramp, as the
    logic's outputs would."""
    fields = line.split(None, 3)
    if len(fields) < 4 or not fields[0].startswith(("Vband", "Vfine", "Vpll_en", "Vdco_en")):
        return line
    ramp = f"PWL(0 0 {LONG_RAMP:.6g} {vdd:.6g})"
    if fields[0] == "Vdco_en":
        rise = PREROLL + dcolib.EN_TIME
        level = vdd * (rise + dcolib.EDGE) / LONG_RAMP
        ramp = (f"PWL(0 0 {rise:.6g} 0 {rise + dcolib.EDGE:.6g} {level:.6g} "
                f"{LONG_RAMP:.6g} {vdd:.6g})")
    elif fields[3].startswith("PWL(0 0 ") and fields[0] != "Vpll_en":
        return line
    return " ".join(fields[:3] + [ramp])


def long_start(workdir, vdd):
    plan, text = long_deck(vdd)
    data = dcolib.run_all(workdir, [("ldo_long", text, plan.stop)])["ldo_long"]
    edges = dcolib.merged_edges(data, vdd)
    p0 = dcolib.rising_edges(data["time"], data["v(xtop.p0)"], vdd / 2)
    point = node_point(data, LONG_WINDOW, p0)
    vamp = window_mean(data, f"v({AMP_OUT})", LONG_WINDOW, p0)
    final = dcolib.frequency(edges, *LONG_WINDOW)
    before = dcolib.frequency(edges, *LONG_CHECK)
    stuck = [name for name, level in (("vring", point["vring"]), ("vamp", vamp))
             if level < RAIL_MARGIN * vdd or level > (1 - RAIL_MARGIN) * vdd]
    show("long_vring_v", point["vring"], 1.0, 4)
    show("long_error_mv", abs(point["vring"] - point["vset"]), 1e3)
    show("long_vamp_v", vamp, 1.0, 4)
    show("long_f_ghz", final, 1e-9, 4)
    if final is not None and before is not None:
        show("long_drift_pct", final / before - 1, 100.0, 4)
    print(f"long_latched = {int(bool(stuck) or final is None)}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


# ---------------------------------------------------------------------------
# DC regulation error
# ---------------------------------------------------------------------------
# LDO_MODE=dc runs only the regulator's start from the supply ramp, with
# its bias and reference, on a resistor that draws the top band's current,
# and prints the error between the ring node and the set point at the end
# of the enable pre-roll. It is the short row's bench. An operating point
# alone would not do, since a loop with its inputs swapped has the same
# balanced point and only a transient leaves it.

DC_LOAD      = 470           # top band's average load, load_top_ohm at tt
DC_CAP       = 150e-15       # held ring on vring, load_top_cap_ff at tt
DC_STEP      = 20e-12        # no ring, so the start pulses set the step


def dc_deck(env):
    fines = benchlib.bit_names("fine", dcolib.FINE_BITS)
    lines = [f"* regulator start on a resistive load, {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}", "",
             *benchlib.supply(), "",
             "* pll_en rises with the supply, code 255, each through a kit buffer",
             *benchlib.driver("pll_en", "PWL(0 0 20p {vdd})", into="en")]
    for name in fines:
        lines += benchlib.driver(f"{name}_in", "{vdd}", into=name)
    lines += ["", "Xbias    en vbp vdd 0 bias",
              "Cw_vbp   vbp 0 {1f*cap_spread*wire_scale}",
              "Xvref    en vref vdd 0 vref",
              "Cw_vref  vref 0 {1f*cap_spread*wire_scale}",
              f"Xldo     en {' '.join(fines)} vref vbp vring vdd 0 ldo",
              "Cw_vring vring 0 {1f*cap_spread*wire_scale}", "",
              "* ring as its average load at the top band",
              f"Rload    vring 0 {{{DC_LOAD}*res_spread}}",
              f"Cload    vring 0 {{{DC_CAP:g}*cap_spread}}", "",
              benchlib.SOLVER,
              *benchlib.transient(HELD[1], DC_STEP, "ldo_dc.dat",
                                  ["v(vring)", "v(xldo.vset)", "v(xldo.vamp)"])]
    return "\n".join(lines)


def dc_error(workdir, env):
    data = benchlib.run_transient(workdir, "ldo_dc", dc_deck(env), HELD[1])
    time = data["time"]
    vring = benchlib.mean_between(time, data["v(vring)"], *HELD)
    vset = benchlib.mean_between(time, data["v(xldo.vset)"], *HELD)
    vamp = benchlib.mean_between(time, data["v(xldo.vamp)"], *HELD)
    show("dc_vring_v", vring, 1.0, 4)
    show("dc_vset_v", vset, 1.0, 4)
    show("dc_vamp_v", vamp, 1.0, 4)
    show("reg_error_mv", abs(vring - vset), 1e3)
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


# ---------------------------------------------------------------------------
# Ring capacitance on vring
# ---------------------------------------------------------------------------
# The load model's capacitor is the held ring's capacitance on vring, from
# one AC point of the ring block alone with its node at the run's level.

CAP_FREQ = 100e6


def capacitance_deck(env, band, vring):
    bands = " ".join(f"band{b}" for b in range(dcolib.BAND_BITS - 1, -1, -1))
    phases = " ".join(f"p{k}" for k in range(8))
    lines = [f"* ring capacitance on vring, held, {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}", "",
             "Vdd      vdd 0 {vdd}",
             "Ven      en_s 0 0",
             "Ren      en_s en {100*res_spread}"]
    for bit in range(dcolib.BAND_BITS - 1, -1, -1):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"Vband{bit}   band{bit}_s 0 {level}",
                  f"Rband{bit}   band{bit}_s band{bit} {{100*res_spread}}"]
    lines += [f"Vring    vring 0 DC {vring:.6g} AC 1",
              f"Xdco     en {bands} vring {phases} vdd 0 dcoreg"]
    lines += [f"Cw_p{k}    p{k} 0 {{0.5f*cap_spread*wire_scale}}" for k in range(8)]
    lines += [".control", "op", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
              "let cring = -imag(i(vring)) / (2 * pi * real(frequency))",
              "print cring", f"echo {benchlib.DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_printed(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise SimulationError(f"no {name} in the log")


# ---------------------------------------------------------------------------
# Small-signal decks
# ---------------------------------------------------------------------------
# Bias, reference and regulator as in the product, the ring replaced by its
# average load: a noiseless resistor of vring over the ring's mean current
# and the held ring's capacitance. The loop is broken at the amplifier's
# output by a copy of the regulator from the netlist whose output branch
# (Na2 and Nl2) drains into vamp_drv, with a series voltage source from
# vamp_drv to vamp and a current source into vamp, both at zero in every
# analysis but their own. The loop gain comes from Middlebrook's double
# injection, which stays exact with the amplifier's output resistance on
# one side and Cc, the pass gate and the load on the other. With both
# sources at zero the copy is the regulator itself, so the same deck gives
# the DC point, the line and load regulation, the closed loop from vset and
# the noise.

OUTPUT_BRANCH = ("na2", "nl2")
BREAK_NODE    = "vamp"
DRIVER_NODE   = "vamp_drv"
LOOP_SWEEP    = "dec 40 1e4 1e11"
NOISE_SWEEP   = "dec 20 1e4 1e8"
NOISE_AT      = 1e6
HELD_FLOOR    = 1e-9


def broken_ldo(netlist_text):
    """The regulator's subcircuit as ldo_break, its output branch's drains
    moved from vamp to vamp_drv, with the two injection sources."""
    inside, body, moved = False, [], set()
    for card in dcolib.cards(netlist_text):
        fields = card.split()
        if not inside:
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "ldo":
                inside = True
                body.append(" ".join([fields[0], "ldo_break"] + fields[2:]))
            continue
        if fields and fields[0].lower().startswith(".ends"):
            body += [f"Vinj     {DRIVER_NODE} {BREAK_NODE} DC 0 AC 0",
                     f"Iinj     0 {BREAK_NODE} DC 0 AC 0",
                     ".ends ldo_break"]
            break
        if fields and fields[0].lower() in OUTPUT_BRANCH:
            if fields[1].lower() != BREAK_NODE:
                raise SimulationError(f"{fields[0]} does not drain into {BREAK_NODE}")
            fields[1] = DRIVER_NODE
            moved.add(fields[0].lower())
            card = " ".join(fields)
        body.append(card)
    else:
        raise SimulationError("no complete ldo subcircuit in the netlist")
    if moved != set(OUTPUT_BRANCH):
        raise SimulationError(f"output branch {', '.join(OUTPUT_BRANCH)} not found in ldo")
    return "\n".join(body)


def small_signal_deck(env, name, load, capacitance, code):
    # A held ring that returns current to the node is no resistive load.
    resistance = load["vring"] / max(load["current"], HELD_FLOOR)
    lines = [f"* regulator on the ring's average load, {name}, {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}", "",
             f"* ring as its average load, {load['current'] * 1e3:.4f} mA at "
             f"vring = {load['vring']:.4f} V, {capacitance * 1e15:.1f} fF",
             f"Rload    vring 0 {resistance:.6g} noisy=0",
             f"Cload    vring 0 {capacitance:.6g}",
             "Izout    vring 0 DC 0 AC 0", "",
             "* The operating point starts from the transient's mean levels, since",
             "* at ss it failed to converge from nothing.",
             f".nodeset v(vring)={load['vring']:.5f} v(xldo.{BREAK_NODE})={load['vamp']:.5f}", "",
             "Vdd      vdd 0 DC {vdd} AC 0",
             "Ven      en_s 0 {vdd}",
             "Ren      en_s en {100*res_spread}"]
    fines = []
    for bit in range(dcolib.FINE_BITS - 1, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vfine{bit}   fine{bit}_s 0 {level}",
                  f"Rfine{bit}   fine{bit}_s fine{bit} {{100*res_spread}}"]
        fines.append(f"fine{bit}")
    lines += ["Xbias    en vbp vdd 0 bias",
              "Cw_vbp   vbp 0 {1f*cap_spread*wire_scale}",
              "Xvref    en vref_out vdd 0 vref",
              "Vset     vref_out vref DC 0 AC 0",
              "Cw_vref  vref 0 {1f*cap_spread*wire_scale}",
              f"Xldo     en {' '.join(fines)} vref vbp vring vdd 0 ldo_break",
              "Cw_vring vring 0 {1f*cap_spread*wire_scale}",
              "",
              broken_ldo(open(env["netlist"]).read()),
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"print v(vring) v(xldo.vset) v(xldo.{BREAK_NODE})",
              f"noise v(vring) vdd {NOISE_SWEEP}",
              "setplot noise1",
              f"wrdata {name}_noise.dat onoise_spectrum",
              "alter vdd acmag=1",
              "ac lin 1 1 1",
              f"wrdata {name}_line.dat v(vring)",
              "alter vdd acmag=0",
              "alter izout acmag=1",
              "ac lin 1 1 1",
              f"wrdata {name}_zout.dat v(vring)",
              "alter izout acmag=0",
              "alter @v.xldo.vinj[acmag]=1",
              f"ac {LOOP_SWEEP}",
              f"wrdata {name}_tv.dat v(xldo.{DRIVER_NODE}) v(xldo.{BREAK_NODE})",
              "alter @v.xldo.vinj[acmag]=0",
              "alter @i.xldo.iinj[acmag]=1",
              f"ac {LOOP_SWEEP}",
              f"wrdata {name}_ti.dat i(v.xldo.vinj)",
              "alter @i.xldo.iinj[acmag]=0",
              "alter vset acmag=1",
              f"ac {LOOP_SWEEP}",
              f"wrdata {name}_closed.dat v(vring) v(xldo.vset)",
              f"echo {benchlib.DONE_MARK}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_complex(path, count):
    """Frequency and count complex vectors of a wrdata file, each written
    as a real and an imaginary column."""
    if not os.path.exists(path):
        raise SimulationError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        handle.readline()
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1 + 2 * count:
                raise SimulationError(f"{path}: {len(fields)} fields, {1 + 2 * count} expected")
            values = [float(x) for x in fields]
            rows.append((values[0], [complex(values[1 + 2 * k], values[2 + 2 * k])
                                     for k in range(count)]))
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows


def read_real(path):
    data = benchlib.read_data(path)
    names = [name for name in data if name not in ("time",)]
    return data[names[0]], data[names[1]]


def small_signal_figures(workdir, name, log):
    """DC point, line and load regulation, loop gain, closed loop and noise.
    A loop with no phase margin (positive feedback, or a gain that never
    crosses 1) gets its reason in place of the margin."""
    dc = {"vring": None, "vset": None, "vamp": None}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            key = {"v(vring)": "vring", "v(xldo.vset)": "vset",
                   f"v(xldo.{BREAK_NODE})": "vamp"}.get(fields[0])
            if key:
                dc[key] = float(fields[2])
    if None in dc.values():
        raise SimulationError(f"{name}: no operating point in the log")

    def path(kind):
        return os.path.join(workdir, f"{name}_{kind}.dat")

    line = read_complex(path("line"), 1)[0][1][0]
    zout = read_complex(path("zout"), 1)[0][1][0]
    voltage = read_complex(path("tv"), 2)
    current = read_complex(path("ti"), 1)
    if [f for f, _ in voltage] != [f for f, _ in current]:
        raise SimulationError(f"{name}: the two injections differ in frequency")
    freqs = [f for f, _ in voltage]
    gains = [regmeas.middlebrook(v[0], v[1], i[0], 1.0) for (_, v), (_, i) in zip(voltage, current)]
    figures = {"dc": dc, "line": line.real, "zout": zout.real, "gain_dc": gains[0],
               "crossing": None, "margin": None, "bandwidth": None, "why": None}
    try:
        figures["crossing"], figures["margin"] = regmeas.phase_margin(freqs, gains)
        closed = read_complex(path("closed"), 2)
        response = [values[0] / values[1] for _, values in closed]
        figures["bandwidth"] = regmeas.bandwidth([f for f, _ in closed], response)
    except regmeas.MeasureError as error:
        figures["why"] = str(error)
    noise_f, noise_v = read_real(path("noise"))
    figures["noise"] = regmeas.log_interpolate(noise_f, noise_v, NOISE_AT)
    return figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def fail(message):
    print(f"error: {message}", file=sys.stderr)
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 1


def show(name, value, scale=1.0, digits=3):
    """A figure, or a note on stderr where it could not be measured."""
    if value is None:
        print(f"note: no {name}", file=sys.stderr)
    else:
        print(f"{name} = {value * scale:.{digits}f}")


def main():
    env = benchlib.corner()
    workdir = env["dir"]
    vdd = env["vdd"]
    benchlib.write_spiceinit(workdir)
    mode = os.environ.get("LDO_MODE", "full")
    if mode not in MODES:
        return fail(f"LDO_MODE is {mode}, not one of {', '.join(MODES)}")
    if mode != "full":
        try:
            return long_start(workdir, vdd) if mode == "long" else dc_error(workdir, env)
        except (SimulationError, regmeas.MeasureError) as error:
            return fail(error)

    # start, supply steps and load points
    try:
        plan = run_plan()
        data = dcolib.run_all(workdir, [("ldo_run", run_deck(plan, vdd), plan.stop)])["ldo_run"]
        run = run_figures(data, vdd)
    except (SimulationError, regmeas.MeasureError) as error:
        return fail(error)
    loads = {"top": run["top"], "low": run["low"], "held": run["held_point"]}
    for name in ("top", "low"):
        if loads[name]["current"] <= 0:
            return fail(f"no ring current at the {name} load point")

    # ring capacitance, then the small-signal decks
    cases = {"top": ("top", TOP_CASE[1]), "low": ("low", LOW_CASE[1]), "mid": ("top", FINE_MID),
             "held": ("held", TOP_CASE[1])}
    try:
        capacitance = {}
        for name, band in (("top", TOP_CASE[0]), ("low", LOW_CASE[0])):
            log = benchlib.run(workdir, f"cring_{name}",
                               capacitance_deck(env, band, loads[name]["vring"]))
            capacitance[name] = abs(read_printed(log, "cring"))
        logs = {}
        for name, (load, code) in cases.items():
            text = small_signal_deck(env, f"loop_{name}", loads[load],
                                     capacitance["top" if load == "held" else load], code)
            logs[f"loop_{name}"] = benchlib.run(workdir, f"loop_{name}", text)
        small = {name: small_signal_figures(workdir, f"loop_{name}", logs[f"loop_{name}"])
                 for name in cases}
    except (SimulationError, regmeas.MeasureError) as error:
        return fail(error)

    # load points and regulation
    for name in ("low", "top"):
        load = loads[name]
        show(f"load_{name}_ma", load["current"], 1e3, 4)
        show(f"load_{name}_ohm", load["vring"] / load["current"], 1.0, 2)
        show(f"load_{name}_cap_ff", capacitance[name], 1e15, 1)
        show(f"vring_{name}_v", load["vring"], 1.0, 4)
        show(f"vset_{name}_v", load["vset"], 1.0, 4)
    top, low = loads["top"], loads["low"]
    error_top = top["vring"] - top["vset"]
    error_low = low["vring"] - low["vset"]
    show("reg_error_mv", abs(error_top), 1e3)
    show("reg_error_low_mv", abs(error_low), 1e3)
    show("load_reg_mv", error_top - error_low, 1e3)
    show("load_reg_mv_ma", (error_top - error_low) / (top["current"] - low["current"]), 1.0)
    show("line_reg_mv_v", small["top"]["line"], 1e3, 2)
    show("line_reg_low_mv_v", small["low"]["line"], 1e3, 2)
    show("zout_top_ohm", -small["top"]["zout"], 1.0, 3)

    # supply steps
    for name, step in run["steps"].items():
        show(f"step_{name}_peak_mv", step["peak"], 1e3)
        show(f"step_{name}_shift_mv", step["shift"], 1e3)
        show(f"step_{name}_error_mv", step["error_peak"], 1e3)
        show(f"step_{name}_settle_ns", step["settle"], 1e9, 2)

    # loop
    for name in ("low", "top", "held"):
        figures = small[name]
        show(f"loop_gain_{name}_db", 20 * math.log10(abs(figures["gain_dc"])), 1.0, 2)
        if figures["why"]:
            print(f"note: no phase margin at the {name} load: {figures['why']}", file=sys.stderr)
        show(f"unity_{name}_mhz", figures["crossing"], 1e-6, 1)
        show(f"pm_{name}_deg", figures["margin"], 1.0, 2)
        show(f"bw_{name}_mhz", figures["bandwidth"], 1e-6, 1)

    # noise at 1 MHz
    show("noise_255_nv", small["top"]["noise"], 1e9)
    show("noise_128_nv", small["mid"]["noise"], 1e9)
    show("noise_nv", max(small["top"]["noise"], small["mid"]["noise"]), 1e9)

    # start
    show("ldo_start_ns", run["ldo_start"], 1e9, 2)
    show("held_vring_v", run["held"], 1.0, 4)
    show("held_ma", run["held_point"]["current"], 1e3, 4)
    show("held_swing_mv", run["held_swing"], 1e3)
    show("vamp_top_v", run["vamp"], 1.0, 4)
    show("f_top_ghz", run["f_top"], 1e-9, 4)
    show("f_low_ghz", run["f_low"], 1e-9, 4)
    show("ring_start_ns", run["ring_start"], 1e9, 2)
    print(f"latched = {int(run['latched'])}")
    if run["stuck"]:
        print(f"note: at a rail at the top band: {', '.join(run['stuck'])}", file=sys.stderr)
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
