#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py              closed loop at N = 16 in ngspice with d_cosim
# ---------------------------------------------------------------------------

import bisect
import math
import os
import re
import resource
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcolib  # noqa: E402
import modellib  # noqa: E402
import noiselib  # noqa: E402
import refsource  # noqa: E402

ROOT = os.getcwd()
COSIM_LIB = os.path.join(ROOT, "build/cosim/ikadro_cosim.so")
LOCKMEAS = os.path.join(ROOT, "build/bin/lockmeas")
TOP = os.path.join(ROOT, "analog/ikadro.sp")
DCO_MODEL = os.path.join(ROOT, "benches/models/dco_model.sp")
BLOCK_MODELS = os.path.join(ROOT, "benches/models/blocks_model.sp")

# ---------------------------------------------------------------------------
# Loop settings
# ---------------------------------------------------------------------------

N = 16
BAND_BITS = 7
BANDS = 1 << BAND_BITS
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
REF_START = 2e-9            # first rising edge of ref_in
REF_EDGE = 100e-12          # ref_in 10-90 % edge, the slowest allowed
REF_SWING = 0.35
KP_CYCLES = 0.13            # DCO cycles of correction a cycle of error
KI_SHARE = 64               # Ki = Kp / 64
STEP_CYCLES = 0.25          # quarter-cycle phase step, 62.5 ps at 4 GHz
DCO_PHASE0 = 0.75           # behavioural DCO phase when enabled, p0 low
HOLD = 32                   # reference cycles judged at the end
START_TOLERANCE = 6e-12     # s, start error must be this close to the step
TMAX = float(os.environ.get("LOOP_TMAX", "4e-12"))
RETRIES = 3                 # attempts of the whole sequence, each at a smaller largest step
STEP_SHRINK = 0.8
MODE = os.environ.get("LOOP_MODE", "full")
# Bring-up only: blocks replaced by their behavioural stand-ins
BRINGUP_MODELS = [b for b in os.environ.get("LOOP_MODELS", "").split(",") if b]
BLOCK_NAMES = {"refrx", "bias", "sampler", "counter", "outbuf"}
# The whole transistor run is cut to what settling and the hold window need
# (settled in 44 to 64 ns), and make loop-full runs the whole 300 ns.
CYCLES_FULL = int(os.environ.get("LOOP_CYCLES", "48"))
# make overshoot-attempts: the recorded attempts at the overshoot agreement
# after the shipped comparison, outside CI
ATTEMPTS = os.environ.get("LOOP_ATTEMPTS", "0") == "1"
CYCLES_SPLIT = 50           # reference cycles of the behavioural settling run
CYCLES_IN_LOCK = 10         # transistor cycles of the split mode

# Register map, see doc/logic.md
REG = {"CTRL": 0, "BAND": 2, "PRESET_FINE": 8, "PRESET_TARGET": 9, "KP": 10, "KI": 11}
CTRL_BIAS, CTRL_RX, CTRL_DCO, CTRL_CNT, CTRL_OUT, CTRL_RUN = (1 << b for b in range(6))

SPENT = []                  # CPU seconds of every deck run, failed ones too
AGREE_CASE = {}             # the whole transistor run's case, for the model

# At tt the receiver's coupling (8 ns) still moves the ref edge by 0.4 ps a
# cycle at the align edge, and by under 0.2 ps in all once the loop runs. The
# ring's offset is read over its third cycle after the enable, although it
# slows by a few tenths of a MHz over some ten cycles more.
RESET_CYCLES = 2
DCO_SETTLE_CYCLES = 3


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Register writes
# ---------------------------------------------------------------------------
# Each row of the d_source file holds rst, bus_en, bus_we, bus_addr[3:0] and
# bus_wdata[15:0]. Rows change half a reference cycle after a rising edge of
# ref_in, so the logic samples them on the next rising edge.

def bus_row(when, rst=0, address=None, data=0):
    bits = [rst, 1 if address is not None else 0, 1 if address is not None else 0]
    address = address or 0
    bits += [(address >> b) & 1 for b in range(3, -1, -1)]
    bits += [(data >> b) & 1 for b in range(15, -1, -1)]
    return f"{when * 1e9:.4f}n " + " ".join(f"{b}s" for b in bits)


def band_word(band):
    """BAND register: override on, every band enabled."""
    return (1 << 15) | ((BANDS - 1) << 8) | band


def edge_time(index):
    """Rising edge of ref_in number index."""
    return REF_START + index * T_REF


class Plan:
    """The register writes of one run, by reference edge."""

    def __init__(self, band, preset_fine, target, kp, ki):
        self.band = band
        self.preset_fine = preset_fine      # Q8.8
        self.target = target
        self.kp = kp                        # Q4.12
        self.ki = ki                        # Q4.12
        self.run = True
        self.stop_cycles = CYCLES_FULL
        self.tail = 0.2e-9                  # s, stop after the last judged edge
        self.steps = None                   # walk only: (fine, band) stepped after the align edge

    # edge at which each write is registered
    def schedule(self):
        writes = []
        edge = RESET_CYCLES
        enables = CTRL_BIAS | CTRL_RX | CTRL_OUT

        # codes before the enable, gains and target while the ring settles
        for name, value in (("BAND", band_word(self.band)), ("PRESET_FINE", self.preset_fine)):
            writes.append((edge, REG[name], value))
            edge += 1
        writes.append((edge, REG["CTRL"], enables | CTRL_DCO))
        self.enable_edge = edge
        for name, value in (("KP", self.kp), ("KI", self.ki), ("PRESET_TARGET", self.target)):
            edge += 1
            writes.append((edge, REG[name], value))
        self.align_edge = self.enable_edge + DCO_SETTLE_CYCLES
        assert edge <= self.align_edge
        if self.run:
            writes.append((self.align_edge + 1, REG["CTRL"], enables | CTRL_DCO | CTRL_RUN))
        self.first_edge = self.align_edge + 2

        # The fine code follows a PRESET_FINE write one edge later and the
        # band follows a BAND write at once, so the two steps reach the ring
        # just after edges align + 1 and align + 2. A walk's target is the
        # reset value, so its write at the align edge gives way.
        if self.steps is not None:
            fine, band = self.steps
            assert not self.run and self.target == 0
            assert all(w[1] == REG["PRESET_TARGET"] for w in writes if w[0] == self.align_edge)
            writes = [w for w in writes if w[0] != self.align_edge]
            writes.append((self.align_edge, REG["PRESET_FINE"], fine << 8))
            writes.append((self.align_edge + 2, REG["BAND"], band_word(band)))
            self.fine_step_edge = self.align_edge + 1
            self.band_step_edge = self.align_edge + 2
        return writes

    def vector_file(self):
        writes = {edge: (address, data) for edge, address, data in self.schedule()}
        rows = ["* register writes, one row a reference cycle", bus_row(0.0, rst=1)]
        for edge in range(RESET_CYCLES, max(writes) + 2):
            when = edge_time(edge) - T_REF / 2
            if edge in writes:
                rows.append(bus_row(when, address=writes[edge][0], data=writes[edge][1]))
            else:
                rows.append(bus_row(when))
        return "\n".join(rows) + "\n"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def bits(prefix, count):
    if prefix.endswith("_d"):
        return " ".join(f"{prefix[:-2]}{b}_d" for b in range(count - 1, -1, -1))
    return " ".join(f"{prefix}{b}" for b in range(count - 1, -1, -1))


