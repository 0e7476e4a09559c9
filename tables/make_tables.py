#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_tables.py
# Sweeps ASAP7 devices and writes the sizing tables
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TABLES = REPO / "tables"
BUILD = REPO / "build" / "tables"
COMMAND = "python3 tables/make_tables.py"

# ------------------------------------------------------------------------------
# Corner and sweep settings
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    title: str
    model_card: str
    vdd: float
    temperature: float
    res_spread: float
    cap_spread: float

    @property
    def vds_half(self):
        return self.vdd / 2


CORNERS = [
    Corner("tt", "typical", "7nm_TT.pm", 0.700,  25, 1.0, 1.0),
    Corner("ss", "slow",    "7nm_SS.pm", 0.665,  85, 1.2, 1.2),
    Corner("ff", "fast",    "7nm_FF.pm", 0.735, -40, 0.8, 0.8),
]

VGS_STEP = 0.025
FINE_STEP = 0.005
GMID_TARGETS = [20, 18, 15, 12, 10, 8, 5]
FIXED_LOAD_FF = 1.0

FLAVOURS = ["rvt", "lvt"]
LENGTHS = ["20n", "40n"]
FINS = [1, 2, 4]
RING_FINS = [1, 2]
FANOUT_LOADS = ["fo4", "load"]

DEVICES = [
    (polarity, flavour, length)
    for polarity in ("n", "p")
    for flavour in FLAVOURS
    for length in LENGTHS
]


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------
def find_pdk_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    models = {corner.name: Path(pdk_root) / "asap7" / "models" / "ngspice" / corner.model_card
              for corner in CORNERS}
    for path in (osdi, *models.values()):
        if not path.is_file():
            raise TableError(f"missing PDK file {path}")
    return osdi, models


def prepare_build(build, corner, osdi, model_card):
    folder = build / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()

    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "corner.inc").write_text(
        f".include {model_card}\n"
        f".temp {corner.temperature}\n"
        f".param vdd={corner.vdd} res_spread={corner.res_spread} "
        f"cap_spread={corner.cap_spread}\n"
    )
    return folder


def write_decks(folder):
    decks = [folder / "gmid.sp"]
    decks[0].write_text((TABLES / "gmid.sp").read_text())

    template = (TABLES / "delay.sp").read_text()
    for flavour in FLAVOURS:
        for length in LENGTHS:
            deck = folder / f"{delay_name(flavour, length)}.sp"
            deck.write_text(template.replace("FLAVOUR", flavour).replace("LENGTH", length))
            decks.append(deck)
    return decks


def delay_name(flavour, length):
    return f"delay_{flavour}_{length[:-1]}"


def run_deck(deck):
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
        )
        # wait4 reports this run's own CPU time, which RUSAGE_CHILDREN cannot split
        # between parallel runs.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")

    # ASAP7 runs can abort with exit code 0, so the closing echo is required too.
    problems = []
    if process.returncode != 0:
        problems.append(f"exit code {process.returncode}")
    if not re.search(r"^(sweep|run) complete", text, re.MULTILINE):
        problems.append("no closing line in the log")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed" in line:
            problems.append(line.strip())
    if problems:
        raise TableError(f"{deck.parent.name}/{deck.stem}: " + "; ".join(problems[:5])
                         + f" (see {log_path})")
    return text, usage.ru_utime + usage.ru_stime


def run_all(decks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(decks, pool.map(run_deck, decks)))


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------
def read_sweep(path, corner):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    expected = round(corner.vdd / FINE_STEP) + 1
    if len(rows) != expected:
        raise TableError(f"{path.name}: {len(rows)} points, expected {expected}")

    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
    for name, values in columns.items():
        if any(not math.isfinite(value) for value in values):
            raise TableError(f"{path.name}: non-finite value in {name}")
    return columns


