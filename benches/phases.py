#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phases.py            phase spacing at 4.0 GHz under device mismatch
# ---------------------------------------------------------------------------

import math
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import refsource  # noqa: E402
from benchlib import RAMP, ROOT, TOP, crossings  # noqa: E402

SPACINGMEAS = os.path.join(ROOT, "build/bin/spacingmeas")

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

F_TARGET   = 4.0e9
F_REF      = 250e6
T_REF      = 1 / F_REF
REF_START  = 2e-9            # first rising edge of ref_in
REF_EDGE   = 100e-12         # ref_in 10-90 % edge
REF_SWING  = 0.35
EN_TIME    = 0.1e-9          # DCO enable
START      = 0.6e-9          # enable to the first measured edge
CYCLES     = 6               # whole cycles measured, the reference edge among them
SETTLE     = 0.2e-9          # after a code step in the search runs
SEARCH_WINDOW = 1.25e-9      # measured at each search step
STEP       = 4e-12           # largest time step, shrunk after a collapse
RETRIES    = 5               # smaller steps tried, down to 2 ps
STEP_SHRINK = 0.8
FINE_MARGIN = 8              # codes kept off either end of the fine range
F_TOLERANCE = 4e6            # Hz, nominal offset that needs no further walk
WALKS      = 3               # nominal runs at most

SIGMA_ONE_FIN = 15e-3        # V, threshold offset of a one-fin device

# Twenty fixed seeds, named in the printed figures
SEEDS = [
    ("alder",   1201), ("ash",     1307), ("aspen",   1409), ("beech",   1511),
    ("birch",   1613), ("cedar",   1721), ("cherry",  1823), ("elm",     1931),
    ("fir",     2003), ("hazel",   2111), ("holly",   2213), ("juniper", 2311),
    ("larch",   2411), ("linden",  2503), ("maple",   2609), ("oak",     2707),
    ("pine",    2801), ("rowan",   2903), ("spruce",  3001), ("willow",  3109),
]

# The crossing runs take one named seed (PHASES_SEED=aspen, the worst at
# tt, ss and ff) in place of all twenty.
ONE_SEED = os.environ.get("PHASES_SEED")

SPENT = benchlib.CPU_SECONDS
shrinks = 0                  # collapses so far, each shrinking the step