def deck_text(plan, corner, workdir, behavioural=None):
    vdd = corner["vdd"]
    stop = edge_time(plan.first_edge + plan.stop_cycles) + plan.tail
    vectors = os.path.join(workdir, "bus.vec")
    with open(vectors, "w") as handle:
        handle.write(plan.vector_file())

    top = TOP
    models = set(BRINGUP_MODELS) & BLOCK_NAMES
    if behavioural or models:
        text = open(TOP).read()
        if behavioural:
            fit = " ".join(f"{k}={v:.6g}" for k, v in behavioural.items())
            text = text.replace("+ vbp p0 p1 p2 p3 p4 p5 p6 p7 vdd vss dco",
                                f"+ vbp p0 p1 p2 p3 p4 p5 p6 p7 vdd vss dco_model {fit}")
            if "dco_model" not in text:
                fail("could not place the behavioural DCO in the top level")
        for block in models & BLOCK_NAMES:
            text, count = re.subn(rf"(vdd vss) {block}$", rf"\1 {block}_model", text, flags=re.M)
            if count == 0:
                fail(f"no instance of {block} in the top level")
        top = os.path.join(workdir, "ikadro_variant.sp")
        with open(top, "w") as handle:
            handle.write(text)

    pulse = refsource.reference_pwl(REF_START, stop, REF_SWING, REF_EDGE)
    target_pos = f"v(xtop.p{plan.target})"
    target_neg = f"v(xtop.p{(plan.target + 4) % 8})"
    saves = list(dict.fromkeys(["v(ref)", target_pos, target_neg, "v(xtop.p0)", "v(xtop.p4)", "v(clk_out)",
                                "i(vdd)"]))
    saves += [f"v(fine{b})" for b in range(8)] + ["v(ve3)", "v(ve2)", "v(ve1)", "v(ve0)", "v(vrun)"]
    saves += [f"v(band{b})" for b in range(BAND_BITS)]
    # a walk also gives the block figures of the model's repeat
    blocks = []
    if plan.steps is not None:
        blocks = (["v(ref_in)", "v(ref)", "v(dco_en)"] + [f"v(xtop.p{k})" for k in range(8)]
                  + [f"v(fine{b})" for b in range(8)] + [f"v(band{b})" for b in range(BAND_BITS)])
        saves += [v for v in blocks if v not in saves]
    lines = [
        f"Ikadro closed loop, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {top}",
    ]
    if behavioural:
        lines.append(f".include {DCO_MODEL}")
    if models:
        lines.append(f".include {BLOCK_MODELS}")
    lines += [
        "",
        "* supply ramp: the run starts with uic, because the kit cells' extracted",
        "* nets defeat the operating point",
        "Vdd vdd 0 PWL(0 0 20p {vdd})",
        "",
        "* KLU, a shunt on every node and looser absolute tolerances, because the",
        "* default solver stalls on the kit cells' capacitor-only nets. The logic's",
        "* bridges would otherwise cut the truncation tolerance to 1.",
        ".option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 xtrtol=7",
        "",
        "* reference from 50 ohm",
        f"Vref ref_src 0 {pulse}",
        "Rref ref_src ref_in {50*res_spread}",
        "* chip-level enable behind an output resistance, because an ideal source",
        "* on the kit buffer's input stalled the time step on ref_in's breakpoints",
        "Vpll pll_en_src 0 PWL(0 0 20p {vdd})",
        "Rpll pll_en_src pll_en {100*res_spread}",
        "",
        "Xtop ref_in pll_en dco_en cnt_en out_en " + bits("band", BAND_BITS) + " " + bits("fine", 8),
        "+ ref " + " ".join(f"q{k}" for k in range(8)) + " " + bits("count", 6) + " half clk_out vdd 0 ikadro",
        "Cpin clk_out 0 {20f*cap_spread}",
        "",
        "* logic inputs",
        "Aref [ref] [clk] in_bridge",
        "Aq [" + " ".join(f"q{k}" for k in range(7, -1, -1)) + "] [" +
        " ".join(f"dq{k}" for k in range(7, -1, -1)) + "] in_bridge",
        "Acount [" + bits("count", 6) + " half] [" + bits("dcount", 6) + " dhalf] in_bridge",
        f".model in_bridge adc_bridge in_low={0.43 * vdd:.4f} in_high={0.57 * vdd:.4f} "
        "rise_delay=1p fall_delay=1p",
        "",
        "* register bus",
        "Abus [rst bus_en bus_we " + bits("a", 4) + " " + bits("w", 16) + "] bus_source",
        f".model bus_source d_source input_file=\"{vectors}\"",
        "",
        "* logic",
        "Alogic [clk rst bus_en bus_we " + bits("a", 4) + " " + bits("w", 16),
        "+ " + " ".join(f"dq{k}" for k in range(7, -1, -1)) + " " + bits("dcount", 6) + " dhalf]",
        "+ [" + bits("dband", BAND_BITS) + " " + bits("dfine", 8) + " bias_en rx_en ddco_en dcnt_en dout_en",
        "+ e3 e2 e1 e0 n2 n1 n0 run] logic",
        f".model logic d_cosim simulation=\"{COSIM_LIB}\" delay=10p",
        "",
        "* logic outputs",
        "Acode [" + bits("dband", BAND_BITS) + " " + bits("dfine", 8) + " ddco_en dcnt_en dout_en]",
        "+ [" + bits("band_d", BAND_BITS) + " " + bits("fine_d", 8) + " dco_en_d cnt_en_d out_en_d] out_bridge",
        "* logic output resistance",
        *[f"Rd_{net} {net}_d {net} 100" for net in
          [f"band{b}" for b in range(BAND_BITS)] + [f"fine{b}" for b in range(8)] + ["dco_en", "cnt_en", "out_en"]],
        "Aobs [e3 e2 e1 e0 run] [ve3 ve2 ve1 ve0 vrun] out_bridge",
        f".model out_bridge dac_bridge out_low=0 out_high={vdd:.4f} t_rise=15p t_fall=15p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        "save " + " ".join(saves),
        f"tran 1p {stop:.6g} 0 STEP uic",
        f"wrdata {workdir}/edges.txt v(ref) {target_pos} {target_neg} v(xtop.p0) v(xtop.p4) v(clk_out)",
        *([f"wrdata {workdir}/{BLOCK_WAVES} " + " ".join(blocks)] if blocks else []),
        "let fine_code = " + " + ".join(f"{1 << b}*(v(fine{b}) gt {vdd / 2:.4f})" for b in range(8)),
        "let band_code = " + " + ".join(f"{1 << b}*(v(band{b}) gt {vdd / 2:.4f})" for b in range(BAND_BITS)),
        "let err_code = " + " + ".join(f"{w}*(v(ve{b}) gt {vdd / 2:.4f})"
                                        for b, w in ((3, -8), (2, 4), (1, 2), (0, 1))),
        f"wrdata {workdir}/codes.txt fine_code band_code err_code",
        f"meas tran band_at_enable find band_code at={edge_time(plan.enable_edge + 1):.6g}",
        f"meas tran fine_at_enable find fine_code at={edge_time(plan.enable_edge + 1):.6g}",
        *([f"meas tran supply_current avg i(vdd) "
           f"from={edge_time(plan.first_edge + max(plan.stop_cycles - HOLD, 0)):.6g} "
           f"to={edge_time(plan.first_edge + plan.stop_cycles):.6g}"] if plan.stop_cycles else []),
        "echo loop_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Collapse(RuntimeError):
    """ngspice gave up on a collapsed time step."""


def run_deck(name, text, workdir, step):
    """Runs one deck at the sequence's largest step.

    The time step of these decks sometimes collapses after a sampler decision
    (section 1.2 of doc/failures.md). The caller then starts the whole
    sequence again at a smaller step, because the ring's frequency moves with
    the step and every deck of one run must see the same ring."""
    path = os.path.join(workdir, f"{name}_{step * 1e12:.2f}ps.sp")
    with open(path, "w") as handle:
        handle.write(text.replace(" 0 STEP uic", f" 0 {step:.4g} uic"))
    log = path[:-3] + ".log"
    # The process's own usage, since the threshold runs may end beside it
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=workdir, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
    status = process.returncode = os.waitstatus_to_exitcode(wait_status)
    cpu = usage.ru_utime + usage.ru_stime
    output = open(log).read()
    SPENT.append(cpu)
    if "Timestep too small" in output:
        raise Collapse(f"{name} stopped on a collapsed time step at a {step * 1e12:.2f} ps "
                       f"largest step after {cpu:.0f} s, see {log}")
    if status != 0 or "loop_run_complete" not in output:
        fail(f"{name}: ngspice did not finish, see {log}")
    if re.search(r"^Error", output, re.M) or "simulation(s) aborted" in output:
        fail(f"{name}: ngspice reported an error, see {log}")
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M))
    figures["cpu_s"] = f"{cpu:.1f}"
    figures["step_ps"] = f"{step * 1e12:.2f}"
    return figures