def device_curves(columns, polarity, flavour, length):
    instance = f"n{polarity}_{flavour}_{length[:-1]}"
    curves = {"vgs": columns["v-sweep"]}
    for quantity in ("ids", "gm", "gds", "cgg"):
        key = f"@{instance}[{quantity}]"
        if key not in columns:
            raise TableError(f"sweep has no vector {key}")
        curves[quantity] = [abs(value) for value in columns[key]]
    if min(curves["ids"]) <= 0 or min(curves["cgg"]) <= 0:
        raise TableError(f"{instance}: zero current or capacitance in the sweep")
    curves["gmid"] = [gm / ids for gm, ids in zip(curves["gm"], curves["ids"])]
    curves["gain"] = [gm / gds for gm, gds in zip(curves["gm"], curves["gds"])]
    curves["ft"] = [gm / (2 * math.pi * cgg) for gm, cgg in zip(curves["gm"], curves["cgg"])]
    return curves


def read_measures(text, name, required):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in required if key not in values]
    if missing:
        raise TableError(f"{name}: no value for " + ", ".join(missing))
    return values


# ------------------------------------------------------------------------------
# gm/ID interpolation
# ------------------------------------------------------------------------------
def at_gmid(curves, target):
    # Start at the peak so that only the falling side of the curve is searched.
    gmid = curves["gmid"]
    start = max(range(len(gmid)), key=lambda k: gmid[k])
    for k in range(start, len(gmid) - 1):
        if gmid[k] >= target > gmid[k + 1]:
            point = between(curves, k, (gmid[k] - target) / (gmid[k] - gmid[k + 1]))
            point["gmid"] = target
            return point
    return None


def at_vgs(curves, vgs):
    # The half-supply bias falls between sweep points at ss and ff.
    position = vgs / FINE_STEP
    k = round(position)
    if abs(position - k) < 1e-6:
        share = 0.0
    else:
        k = math.floor(position)
        share = position - k
    if not 0 <= k < len(curves["vgs"]) or abs(curves["vgs"][k] - k * FINE_STEP) > 1e-6:
        raise TableError(f"sweep point {vgs} V not found")
    if share == 0.0:
        point = {quantity: curves[quantity][k] for quantity in ("vgs", "ids", "gm", "gds", "cgg")}
        point.update(gmid=curves["gmid"][k], gain=curves["gain"][k], ft=curves["ft"][k])
        return point
    point = between(curves, k, share)
    point["gmid"] = point["gm"] / point["ids"]
    return point


def between(curves, k, share):
    point = {"vgs": curves["vgs"][k] + share * (curves["vgs"][k + 1] - curves["vgs"][k])}
    for quantity in ("ids", "gm", "gds"):
        low, high = curves[quantity][k], curves[quantity][k + 1]
        point[quantity] = low * (high / low) ** share
    point["cgg"] = curves["cgg"][k] + share * (curves["cgg"][k + 1] - curves["cgg"][k])
    point["gain"] = point["gm"] / point["gds"]
    point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
    return point


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def number(value, digits=3):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if -2 <= magnitude < 5:
        return f"{value:.{max(0, digits - 1 - magnitude)}f}"
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    numeric = [all(re.fullmatch(r"[-+0-9.e]+", str(cell)) for cell in column[1:])
               for column in columns]

    def line(cells):
        padded = [str(c).rjust(w) if right else str(c).ljust(w)
                  for c, w, right in zip(cells, widths, numeric)]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (w + 1) + (":" if right else "-") for w, right in zip(widths, numeric)]
    return "\n".join([line(header), "|" + "|".join(rule) + "|"] + [line(row) for row in rows])


def generated_note(source):
    return (
        f"Generated by `{COMMAND}` from `{source}`. "
        "Do not edit this file by hand. Change the deck or the script and rerun the command."
    )


def corner_note(corner):
    return (
        f"Corner {corner.name} uses {corner.model_card} at {volts(corner.vdd)} V and "
        f"{corner.temperature} °C, with res_spread = {corner.res_spread} and "
        f"cap_spread = {corner.cap_spread}."
    )


def volts(value):
    return f"{value:g}"