class BenchError(benchlib.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------
# Subcircuits are read as logical lines: comments dropped, continuations
# joined. Every device sits in a kit cell or one of our blocks, and an
# instance of either may need its own offsets, so the mismatch decks give
# each instance path its own copy of every subcircuit that holds devices.

class Subckt:
    def __init__(self, fields):
        self.name = fields[1]
        rest = fields[2:]
        count = next((i for i, f in enumerate(rest) if "=" in f or f.lower() == "params:"), len(rest))
        self.ports = rest[:count]
        self.parameters = rest[count:]
        self.body = []

    def header(self, name):
        return " ".join([".subckt", name, *self.ports, *self.parameters])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    subckts, loose, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise BenchError(f"nested subcircuit in {current.name}")
            current = Subckt(line.split())
        elif word == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            subckts.setdefault(current.name.lower(), current)
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            loose.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return subckts, loose


def instance_target(line):
    names = [f for f in line.split()[1:] if "=" not in f]
    if len(names) < 2:
        raise BenchError(f"instance with no subcircuit: {line}")
    return names[-1]


def device_line(line, offset):
    """A device line without its trailing comment, with its offset added."""
    text = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
    if re.search(r"(?i)\bdelvtrand\s*=", text):
        raise BenchError(f"device already carries an offset: {line}")
    return text if offset is None else f"{text} delvtrand={offset:.6g}"


def fins(line):
    found = re.search(r"(?i)\bnfin\s*=\s*([0-9.eE+-]+)", line)
    return float(found.group(1)) if found else 1.0


class Netlist:
    """The cells with the top level, written once for every seed."""

    def __init__(self, cells_text, top_text):
        self.subckts, self.loose = parse(cells_text + "\n" + top_text)
        if "ikadro" not in self.subckts:
            raise BenchError("no subcircuit ikadro in the top level")
        for sub in self.subckts.values():
            for line in sub.body:
                if line[0] in "mM":
                    raise BenchError(f"{sub.name}: MOSFET {line.split()[0]} is not a BSIM-CMG device")
                if line[0] in "xX" and instance_target(line).lower() not in self.subckts:
                    raise BenchError(f"{sub.name}: no subcircuit {instance_target(line)}")
        self.holds = {}
        self.ports = self.subckts["ikadro"].ports

    def holds_devices(self, name):
        name = name.lower()
        if name not in self.holds:
            self.holds[name] = False
            sub = self.subckts[name]
            self.holds[name] = any(
                line[0] in "nN" or (line[0] in "xX" and self.holds_devices(instance_target(line)))
                for line in sub.body)
        return self.holds[name]

    def text(self, seed=None):
        """Returns (netlist text, top subcircuit name, device count). Every
        device of a seeded copy gets a Gaussian offset drawn from the seed
        and its own instance path alone."""
        copies, count = [], [0]

        def copy(name, path):
            sub = self.subckts[name.lower()]
            unique = f"{sub.name}__{len(copies)}"
            copies.append(None)
            index = len(copies) - 1
            lines = [sub.header(unique)]
            for line in sub.body:
                head = line.split()[0].lower()
                if head[0] == "n":
                    count[0] += 1
                    offset = None
                    if seed is not None:
                        draw = random.Random(f"{seed}:{path}.{head}")
                        offset = draw.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(fins(line)))
                    lines.append(device_line(line, offset))
                elif head[0] == "x" and self.holds_devices(instance_target(line)):
                    target = instance_target(line)
                    child = copy(target, f"{path}.{head}")
                    fields = line.split()
                    position = max(i for i, f in enumerate(fields) if f == target)
                    fields[position] = child
                    lines.append(" ".join(fields))
                else:
                    lines.append(line)
            lines.append(f".ends {unique}")
            copies[index] = "\n".join(lines)
            return unique

        top = copy("ikadro", "xtop")
        plain = ["\n".join([s.header(s.name), *s.body, f".ends {s.name}"])
                 for key, s in self.subckts.items() if not self.holds_devices(key)]
        text = "\n\n".join(["* generated by benches/phases.py from the bench's cells and the top level",
                            *self.loose, *plain, *copies]) + "\n"
        return text, top, count[0]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# A schedule is a list of (time in s, band, fine) steps, the first at t = 0.
# Each code bit is a PWL source into the top level's own kit buffer.

def code_bits(ports, field):
    bits = sorted(int(p[len(field):]) for p in ports if re.fullmatch(rf"{field}\d+", p))
    if not bits or bits != list(range(len(bits))):
        raise BenchError(f"the top level has no whole {field} code")
    return len(bits)