def measure_lock(workdir, plan, hold, start_edge, csv_name, spur=False):
    command = [LOCKMEAS, os.path.join(workdir, "edges.txt"), "--ref", "v(ref)",
               "--target-pos", f"v(xtop.p{plan.target})",
               "--target-neg", f"v(xtop.p{(plan.target + 4) % 8})",
               "--dco-pos", "v(xtop.p0)", "--dco-neg", "v(xtop.p4)",
               "--vth", f"{VDD / 2:.4f}", "--n", str(N), "--hold", str(hold),
               "--start", f"{edge_time(start_edge) - T_REF / 4:.6g}",
               "--csv", os.path.join(workdir, csv_name)]
    # The reference spur is read on the rising edges of clk_out, the output
    # buffer's output into its clock root, at half the supply
    if spur:
        command += ["--out-pos", "v(clk_out)"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"lock measurement failed: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)", result.stdout, re.M))
    rows = []
    with open(os.path.join(workdir, csv_name)) as handle:
        next(handle)
        for line in handle:
            t, e, c = line.strip().split(",")
            rows.append((float(t), float(e), int(c)))
    return figures, rows


# ---------------------------------------------------------------------------
# Start phase
# ---------------------------------------------------------------------------
# A first, short run stops two edges after the DCO has settled and never
# closes the loop. Its DCO phase at the last two edges predicts the phase at
# the first edge the loop acts on. The behavioural oscillator is then shifted
# by phase0 so that this edge sees the DCO a quarter cycle past the target.
# The transistor ring cannot be shifted, so its run takes the threshold
# nearest the predicted phase, which starts it within half a step.