def device_name(polarity, flavour, length):
    return f"{polarity}mos_{flavour} L={length}"


# ------------------------------------------------------------------------------
# gm/ID document
# ------------------------------------------------------------------------------
def gmid_document(corner, half, full):
    vdd, vds_half = volts(corner.vdd), volts(corner.vds_half)
    out = [f"# ASAP7 gm/ID table, {corner.title} corner", "", generated_note("tables/gmid.sp"), ""]
    out += [corner_note(corner) + " The sweep has no resistor or capacitor of its own, "
            "so neither spread enters it.", ""]

    out += ["## 1 Conditions", ""]
    out.append(
        f"Each device has one fin and is biased alone, with its body tied to its source. "
        f"The models are {corner.model_card} (BSIM-CMG through OSDI) at {corner.temperature} °C. "
        f"VGS is swept from 0 to {vdd} V at VDS = {vds_half} V and again at VDS = {vdd} V. "
        "For PMOS devices VGS, VDS and every current are magnitudes."
    )
    out.append("")
    out.append(
        "ID, gm, gds and Cgg are the model's own operating-point values. "
        "Cgg is the total gate capacitance, including overlap and fringe, "
        "and fT is gm/(2π Cgg). No wire load is included."
    )
    out.append("")

    out += ["## 2 Summary", ""]
    out.append("The table below gives the main figures of each device per fin.")
    out.append("")
    rows = []
    for device in DEVICES:
        h, f = half[device], full[device]
        middle, top = at_vgs(h, corner.vds_half), at_vgs(f, corner.vdd)
        peak = max(range(len(h["ft"])), key=lambda k: h["ft"][k])
        rows.append([
            device_name(*device),
            number(top["ids"] * 1e6),
            number(f["ids"][0] * 1e12),
            number(middle["gmid"]),
            number(middle["gain"]),
            number(h["ft"][peak] * 1e-9),
            f"{h['vgs'][peak]:.3f}",
        ])
    header = [
        "Device",
        f"ID at VGS = VDS = {vdd} V (µA)",
        f"ID at VGS = 0, VDS = {vdd} V (pA)",
        f"gm/ID at VGS = VDS = {vds_half} V (1/V)",
        f"gm/gds at VGS = VDS = {vds_half} V",
        f"Peak fT at VDS = {vds_half} V (GHz)",
        "VGS at peak fT (V)",
    ]
    out += [table(header, rows), ""]

    out += ["## 3 Design points by gm/ID", ""]
    out.append(
        f"The table below gives each device at VDS = {vds_half} V for a chosen gm/ID, "
        f"interpolated on a {FINE_STEP * 1e3:.0f} mV sweep (logarithmically for ID, gm and gds)."
    )
    out.append("")
    rows = []
    for device in DEVICES:
        for target in GMID_TARGETS:
            point = at_gmid(half[device], target)
            if point is None:
                raise TableError(f"{device_name(*device)}: gm/ID of {target} 1/V is not "
                                 f"reached between 0 and {vdd} V")
            rows.append(point_row(device_name(*device), point))
    header = ["Device", "gm/ID (1/V)", "VGS (V)", "ID (µA)", "gm (µS)", "gds (µS)",
              "gm/gds", "Cgg (fF)", "fT (GHz)"]
    out += [table(header, rows), ""]

    out += ["## 4 Sweeps", ""]
    out.append(
        f"Each table below lists one device per fin against VGS in {VGS_STEP * 1e3:.0f} mV steps. "
        f"The first columns are at VDS = {vds_half} V and the last two at VDS = {vdd} V."
    )
    out.append("")
    stride = round(VGS_STEP / FINE_STEP)
    for number_in_section, device in enumerate(DEVICES, start=1):
        h, f = half[device], full[device]
        out += [f"### 4.{number_in_section} {device_name(*device)}", ""]
        rows = []
        steps = list(range(0, len(h["vgs"]), stride))
        if steps[-1] != len(h["vgs"]) - 1:
            steps.append(len(h["vgs"]) - 1)
        for k in steps:
            rows.append([
                f"{h['vgs'][k]:.3f}",
                number(h["gmid"][k]),
                number(h["ids"][k] * 1e6),
                number(h["gm"][k] * 1e6),
                number(h["gds"][k] * 1e6),
                number(h["gain"][k]),
                number(h["cgg"][k] * 1e15),
                number(h["ft"][k] * 1e-9),
                number(f["ids"][k] * 1e6),
                number(f["gain"][k]),
            ])
        header = ["VGS (V)", "gm/ID (1/V)", "ID (µA)", "gm (µS)", "gds (µS)", "gm/gds",
                  "Cgg (fF)", "fT (GHz)", f"ID at {vdd} V (µA)", f"gm/gds at {vdd} V"]
        out += [table(header, rows), ""]
    return "\n".join(out)


