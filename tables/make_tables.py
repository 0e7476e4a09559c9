#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_tables.py
# Sweeps ASAP7 devices and writes the sizing tables
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TABLES = REPO / "tables"
BUILD = REPO / "build" / "tables"
COMMAND = "python3 tables/make_tables.py"

# ------------------------------------------------------------------------------
# Corner and sweep settings
# ------------------------------------------------------------------------------
CORNER = "tt"
MODEL_CARD = "7nm_TT.pm"
TEMPERATURE = 25
VDD = 0.7
VDS_HALF = 0.35
VGS_STEP = 0.025
FINE_STEP = 0.005
GMID_TARGETS = [20, 18, 15, 12, 10, 8, 5]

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
def prepare_build():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    models = Path(pdk_root) / "asap7" / "models" / "ngspice" / MODEL_CARD
    for path in (osdi, models):
        if not path.is_file():
            raise TableError(f"missing PDK file {path}")

    BUILD.mkdir(parents=True, exist_ok=True)
    for old in BUILD.glob("*"):
        if old.is_file():
            old.unlink()

    (BUILD / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (BUILD / "corner.inc").write_text(
        f".include {models}\n.temp {TEMPERATURE}\n.param vdd={VDD} cap_spread=1\n"
    )


def write_decks():
    decks = ["gmid"]
    (BUILD / "gmid.sp").write_text((TABLES / "gmid.sp").read_text())

    template = (TABLES / "delay.sp").read_text()
    for flavour in FLAVOURS:
        for length in LENGTHS:
            name = f"delay_{flavour}_{length[:-1]}"
            deck = template.replace("FLAVOUR", flavour).replace("LENGTH", length)
            (BUILD / f"{name}.sp").write_text(deck)
            decks.append(name)
    return decks


def run_deck(name):
    log_path = BUILD / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=BUILD,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
        )
    text = log_path.read_text(errors="replace")

    # ASAP7 runs can abort with exit code 0, so the closing echo is required too.
    problems = []
    if result.returncode != 0:
        problems.append(f"exit code {result.returncode}")
    if not re.search(r"^(sweep|run) complete", text, re.MULTILINE):
        problems.append("no closing line in the log")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed" in line:
            problems.append(line.strip())
    if problems:
        raise TableError(f"{name}: " + "; ".join(problems[:5]) + f" (see {log_path})")
    return text