def edge_phases(workdir, plan, name):
    """DCO phase against the plan's target at every edge from two after the
    enable, its advance over the two edges before the loop starts, and the
    ring's own advance there.

    The receiver's coupling still moves the ref edge by a few tenths of a ps
    a cycle at the align edge, which reads as a frequency offset of a few
    tenths of a MHz. The ring's advance takes that move out, and the start
    phase is extrapolated with it, because the ref edge has nearly settled
    by the loop's start."""
    _, rows = measure_lock(workdir, plan, 2, plan.enable_edge + 2, name + ".csv")
    period = T_REF / N
    phases, delays = {}, {}
    for t, e, _ in rows:
        edge = round((t * 1e-9 - REF_START) / T_REF)
        phases[edge] = (e * 1e-12 / period) % 1.0
        delays[edge] = t * 1e-9 - edge_time(edge)
    if plan.align_edge not in phases or plan.align_edge - 1 not in phases:
        fail(f"{name} shows no DCO phase at the edges before the loop starts")
    slope = wrap(phases[plan.align_edge] - phases[plan.align_edge - 1])
    moved = delays[plan.align_edge] - delays[plan.align_edge - 1]
    return phases, slope, slope - moved / period


def walk_phases(workdir, plan, behavioural, corner, step, name="walk", blocks=False):
    walk = Plan(plan.band, plan.preset_fine, 0, plan.kp, plan.ki)
    walk.run = False
    walk.stop_cycles = 0
    if blocks:
        walk.steps = step_codes(plan)
        walk.tail = 1.95e-9
    walk.schedule()
    figures = run_deck(name, deck_text(walk, corner, workdir, behavioural), workdir, step)
    phases, _, ring = edge_phases(workdir, walk, name)
    predicted = (phases[walk.align_edge] + (walk.first_edge - walk.align_edge) * ring) % 1.0
    if blocks:
        figures["blocks"] = walk_blocks(os.path.join(workdir, BLOCK_WAVES), walk, corner["vdd"])
    return predicted, ring, figures


def refine_preset(workdir, plan, corner, kdco, step, blocks=False):
    """The preset, corrected by the frequency that one open-loop walk of
    this deck sees, and the phase that the corrected code will show at the
    first edge the loop acts on."""
    predicted, slope, figures = walk_phases(workdir, plan, None, corner, step, blocks=blocks)
    offset = slope * F_REF
    before = plan.preset_fine
    correction = -offset / kdco
    plan.preset_fine = min(max(before + int(round(correction * 256)), 0), 255 << 8)
    print(f"preset_offset0_mhz = {offset / 1e6:.3f}")
    print(f"preset_correction0_codes = {correction:.3f}")

    # The walk runs open loop on the rounded code, so only a change of that
    # code moves the ring, from its start on. The fraction still goes into
    # the integrator's preset.
    moved = (((plan.preset_fine + 128) >> 8) - ((before + 128) >> 8)) * kdco
    running = (plan.first_edge - plan.enable_edge) * T_REF
    if blocks:
        running -= figures["blocks"]["dco_start"]
    predicted = (predicted + moved * running) % 1.0
    return predicted, {"cpu_s": figures["cpu_s"], "last_walk_cpu_s": figures["cpu_s"],
                       "offset_hz": offset, "blocks": figures.get("blocks")}


# ---------------------------------------------------------------------------
# Block figures from the walk
# ---------------------------------------------------------------------------
# After the align edge the walk steps the fine code by STEP_CODES towards
# mid-scale and then flips the band's lowest bit. The phase lag at each step,
# less the lag that the samplers alone give at the align edge, gives the DAC
# and band settling as in the model bench. The same run gives the receiver's
# delay, the ring's start and the phases' slope for the threshold deck.

STEP_CODES = 64
BLOCK_WAVES = "blocks.txt"


def step_codes(plan):
    code = (plan.preset_fine + 128) >> 8
    fine = code - STEP_CODES if code >= 128 else code + STEP_CODES
    return fine, plan.band ^ 1


def code_change(data, prefix, count, edge, vdd):
    """Mean time at which the bits of a code net that toggle after edge
    cross half supply."""
    times = []
    for bit in range(count):
        wave = data[f"v({prefix}{bit})"]
        before = noiselib.sample(data["time"], wave, edge - 0.5e-9) > vdd / 2
        after = noiselib.sample(data["time"], wave, edge + 1.0e-9) > vdd / 2
        if before != after:
            found = [t for t in noiselib.crossings(data["time"], wave, vdd / 2, after)
                     if edge < t < edge + 1.0e-9]
            if not found:
                raise modellib.ModelError(f"{prefix}{bit} toggles without a crossing")
            times.append(found[0])
    if not times:
        raise modellib.ModelError(f"no {prefix} bit changes after the edge at {edge * 1e9:.2f} ns")
    return sum(times) / len(times)


def ring_start(data, vdd, enable_edge):
    """dco_en rising to the first rising p0 crossing of the started ring's
    phase line, from the crossings before the next reference edge."""
    enable = [t for t in noiselib.crossings(data["time"], data["v(dco_en)"], vdd / 2)
              if t > edge_time(enable_edge)]
    if not enable:
        raise modellib.ModelError("dco_en never rises")
    enable = enable[0]
    held_p0 = noiselib.sample(data["time"], data["v(xtop.p0)"], enable - 10e-12)
    held_p4 = noiselib.sample(data["time"], data["v(xtop.p4)"], enable - 10e-12)
    if not held_p0 < vdd / 2 < held_p4:
        raise modellib.ModelError("the disabled ring does not hold p0 low and p4 high")
    p0 = [t for t in dcolib.rising_edges(data["time"], data["v(xtop.p0)"], vdd / 2) if t > enable]
    first, last = modellib.START_EDGES
    points = [(n, t) for n, t in enumerate(p0)
              if first <= n <= last and t < edge_time(enable_edge) + T_REF / 2 - 0.1e-9]
    if len(points) < 3:
        raise modellib.ModelError("too few p0 edges between the enable and the next reference edge")
    intercept, _ = modellib.fit_line(points)
    return intercept - enable