def point_row(name, point):
    return [
        name,
        str(point["gmid"]),
        f"{point['vgs']:.3f}",
        number(point["ids"] * 1e6),
        number(point["gm"] * 1e6),
        number(point["gds"] * 1e6),
        number(point["gain"]),
        number(point["cgg"] * 1e15),
        number(point["ft"] * 1e-9),
    ]


# ------------------------------------------------------------------------------
# Delay document
# ------------------------------------------------------------------------------
def delay_results(corner, logs):
    results = {}
    for flavour in FLAVOURS:
        for length in LENGTHS:
            name = delay_name(flavour, length)
            required = []
            for load in FANOUT_LOADS:
                for fins in FINS:
                    bench = f"{load}_{fins}"
                    required += [f"{kind}_{bench}" for kind in
                                 ("tplh", "tphl", "rise", "fall", "charge")]
            for fins in RING_FINS:
                required += [f"start_ring{fins}_1", f"stop_ring{fins}_1"]
            values = read_measures(logs[name], name, required)

            for load in FANOUT_LOADS:
                for fins in FINS:
                    bench = f"{load}_{fins}"
                    energy = -values[f"charge_{bench}"] * corner.vdd / 2
                    if energy <= 0:
                        raise TableError(f"{name}: no supply charge in {bench}")
                    results[(flavour, length, load, fins)] = {
                        "tpd": (values[f"tplh_{bench}"] + values[f"tphl_{bench}"]) / 2,
                        "tplh": values[f"tplh_{bench}"],
                        "tphl": values[f"tphl_{bench}"],
                        "slew": (values[f"rise_{bench}"] + values[f"fall_{bench}"]) / 2,
                        "energy": energy,
                    }
            for fins in RING_FINS:
                span = values[f"stop_ring{fins}_1"] - values[f"start_ring{fins}_1"]
                if span <= 0:
                    raise TableError(f"{name}: ring of {fins} fins did not oscillate")
                results[(flavour, length, "ring", fins)] = {"frequency": 4 / span}
    return results