def bit_pwl(schedule, field, bit, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for time, band, fine in schedule:
        code = band if field == "band" else fine
        value = vdd if (code >> bit) & 1 else 0.0
        if value != level:
            if time > 0:
                points.append((time, level))
            points.append((time + RAMP, value))
            level = value
    points.append((1.0, level))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def deck(title, netlist_path, top, ports, schedule, stop, step, datafile, env, clocked):
    vdd = env["vdd"]
    first = REF_START if clocked else 1e-6
    pulse = refsource.reference_pwl(first, stop, REF_SWING, REF_EDGE)
    nets = ["0" if p == "vss" else p for p in ports]
    saves = [f"v(xtop.p{k})" for k in range(8)] + ["v(ref)"]
    lines = [
        title,
        f".include {env['header']}",
        f".include {netlist_path}",
        "",
        *benchlib.supply(),
        "",
        "* enables and codes behind 20 ps edges",
        *benchlib.driver("pll_en", f"PWL(0 0 {RAMP:.4g} {{vdd}})"),
        *benchlib.driver("out_en", f"PWL(0 0 {RAMP:.4g} {{vdd}})"),
        *benchlib.driver("cnt_en", "0"),
        *benchlib.driver("dco_en", f"PWL(0 0 {EN_TIME:.4g} 0 {EN_TIME + RAMP:.4g} {{vdd}})"),
    ]
    for field in ("band", "fine"):
        for bit in range(code_bits(ports, field)):
            lines += benchlib.driver(f"{field}{bit}", f"PWL({bit_pwl(schedule, field, bit, vdd)})")
    lines += [
        "",
        "* reference from 50 ohm",
        f"Vref ref_src 0 {pulse}",
        "Rref ref_src ref_in {50*res_spread}",
        "",
        "Xtop " + " ".join(nets) + f" {top}",
        "Cpin clk_out 0 {20f*cap_spread}",
        "",
        benchlib.SOLVER,
        *benchlib.transient(stop, step, datafile, saves),
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def simulate(name, make_deck, stop, workdir):
    """Runs one deck, at a smaller largest step each time the step collapses.
    Later decks start at the step that last ran."""
    global shrinks
    while shrinks < RETRIES:
        step = STEP * STEP_SHRINK ** shrinks
        try:
            return benchlib.run_transient(workdir, name, make_deck(step, name + ".dat"), stop)
        except benchlib.Collapse:
            print(f"note: {name} collapsed its time step at a {step * 1e12:.2f} ps largest step")
            shrinks += 1
    raise BenchError(f"{name}: every step down to {step * 1e12:.2f} ps collapsed")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

rising_edges = crossings


def phase_edges(data, vdd, begin, end):
    return sorted((t, k) for k in range(8)
                  for t in rising_edges(data["time"], data[f"v(xtop.p{k})"], vdd / 2)
                  if begin <= t <= end)


def differential_edges(data, begin, end):
    """Zero crossings of p(k) - p(k+4), as the samplers compare them."""
    edges = []
    for k in range(8):
        a, b = data[f"v(xtop.p{k})"], data[f"v(xtop.p{(k + 4) % 8})"]
        zeros = crossings(data["time"], [x - y for x, y in zip(a, b)], 0.0)
        edges += [(t, k) for t in zeros if begin <= t <= end]
    return sorted(edges)


def frequency(edges, begin, end):
    """Mean frequency from merged eight-phase edges in [begin, end]. Each
    period spans eight edges, so spacing errors cancel."""
    inside = [t for t, _ in edges if begin <= t <= end]
    cycles = (len(inside) - 1) // 8
    if cycles < 2:
        return None
    return cycles / (inside[8 * cycles] - inside[0])


def write_edges(path, edges):
    with open(path, "w") as handle:
        handle.write("# phase time_s, generated by benches/phases.py\n")
        for time, phase in edges:
            handle.write(f"{phase} {time:.9e}\n")


def spacing(paths, min_cycles):
    result = subprocess.run([SPACINGMEAS, "--min-cycles", str(min_cycles), *paths],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"spacing measurement failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = value.strip()
    return figures


# ---------------------------------------------------------------------------
# Search for 4.0 GHz
# ---------------------------------------------------------------------------
# Runs from the disabled ring, without mismatch, with the reference edge past
# the run, because a sampler deciding on the ring's edges can collapse the
# time step. The first run measures two bands near the top at the middle fine
# code. The period is close to linear in the band code, so the band for
# 4.0 GHz follows from the two. The second steps the fine code at that band,
# and the code is interpolated. A band whose fine range misses 4.0 GHz is
# moved by the period still missing. The nominal run then corrects the code
# from its own frequency, because the search steps see the ring before it
# has settled and with the samplers idle.

def stepped(name, steps, bench):
    """Frequency of each (band, fine) step, measured over SEARCH_WINDOW
    after SETTLE, the first step after the start as well."""
    schedule, windows, time = [], [], 0.0
    for index, (band, fine) in enumerate(steps):
        begin = time + (EN_TIME + START if index == 0 else SETTLE)
        end = begin + SEARCH_WINDOW
        schedule.append((time, band, fine))
        windows.append((begin, end))
        time = end
    data = bench.run(name, schedule, time, clocked=False)
    edges = phase_edges(data, bench.env["vdd"], 0.0, time)
    found = []
    for (begin, end), (band, fine) in zip(windows, steps):
        f = frequency(edges, begin, end)
        if f is None:
            raise BenchError(f"{name}: no frequency at band {band}, fine {fine}")
        print(f"search_b{band}_f{fine}_ghz = {f / 1e9:.4f}")
        found.append(f)
    return found


def find_codes(bench):
    bands = 1 << code_bits(bench.netlist.ports, "band")
    fines = 1 << code_bits(bench.netlist.ports, "fine")
    middle = fines // 2

    # two bands near the top at the middle fine code
    pair = [bands - 1, bands - 1 - bands // 8]
    found = stepped("search_band", [(b, middle) for b in pair], bench)
    slope = (1 / found[0] - 1 / found[1]) / (pair[0] - pair[1])
    if not slope < 0:
        raise BenchError("the band code does not raise the frequency")
    band = pair[0] + (1 / F_TARGET - 1 / found[0]) / slope
    band = min(max(int(round(band)), 0), bands - 1)

    # fine code at that band
    codes = [FINE_MARGIN, middle, fines - 1 - FINE_MARGIN]
    for _ in range(3):
        rates = stepped(f"search_fine_b{band}", [(band, c) for c in codes], bench)
        if rates[0] <= F_TARGET <= rates[-1]:
            part = 0 if F_TARGET < rates[1] else 1
            low, high = codes[part:part + 2], rates[part:part + 2]
            kdco = (high[1] - high[0]) / (low[1] - low[0])
            return band, int(round(low[0] + (F_TARGET - high[0]) / kdco)), kdco
        nearest = rates[0] if rates[0] > F_TARGET else rates[-1]
        move = int(round((1 / F_TARGET - 1 / nearest) / slope))
        if move == 0:
            move = -1 if rates[0] > F_TARGET else 1
        if not 0 <= band + move < bands:
            break
        band += move
    raise BenchError(f"no band holds {F_TARGET / 1e9:.1f} GHz within its fine range; band {band} "
                     f"spans {rates[0] / 1e9:.3f} to {rates[-1] / 1e9:.3f} GHz")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self):
        self.env = benchlib.corner()
        self.workdir = self.env["dir"]
        cells = open(self.env["netlist"]).read()
        self.netlist = Netlist(cells, open(TOP).read())

    def netlist_file(self, seed_name, seed):
        path = os.path.join(self.workdir, f"cells_{seed_name}.spice")
        text, top, count = self.netlist.text(seed)
        with open(path, "w") as handle:
            handle.write(text)
        self.devices = count
        return path, top

    def run(self, name, schedule, stop, seed_name="nominal", seed=None, clocked=True):
        path, top = self.netlist_file(seed_name, seed)
        title = f"* phase spacing, {name}, {self.env['name']}"
        return simulate(name, lambda step, datafile: deck(
            title, path, top, self.netlist.ports, schedule, stop, step, datafile, self.env,
            clocked), stop, self.workdir)


def chosen_seeds():
    if ONE_SEED is None:
        return SEEDS
    chosen = [(name, seed) for name, seed in SEEDS if name == ONE_SEED]
    if not chosen:
        raise BenchError(f"PHASES_SEED names no seed: {ONE_SEED}")
    return chosen


def main():
    for path in (SPACINGMEAS, TOP):
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing; run make first")
    runs = chosen_seeds()
    bench = Bench()
    benchlib.write_spiceinit(bench.workdir)
    vdd = bench.env["vdd"]

    band, fine, kdco = find_codes(bench)
    fine_max = (1 << code_bits(bench.netlist.ports, "fine")) - 1
    search_cpu = sum(SPENT)
    # The spacing window ends a fifth of a cycle after its last whole cycle,
    # and the worst seed at tt read 0.005 ps less with the cycle and a half of
    # before. The walks still measure the frequency over that longer window,
    # because the ring is still speeding up by about 1 MHz a cycle there.
    window = (EN_TIME + START, EN_TIME + START + (CYCLES + 0.2) / F_TARGET)
    walk_end = EN_TIME + START + (CYCLES + 1.5) / F_TARGET

    def measure(seed_name, seed, end=window[1]):
        data = bench.run(f"phases_{seed_name}", [(0.0, band, fine)], end + 20e-12,
                         seed_name, seed)
        clocks = [t for t in rising_edges(data["time"], data["v(ref)"], vdd / 2)
                  if window[0] <= t <= window[1]]
        if not clocks:
            raise BenchError(f"{seed_name}: the samplers were not clocked while measured")
        paths = [os.path.join(bench.workdir, f"{seed_name}.{kind}")
                 for kind in ("edges", "differential")]
        write_edges(paths[0], phase_edges(data, vdd, *window))
        write_edges(paths[1], differential_edges(data, *window))
        return paths, frequency(phase_edges(data, vdd, window[0], end), window[0], end)

    # nominal run, walked to 4.0 GHz
    for walk in range(WALKS):
        paths, f = measure("nominal", None, walk_end)
        if f is None:
            raise BenchError("the nominal run shows no frequency")
        print(f"walk{walk}_fine = {fine}")
        print(f"walk{walk}_ghz = {f / 1e9:.4f}")
        step = int(round((F_TARGET - f) / kdco))
        if abs(f - F_TARGET) <= F_TOLERANCE or step == 0 or walk == WALKS - 1:
            break
        fine = min(max(fine + step, 0), fine_max)
    single, differential = [paths[0]], [paths[1]]

    # one run a seed
    for seed_name, seed in runs:
        paths, _ = measure(seed_name, seed)
        single.append(paths[0])
        differential.append(paths[1])

    results = {}
    for kind, paths in (("single", single), ("differential", differential)):
        results[kind] = (spacing(paths[:1], CYCLES), spacing(paths[1:], CYCLES))
        for figures in results[kind]:
            for key, value in figures.items():
                if key.endswith(".order"):
                    order = value.split()
                    start = order.index("0")
                    if order[start:] + order[:start] != [str(k) for k in range(8)]:
                        raise BenchError(f"{kind} edges of {key[:-6]} occur as {value}, not 0 to 7")

    nominal, seeds = results["single"]
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"f_ghz = {f / 1e9:.4f}")
    print(f"mismatched_devices = {bench.devices}")
    for seed_name, _ in runs:
        print(f"spacing_{seed_name}_ps = {float(seeds[seed_name + '.spacing_error_ps']):.3f}")
    print(f"spacing_error_differential_nominal_ps = "
          f"{float(results['differential'][0]['spacing_error_ps']):.3f}")
    print(f"spacing_error_differential_ps = {float(results['differential'][1]['spacing_error_ps']):.3f}")
    print(f"spacing_error_nominal_ps = {float(nominal['spacing_error_ps']):.3f}")
    print(f"spacing_error_ps = {float(seeds['spacing_error_ps']):.3f}")
    print(f"worst_seed = {seeds['worst_run']}")
    print(f"seeds = {len(runs)}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"cpu_s = {sum(SPENT):.1f}")


if __name__ == "__main__":
    try:
        main()
    except benchlib.SimulationError as error:
        print(f"phases: {error}", file=sys.stderr)
        print(f"cpu_s = {sum(SPENT):.1f}")
        sys.exit(1)