def walk_blocks(path, walk, vdd):
    try:
        data = dcolib.read_data(path)
        per_phase = modellib.phase_edges(data, vdd)
        fine_at = code_change(data, "fine", 8, edge_time(walk.fine_step_edge), vdd)
        band_at = code_change(data, "band", BAND_BITS, edge_time(walk.band_step_edge), vdd)
        held_at = edge_time(walk.align_edge) + fine_at - edge_time(walk.fine_step_edge)
        lags = [modellib.phase_lag(per_phase, t) for t in (held_at, fine_at, band_at)]
        if None in lags:
            raise modellib.ModelError("too few edges about the walk's code steps")
        (lag_s, before_s, after_s), (lag_f, before_f, after_f), (lag_b, before_b, after_b) = lags
        drift = after_s - before_s

        # ring at the preset code, scaled to 4.0 GHz as in the model bench
        begin, end = edge_time(walk.align_edge - 1) + 0.3e-9, edge_time(walk.fine_step_edge)
        f = dcolib.frequency(dcolib.merged_edges(data, vdd), begin, end)
        if f is None:
            raise modellib.ModelError("no ring frequency before the walk's code steps")
        slope, rise = modellib.differential_slope(data, vdd, begin, end)
        return {"dac_tau": (lag_f - lag_s) / ((after_f - before_f) - drift),
                "band_tau": (lag_b - lag_s) / ((after_b - before_b) - drift),
                "fine_step_hz": after_f - before_f, "band_step_hz": after_b - before_b,
                "dco_start": ring_start(data, vdd, walk.enable_edge),
                "refrx_delay": modellib.refrx_delay(data, vdd),
                "slope": slope * F_OUT / f, "p0_rise": rise * f / F_OUT}
    except (modellib.ModelError, dcolib.SimulationError) as error:
        fail(f"block figures of the walk: {error}")


def wrap(cycles):
    return (cycles + 0.5) % 1.0 - 0.5


# ---------------------------------------------------------------------------
# Behavioural oscillator
# ---------------------------------------------------------------------------
# A quadratic through the loaded DCO's frequency at the preset code and 32
# codes either side, measured at this corner. The DAC settles within a few
# tens of ps, far inside a reference cycle, so its lag is a fixed 20 ps.

FIT_SPAN = 32
DAC_TAU = 20e-12


def fit_model(preset, workdir):
    centre = min(max(preset["fine"], FIT_SPAN), 255 - FIT_SPAN)
    codes = [centre - FIT_SPAN, centre, centre + FIT_SPAN]
    low, mid, high = (f for _, f in dcolib.fit_points(preset["band"], codes, workdir))
    slope = (high - low) / (2 * FIT_SPAN)
    curve = (high - 2 * mid + low) / (2 * FIT_SPAN ** 2)
    for code, f in zip(codes, (low, mid, high)):
        print(f"fit_f{code}_ghz = {f / 1e9:.5f}")
    return {"f_c": mid, "fine_c": centre, "kdco": slope, "kquad": curve, "tau": DAC_TAU}


def model_code(fit, frequency):
    """Fine code at which the fitted quadratic gives frequency."""
    a, b, c = fit["kquad"], fit["kdco"], fit["f_c"] - frequency
    if abs(a) * 1e3 < abs(b):
        offset = -c / b
    else:
        offset = (-b + math.sqrt(max(b * b - 4 * a * c, 0.0))) / (2 * a)
    return min(max(fit["fine_c"] + offset, 0.0), 255.0)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def gains(kdco):
    kp = KP_CYCLES / 16 * F_REF / kdco
    return round(kp * 4096), round(kp / KI_SHARE * 4096)