def run_all(decks):
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(run_deck, decks)))
    return logs


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------
def read_sweep(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    expected = round(VDD / FINE_STEP) + 1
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
            share = (gmid[k] - target) / (gmid[k] - gmid[k + 1])
            point = {"gmid": target}
            point["vgs"] = curves["vgs"][k] + share * (curves["vgs"][k + 1] - curves["vgs"][k])
            for quantity in ("ids", "gm", "gds"):
                low, high = curves[quantity][k], curves[quantity][k + 1]
                point[quantity] = low * (high / low) ** share
            point["cgg"] = curves["cgg"][k] + share * (curves["cgg"][k + 1] - curves["cgg"][k])
            point["gain"] = point["gm"] / point["gds"]
            point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
            return point
    raise TableError(f"gm/ID of {target} 1/V is not reached between 0 and {VDD} V")


def index_of(curves, vgs):
    k = round(vgs / FINE_STEP)
    if abs(curves["vgs"][k] - vgs) > 1e-6:
        raise TableError(f"sweep point {vgs} V not found")
    return k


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


def device_name(polarity, flavour, length):
    return f"{polarity}mos_{flavour} L={length}"


# ------------------------------------------------------------------------------
# gm/ID document
# ------------------------------------------------------------------------------
def gmid_document(half, full):
    out = ["# ASAP7 gm/ID table, typical corner", "", generated_note("tables/gmid.sp"), ""]

    out += ["## 1 Conditions", ""]
    out.append(
        f"Each device has one fin and is biased alone, with its body tied to its source. "
        f"The models are {MODEL_CARD} (BSIM-CMG through OSDI) at {TEMPERATURE} °C. "
        f"VGS is swept from 0 to {VDD} V at VDS = {VDS_HALF} V and again at VDS = {VDD} V. "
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
    mid = VDD / 2
    rows = []
    for device in DEVICES:
        h, f = half[device], full[device]
        k_mid, k_top = index_of(h, mid), index_of(f, VDD)
        peak = max(range(len(h["ft"])), key=lambda k: h["ft"][k])
        rows.append([
            device_name(*device),
            number(f["ids"][k_top] * 1e6),
            number(f["ids"][0] * 1e12),
            number(h["gmid"][k_mid]),
            number(h["gain"][k_mid]),
            number(h["ft"][peak] * 1e-9),
            f"{h['vgs'][peak]:.3f}",
        ])
    header = [
        "Device",
        f"ID at VGS = VDS = {VDD} V (µA)",
        f"ID at VGS = 0, VDS = {VDD} V (pA)",
        f"gm/ID at VGS = VDS = {VDS_HALF} V (1/V)",
        f"gm/gds at VGS = VDS = {VDS_HALF} V",
        f"Peak fT at VDS = {VDS_HALF} V (GHz)",
        "VGS at peak fT (V)",
    ]
    out += [table(header, rows), ""]

    out += ["## 3 Design points by gm/ID", ""]
    out.append(
        f"The table below gives each device at VDS = {VDS_HALF} V for a chosen gm/ID, "
        f"interpolated on a {FINE_STEP * 1e3:.0f} mV sweep (logarithmically for ID, gm and gds)."
    )
    out.append("")
    rows = []
    for device in DEVICES:
        for target in GMID_TARGETS:
            point = at_gmid(half[device], target)
            rows.append(point_row(device_name(*device), point))
    header = ["Device", "gm/ID (1/V)", "VGS (V)", "ID (µA)", "gm (µS)", "gds (µS)",
              "gm/gds", "Cgg (fF)", "fT (GHz)"]
    out += [table(header, rows), ""]

    out += ["## 4 Sweeps", ""]
    out.append(
        f"Each table below lists one device per fin against VGS in {VGS_STEP * 1e3:.0f} mV steps. "
        f"The first columns are at VDS = {VDS_HALF} V and the last two at VDS = {VDD} V."
    )
    out.append("")
    stride = round(VGS_STEP / FINE_STEP)
    for number_in_section, device in enumerate(DEVICES, start=1):
        h, f = half[device], full[device]
        out += [f"### 4.{number_in_section} {device_name(*device)}", ""]
        rows = []
        for k in range(0, len(h["vgs"]), stride):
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
                  "Cgg (fF)", "fT (GHz)", f"ID at {VDD} V (µA)", f"gm/gds at {VDD} V"]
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
def delay_results(logs):
    results = {}
    for flavour in FLAVOURS:
        for length in LENGTHS:
            name = f"delay_{flavour}_{length[:-1]}"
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
                    energy = -values[f"charge_{bench}"] * VDD / 2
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


def delay_document(results):
    out = ["# ASAP7 inverter delay table, typical corner", "", generated_note("tables/delay.sp"), ""]

    out += ["## 1 Conditions", ""]
    out.append(
        "Every inverter has NMOS and PMOS devices of the same flavour, length and fin count. "
        f"The models are {MODEL_CARD} (BSIM-CMG through OSDI) at {TEMPERATURE} °C and {VDD} V. "
        "A 20 ps ramp drives a copy of the inverter, which drives the inverter under test and "
        "three more copies, so the input edge is an FO4 edge. The inverter under test drives "
        "either four copies of itself (FO4) or a fixed 1 fF capacitor. The outputs of the load "
        "inverters are left open, and no wire load is included."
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
                ("3 Fixed 1 fF load", "load",
                 "The table below gives the figures with a 1 fF load and no fan-out.")]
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
def main():
    began = time.monotonic()
    prepare_build()
    decks = write_decks()
    logs = run_all(decks)

    half_columns = read_sweep(BUILD / "sweep_half.txt")
    full_columns = read_sweep(BUILD / "sweep_full.txt")
    half = {device: device_curves(half_columns, *device) for device in DEVICES}
    full = {device: device_curves(full_columns, *device) for device in DEVICES}
    gmid_text = gmid_document(half, full)
    delay_text = delay_document(delay_results(logs))

    # Both tables are written only once every value is in hand.
    (TABLES / f"gmid_{CORNER}.md").write_text(gmid_text)
    (TABLES / f"delay_{CORNER}.md").write_text(delay_text)
    print(f"wrote tables/gmid_{CORNER}.md and tables/delay_{CORNER}.md "
          f"in {time.monotonic() - began:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        sys.exit(1)