def delay_document(corner, results):
    fixed_load = f"{FIXED_LOAD_FF * corner.cap_spread:g}"
    out = [f"# ASAP7 inverter delay table, {corner.title} corner", "",
           generated_note("tables/delay.sp"), ""]
    out += [corner_note(corner) + f" The fixed load is {FIXED_LOAD_FF:g} fF times cap_spread, "
            "and the deck has no resistor for res_spread to scale.", ""]

    out += ["## 1 Conditions", ""]
    out.append(
        "Every inverter has NMOS and PMOS devices of the same flavour, length and fin count. "
        f"The models are {corner.model_card} (BSIM-CMG through OSDI) at {corner.temperature} °C "
        f"and {volts(corner.vdd)} V. "
        "A 20 ps ramp drives a copy of the inverter, which drives the inverter under test and "
        "three more copies, so the input edge is an FO4 edge. The inverter under test drives "
        f"either four copies of itself (FO4) or a fixed {fixed_load} fF capacitor. "
        "The outputs of the load inverters are left open, and no wire load is included."
    )
    out.append("")
    out.append(
        "Delay is taken at 50 % of the supply and averaged over rising and falling outputs. "
        "Slew is the 10 to 90 % transition time averaged the same way. Energy per transition "
        "is half the charge drawn from the inverter's own supply over one full cycle, "
        "times the supply, so it includes short-circuit current and the load's gate charge."
    )
    out.append("")

    header = ["Flavour", "L", "Fins", "tpd (ps)", "tpLH (ps)", "tpHL (ps)", "Slew (ps)",
              "Energy (fJ)"]
    sections = [("2 Fan-out of four", "fo4",
                 "The table below gives the FO4 figures. Delay and slew do not change with "
                 "the fin count here, because every capacitance scales with it."),
                (f"3 Fixed {fixed_load} fF load", "load",
                 f"The table below gives the figures with a {fixed_load} fF load and no fan-out.")]
    for title, load, sentence in sections:
        out += [f"## {title}", "", sentence, ""]
        rows = []
        for flavour in FLAVOURS:
            for length in LENGTHS:
                for fins in FINS:
                    result = results[(flavour, length, load, fins)]
                    rows.append([flavour, length, fins,
                                 number(result["tpd"] * 1e12),
                                 number(result["tplh"] * 1e12),
                                 number(result["tphl"] * 1e12),
                                 number(result["slew"] * 1e12),
                                 number(result["energy"] * 1e15)])
        out += [table(header, rows), ""]

    out += ["## 4 Five-stage ring", ""]
    out.append(
        "The table below gives the frequency of a bare five-stage ring of equal inverters, "
        "with no load but the next stage, measured over four periods after start-up. "
        "The stage delay is one tenth of the period."
    )
    out.append("")
    rows = []
    for flavour in FLAVOURS:
        for length in LENGTHS:
            for fins in RING_FINS:
                frequency = results[(flavour, length, "ring", fins)]["frequency"]
                rows.append([flavour, length, fins, number(frequency * 1e-9),
                             number(1e12 / (10 * frequency))])
    out += [table(["Flavour", "L", "Fins", "Frequency (GHz)", "Stage delay (ps)"], rows), ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def parse_arguments():
    parser = argparse.ArgumentParser(description="Write the gm/ID and delay tables.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for decks and logs")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    return arguments


def corner_tables(corner, folder, runs):
    half_columns = read_sweep(folder / "sweep_half.txt", corner)
    full_columns = read_sweep(folder / "sweep_full.txt", corner)
    half = {device: device_curves(half_columns, *device) for device in DEVICES}
    full = {device: device_curves(full_columns, *device) for device in DEVICES}
    logs = {deck.stem: text for deck, (text, _) in runs.items() if deck.parent == folder}
    return gmid_document(corner, half, full), delay_document(corner, delay_results(corner, logs))


def main():
    arguments = parse_arguments()
    began = time.monotonic()
    osdi, models = find_pdk_files()

    folders, decks = {}, []
    for corner in CORNERS:
        folder = prepare_build(arguments.build.resolve(), corner, osdi, models[corner.name])
        folders[corner.name] = folder
        decks += write_decks(folder)
    runs = run_all(decks, arguments.jobs)

    # Every table is written only once every corner's values are in hand.
    texts = {}
    for corner in CORNERS:
        texts[corner.name] = corner_tables(corner, folders[corner.name], runs)
    for corner in CORNERS:
        gmid_text, delay_text = texts[corner.name]
        (TABLES / f"gmid_{corner.name}.md").write_text(gmid_text)
        (TABLES / f"delay_{corner.name}.md").write_text(delay_text)
        print(f"wrote tables/gmid_{corner.name}.md and tables/delay_{corner.name}.md")

    for corner in CORNERS:
        seconds = sum(cpu for deck, (_, cpu) in runs.items() if deck.parent == folders[corner.name])
        print(f"cpu_s_{corner.name} = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {total:.1f}")
    print(f"wall_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        sys.exit(1)