def main():
    global VDD
    for path in (COSIM_LIB, LOCKMEAS):
        if not os.path.exists(path):
            fail(f"{path} is missing; run make first")
    corner = dcolib.corner()
    workdir = corner["dir"]
    VDD = corner["vdd"]
    dcolib.write_spiceinit(workdir)
    if MODE not in ("full", "split"):
        fail(f"unknown LOOP_MODE {MODE}")

    before = children_cpu()
    if "dco" in BRINGUP_MODELS:
        preset = {"band": 32, "fine": 128, "fine_frac": 0.0, "kdco_hz_per_lsb": 1.25e6}
    else:
        preset = dcolib.find_preset(F_OUT, workdir)
    preset_cpu = children_cpu() - before
    kdco = preset["kdco_hz_per_lsb"]
    exact = preset["fine"] + preset.get("fine_frac", 0.0)
    if not 1.0 <= exact <= 254.0:
        fail(f"no band reaches {F_OUT / 1e9:.1f} GHz at this corner: band {preset['band']} "
             f"needs fine code {exact:.1f}")
    kp, ki = gains(kdco)
    print(f"preset_band = {preset['band']}")
    print(f"preset_fine = {exact:.3f}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"kp_q12 = {kp}")
    print(f"ki_q12 = {ki}")
    print(f"preset_cpu_s = {preset_cpu:.1f}")

    behavioural = None
    if "dco" in BRINGUP_MODELS:
        behavioural = {"f_c": F_OUT, "fine_c": 128, "kdco": 1.25e6, "kquad": 0, "tau": 100e-12}
    elif MODE == "split":
        behavioural = fit_model(preset, workdir)
        print(f"model_kdco_mhz_per_lsb = {behavioural['kdco'] / 1e6:.4f}")

    # One largest step for every deck of the run, the walk included. A
    # collapse anywhere starts the whole sequence again at a smaller step.
    for attempt in range(RETRIES):
        step = TMAX * STEP_SHRINK ** attempt
        try:
            locked = sequence(preset, kp, ki, kdco, behavioural, corner, workdir, step)
            break
        except Collapse as error:
            print(f"note: {error}")
    else:
        fail(f"every attempt down to a {step * 1e12:.2f} ps step collapsed")
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"loop_cpu_s = {sum(SPENT):.1f}")
    print(f"locked = {int(locked)}")
    if AGREE_CASE:
        agreement(corner, workdir, AGREE_CASE, preset)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sequence(preset, kp, ki, kdco, behavioural, corner, workdir, step):
    """Walk, the settling run and, in the split mode, the cycles on
    transistors, all at one largest step. Returns whether the loop locked."""
    fine_q88 = int(round((preset["fine"] + preset.get("fine_frac", 0.0)) * 256))
    if behavioural and "dco" not in BRINGUP_MODELS:
        # The settling run starts from the model's own code for 4.0 GHz, as
        # the transistor runs start from a code refined in their own deck.
        fine_q88 = int(round(model_code(behavioural, F_OUT) * 256))
        print(f"model_preset_fine = {fine_q88 / 256:.3f}")

    plan = Plan(preset["band"], fine_q88, 0, kp, ki)
    plan.schedule()
    if behavioural:
        predicted, _, walk_figures = walk_phases(workdir, plan, behavioural, corner, step)
    else:
        predicted, walk_figures = refine_preset(workdir, plan, corner, kdco, step, blocks=True)
        THRESHOLDS.start(corner, workdir, walk_figures["blocks"])
    fine_q88 = plan.preset_fine
    if behavioural:
        target = 0
        behavioural = dict(behavioural)
        behavioural["phase0"] = DCO_PHASE0 + wrap(STEP_CYCLES - predicted)
        error = 0.0
    else:
        target = min(range(8), key=lambda t: abs(wrap(predicted - t / 8 - STEP_CYCLES)))
        error = wrap(predicted - target / 8 - STEP_CYCLES)
    plan = Plan(preset["band"], fine_q88, target, kp, ki)
    plan.stop_cycles = CYCLES_SPLIT if behavioural else CYCLES_FULL
    plan.schedule()
    figures = run_deck("settle", deck_text(plan, corner, workdir, behavioural), workdir, step)
    if int(float(figures["band_at_enable"])) != preset["band"]:
        fail("the band code on the DCO is not the one written")
    lock, rows = measure_lock(workdir, plan, HOLD, plan.first_edge, "settle.csv", spur=behavioural is None)

    run = "settling run, behavioural DCO" if behavioural else "whole transistor run"
    print(f"note: {run}, {corner['name']}, {plan.stop_cycles} reference cycles after the step, "
          f"start error predicted {error / F_OUT * 1e12:.2f} ps off a quarter cycle")
    start_error = float(lock["initial_error_ps"]) * 1e-12
    if abs(start_error - STEP_CYCLES / F_OUT) > START_TOLERANCE + abs(error) / F_OUT:
        fail(f"start error {start_error * 1e12:.1f} ps is not a quarter cycle")
    print(f"refined_fine = {fine_q88 / 256:.3f}")
    for key in ("initial_error_ps", "final_error_ps", "tdc_step_ps", "overshoot_pct",
                "dco_cycles_min", "dco_cycles_max"):
        print(f"{key} = {lock[key]}")
    if "settling_ns" in lock:
        print(f"settling_ns = {lock['settling_ns']}")
    if "spur_dbc" in lock:
        print(f"spur_dbc = {lock['spur_dbc']}")
        print(f"spur_tie_fs = {lock['spur_tie_fs']}")
    elif behavioural is None:
        print("note: no reference spur, the loop is not locked over the hold window")
    print(f"settle_cpu_s = {figures['cpu_s']}")
    print(f"walk_cpu_s = {walk_figures['cpu_s']}")
    locked = bool(int(lock["locked"]))

    if behavioural is None:
        # The model takes the offset at the run's code from the run's own
        # edges before the loop starts. The ring still slows by a few tenths
        # of a MHz over the next ten cycles, so the offset that the hold
        # window shows is printed beside it.
        _, _, slope = edge_phases(workdir, plan, "settle_open")
        held = held_offset(workdir, plan, rows, kdco)
        print(f"run_offset_mhz = {slope * F_REF / 1e6:.3f}")
        print(f"held_offset_mhz = {held / 1e6:.3f}")
        AGREE_CASE.update(band=preset["band"], fine_q88=fine_q88, target=target, kp=kp, ki=ki, kdco=kdco,
                          offset_hz=slope * F_REF, start_ps=float(lock["initial_error_ps"]),
                          edges=len(rows), csv=os.path.join(workdir, "settle.csv"),
                          blocks=walk_figures["blocks"])
        print_projection(figures, walk_figures, plan.stop_cycles)
        power = -float(figures["supply_current"]) * VDD * 1e3
        print(f"power_mw = {power:.4f}")
        return locked

    print(f"settling_locked = {int(locked)}")
    threshold = float(lock["final_error_ps"]) * 1e-12 * F_OUT
    return locked and transistors_in_lock(plan, threshold, corner, workdir, kdco, step)


# ---------------------------------------------------------------------------
# Agreement with the model
# ---------------------------------------------------------------------------
# The model repeats the whole transistor run's case: the same register
# writes, the offset at the run's own code and the start error measured on
# the transistor run. Its parameter file holds the preset band alone, on the
# point run's frequency and gain, the walk's block figures and the sampler
# and retimer thresholds of the model bench's short deck.

class Thresholds:
    """The threshold deck, run beside the settling deck in its own folder."""

    def __init__(self, seed_name=modellib.SEED_NAME, folder="thresholds"):
        self.thread = None
        self.result = None
        self.cpu = 0.0
        self.seed_name = seed_name
        self.folder = folder

    def start(self, corner, workdir, blocks):
        if self.thread is not None:
            return
        folder = os.path.join(workdir, self.folder)
        os.makedirs(folder, exist_ok=True)

        def job():
            first = len(dcolib.CPU_SECONDS)
            try:
                self.result = modellib.thresholds(folder, corner, blocks["slope"],
                                                  blocks["p0_rise"], self.seed_name)
            except Exception as error:  # noqa: BLE001
                self.result = error
            finally:
                self.cpu = sum(dcolib.CPU_SECONDS[first:])

        self.thread = threading.Thread(target=job)
        self.thread.start()

    def join(self):
        if self.thread is None:
            fail("the threshold deck never started")
        self.thread.join()
        if isinstance(self.result, Exception):
            fail(f"sampler thresholds: {self.result}")
        return self.result


THRESHOLDS = Thresholds()


def write_parameters(path, corner, preset, blocks, thresholds, seed_name=modellib.SEED_NAME):
    point = preset["point"]
    line = [point["f"] + point["kdco"] * (code - point["code"]) for code in (0, 128, 255)]
    lines = [
        f"# generated by benches/loop.py from the loop bench run at corner {corner['name']},",
        "# schematic figures (ASAP7 models, stated wire loads)",
        f"# band {point['band']}: the point run's {point['f'] / 1e9:.5f} GHz at fine {point['code']} "
        f"and its gain of {point['kdco'] / 1e6:.4f} MHz a code",
        "# DAC and band settling, ring start and receiver delay: the loop bench's walk",
        f"# samplers and retimer: the model bench's threshold deck, "
        f"{'seed ' + seed_name if seed_name else 'without mismatch'}",
        f"corner        {corner['name']}",
        f"vdd           {corner['vdd']:g}",
        f"f_ref         {F_REF:.6g}",
        f"band          {point['band']:3d} {line[0]:.6e} {line[1]:.6e} {line[2]:.6e}",
        f"dac_tau       {blocks['dac_tau']:.4e}",
        f"band_tau      {blocks['band_tau']:.4e}",
        f"dco_start     {blocks['dco_start']:.4e}",
        f"dco_phase0    {DCO_PHASE0:g}",
        f"refrx_delay   {blocks['refrx_delay']:.4e}",
    ]
    lines += [f"sampler       {k} {offset:.4e}" for k, offset in enumerate(thresholds["rise"])]
    lines += [
        f"counter_retime {thresholds['retime']:.4e}",
        f"counter_load  {thresholds['load']:.4e}",
        "# no noise: this file serves the noiseless runs alone",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def agreement(corner, workdir, case, preset):
    blocks = case["blocks"]
    thresholds = THRESHOLDS.join()
    for name, value in (("dac_tau", blocks["dac_tau"]), ("band_tau", blocks["band_tau"]),
                        ("dco_start", blocks["dco_start"])):
        if not value > 0:
            fail(f"the walk gives a {name} of {value * 1e12:.2f} ps")
    print(f"block_dac_tau_ps = {1e12 * blocks['dac_tau']:.2f}")
    print(f"block_band_tau_ps = {1e12 * blocks['band_tau']:.2f}")
    print(f"block_fine_step_mhz = {blocks['fine_step_hz'] / 1e6:.2f}")
    print(f"block_band_step_mhz = {blocks['band_step_hz'] / 1e6:.2f}")
    print(f"block_dco_start_ps = {1e12 * blocks['dco_start']:.2f}")
    print(f"block_refrx_delay_ps = {1e12 * blocks['refrx_delay']:.2f}")
    for k in range(8):
        print(f"block_sampler{k}_rise_ps = {1e12 * thresholds['rise'][k]:.2f}")
    print(f"block_counter_retime_ps = {1e12 * thresholds['retime']:.2f}")
    print(f"block_counter_load_ps = {1e12 * thresholds['load']:.2f}")
    print(f"block_thresholds_cpu_s = {THRESHOLDS.cpu:.1f}")

    before = children_cpu()
    params = os.path.join(workdir, "agree_params.txt")
    write_parameters(params, corner, preset, blocks, thresholds)
    figures = agree_run(params, case, "model.csv", own_gain=True)
    print(f"note: agreement of the model's agree run (model.csv) with the whole transistor "
          f"run (settle.csv), {corner['name']}, offset {case['offset_hz'] / 1e6:.3f} MHz at the "
          f"run's code, start error {case['start_ps']:.2f} ps")
    for key in AGREE_KEYS:
        print(f"{key} = {figures[key]}")
    print(f"model_part_cpu_s = {THRESHOLDS.cpu + children_cpu() - before:.1f}")
    if ATTEMPTS:
        overshoot_attempts(corner, workdir, case, preset, blocks)


AGREE_KEYS = ("settling_ns_model", "settling_ns_transistor", "overshoot_pct_model",
              "overshoot_pct_transistor", "overshoot_raw_pct_model", "overshoot_raw_pct_transistor",
              "limit_cycle_cycles_model", "limit_cycle_cycles_transistor", "limit_cycle_pp_ps_model",
              "limit_cycle_pp_ps_transistor", "settling_error_pct", "overshoot_error_pct")


def agree_run(params, case, csv_name, own_gain):
    """The model's repeat of the transistor case on one parameter file, held
    against settle.csv by agreemeas."""
    import model
    try:
        model_csv = os.path.join(os.path.dirname(params), csv_name)
        options = ["--band", str(case["band"]),
                   "--fine-q88", str(case["fine_q88"]), "--target", str(case["target"]),
                   "--kp-q12", str(case["kp"]), "--ki-q12", str(case["ki"]),
                   "--offset-hz", f"{case['offset_hz']:.6g}",
                   "--start-ps", f"{case['start_ps']:.3f}", "--edges", str(case["edges"]),
                   "--csv", model_csv]
        if own_gain:
            options += ["--kdco-hz", f"{case['kdco']:.6g}"]
        model.model(params, "agree", *options)
        figures, _ = model.run_tool([model.AGREEMEAS, model_csv, case["csv"]])
    except Exception as error:  # noqa: BLE001
        fail(f"agreement with the model: {error}")
    missing = [key for key in AGREE_KEYS if key not in figures]
    if missing:
        fail(f"agreemeas printed no {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------------------
# Overshoot attempts
# ---------------------------------------------------------------------------
# The three recorded attempts at the overshoot agreement on one transistor
# run: 1 the model bench's whole table and its seeded samplers, 2 the
# shipped comparison above, 3 as 2 with samplers without mismatch.

def overshoot_attempts(corner, workdir, case, preset, blocks):
    import model
    folder = os.path.join(workdir, "attempt1")
    os.makedirs(folder, exist_ok=True)
    try:
        table = model.block_parameters(folder, corner, "loop bench attempt 1",
                                       prefix="attempt1_block_", noise=False)
    except Exception as error:  # noqa: BLE001
        fail(f"attempt 1 block runs: {error}")
    first = agree_run(table, case, "model_attempt1.csv", own_gain=False)

    plain = Thresholds(seed_name=None, folder="thresholds_plain")
    plain.start(corner, workdir, blocks)
    thresholds = plain.join()
    params = os.path.join(workdir, "attempt3_params.txt")
    write_parameters(params, corner, preset, blocks, thresholds, seed_name=None)
    third = agree_run(params, case, "model_attempt3.csv", own_gain=True)

    for label, figures in (("attempt1", first), ("attempt3", third)):
        for key in AGREE_KEYS:
            print(f"{label}_{key} = {figures[key]}")


def print_projection(figures, walk_figures, cycles):
    """The last walk is the transistor run's own prefix, so the difference is
    the cost of the closed loop, projected to the whole 300 ns run."""
    per_ns = (float(figures["cpu_s"]) - float(walk_figures["last_walk_cpu_s"])) / (cycles * T_REF * 1e9)
    print(f"transistor_cpu_s_per_ns = {per_ns:.2f}")
    print(f"projected_full_min = {per_ns * 300 / 60:.1f}")


def held_offset(workdir, plan, rows, kdco):
    """Frequency offset at the run's rounded code, from the hold window."""
    codes = [line.split() for line in open(os.path.join(workdir, "codes.txt")).readlines()[1:]]
    times = [float(c[0]) for c in codes]
    fines = [float(c[1]) for c in codes]
    last = len(rows) - 1
    first = last - HOLD
    used = [code_at(times, fines, edge_time(plan.first_edge + i) + 1.0e-9) for i in range(first, last)]
    drift = (rows[last][1] - rows[first][1]) * 1e-12 / ((rows[last][0] - rows[first][0]) * 1e-9)
    code = (plan.preset_fine + 128) >> 8
    return drift * F_OUT + kdco * (code - sum(used) / len(used))


def code_at(times, values, when):
    """Last sampled value at or before when."""
    index = max(0, min(len(times) - 1, bisect.bisect_right(times, when) - 1))
    return values[index]


def transistors_in_lock(settled, threshold, corner, workdir, kdco, step):
    """Ten reference cycles on transistors, started in lock.

    The run starts within half a step of the samplers' own threshold, which
    is where the settled loop dithers (threshold, in DCO cycles, from the
    settling run of the same script). A correction is judged by the fine
    code's move against the sampled error: at every edge where the error
    changes sign, the proportional kick must move the code against the new
    error, and no edge may move it with the error."""
    codes = [line.split() for line in open(os.path.join(workdir, "codes.txt")).readlines()[1:]]
    times = [float(c[0]) for c in codes]
    fines = [float(c[1]) for c in codes]
    window = [fines[i] for i in range(len(times))
              if times[i] >= edge_time(settled.first_edge + settled.stop_cycles - HOLD)]
    fine_q88 = int(round(sum(window) / len(window) * 256))

    plan = Plan(settled.band, fine_q88, 0, settled.kp, settled.ki)
    plan.schedule()
    predicted, walk_figures = refine_preset(workdir, plan, corner, kdco, step)
    fine_q88 = plan.preset_fine
    target = min(range(8), key=lambda t: abs(wrap(predicted - t / 8 - threshold)))
    plan = Plan(settled.band, fine_q88, target, settled.kp, settled.ki)
    plan.stop_cycles = CYCLES_IN_LOCK
    plan.schedule()
    figures = run_deck("inlock", deck_text(plan, corner, workdir, None), workdir, step)
    lock, in_rows = measure_lock(workdir, plan, CYCLES_IN_LOCK - 2, plan.first_edge, "inlock.csv")

    counts = [c for _, _, c in in_rows[:-1]]
    count_ok = all(c == N for c in counts)
    step_ps = float(lock["tdc_step_ps"])
    threshold_ps = threshold / F_OUT * 1e12
    errors = [e - threshold_ps for _, e, _ in in_rows]

    # sampled error and fine code about each update edge
    codes = [line.split() for line in open(os.path.join(workdir, "codes.txt")).readlines()[1:]]
    times = [float(c[0]) for c in codes]
    fines = [float(c[1]) for c in codes]
    sampled = [float(c[3]) for c in codes]
    judged, wrong, previous = 0, 0, None
    for edge in range(plan.first_edge, plan.first_edge + CYCLES_IN_LOCK):
        error = round(code_at(times, sampled, edge_time(edge + 1) - 0.5e-9))
        move = (round(code_at(times, fines, edge_time(edge + 1) + 1.0e-9))
                - round(code_at(times, fines, edge_time(edge + 1) - 0.5e-9)))
        if move * error > 0:
            wrong += 1
        if previous is not None and error * previous < 0:
            judged += 1
            if move * error >= 0:
                wrong += 1
        previous = error
    sign_ok = judged > 0 and wrong == 0 and all(abs(e) <= step_ps for e in errors)
    power = -float(figures["supply_current"]) * VDD * 1e3
    print(f"inlock_threshold_ps = {threshold_ps:.3f}")
    print(f"inlock_initial_error_ps = {errors[0]:.3f}")
    print(f"inlock_count_ok = {int(count_ok)}")
    print(f"inlock_kicks_judged = {judged}")
    print(f"inlock_wrong_moves = {wrong}")
    print(f"inlock_sign_ok = {int(sign_ok)}")
    print(f"inlock_cpu_s = {figures['cpu_s']}")
    print(f"inlock_walk_cpu_s = {walk_figures['cpu_s']}")
    print_projection(figures, walk_figures, CYCLES_IN_LOCK)
    print(f"power_mw = {power:.4f}")
    return count_ok and sign_ok


if __name__ == "__main__":
    main()
