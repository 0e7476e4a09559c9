#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wire_sensitivity.py  figure moves with one net group's wires doubled
# ---------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import dcolib  # noqa: E402

BAND     = 111               # 4.0 GHz point of the CI run at tt
FINE     = 156
SCALE    = 2
SAMPLER  = os.path.join(benchlib.ROOT, "benches/sampler.sp")

# ---------------------------------------------------------------------------
# Net groups
# ---------------------------------------------------------------------------
# Every wire load is a capacitor whose value holds wire_scale. It joins the
# first group whose scope (subcircuit, or deck for the bench's own lines)
# and net both match. A load that matches none stops the bench, so a new
# net in a netlist is never left out unseen.

RULES = [
    # scope          net                               group
    ("ikadro.*",     r"p[0-7]",                        "phase"),
    ("sampler_deck", r"in[pn]",                        "phase"),
    ("ikadro.*",     r"p[bd]\d",                       "buffers"),
    ("ikadro.*",     r"r?qb?\d",                       "outputs"),
    ("sampler_deck", r"qb?\d?",                        "outputs"),
    ("ikadro.*",     r"ref",                           "reference"),
    ("refrx",        r".*",                            "reference"),
    ("sampler_deck", r"clk",                           "reference"),
    ("sampler",      r".*",                            "sampler"),
    ("dco",          r"bb\d|xb\d\d",                   "bank"),
    ("dco",          r"nrep|vbd|fb\d|d\d",             "dac"),
    ("dco",          r".*",                            "ring"),
    ("ikadro.*",     r"vbp",                           "bias"),
    ("bias",         r".*",                            "bias"),
    ("ikadro.*",     r"retime1_n|half_n|r?count\d|r?half", "counter"),
    ("counter.*",    r".*",                            "counter"),
    ("ikadro.*",     r"clk_out",                       "outbuf"),
    ("outbuf",       r".*",                            "outbuf"),
    ("ikadro.*",     r".*",                            "codes"),
    ("deck",         r".*",                            "codes"),
]

NAMES = {
    "phase":     "phase nets p0 to p7",
    "buffers":   "phase buffer outputs pb and dummy inputs pd",
    "outputs":   "sampler outputs q, qb and their receivers",
    "reference": "reference net and receiver nodes",
    "sampler":   "StrongARM internal nodes",
    "bank":      "band bank plates and bit inverters",
    "dac":       "fine DAC sources, switches and mirror",
    "ring":      "ring supply, enable and cut nodes",
    "bias":      "bias line and bias core",
    "counter":   "counter and its input flops",
    "outbuf":    "output buffer and clock root wire",
    "codes":     "code and enable wires",
}

# groups that each deck measures, after its baseline and all groups at once
RING_GROUPS    = ["phase", "buffers", "outputs", "reference", "sampler", "bank", "dac",
                  "ring", "bias", "counter", "codes"]
TOP_GROUPS     = ["counter", "outbuf"]
SAMPLER_GROUPS = ["phase", "outputs", "reference", "sampler"]

LOAD = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\{[^}]*wire_scale[^}]*\})", re.I)
GROUNDS = {"0", "vss", "gnd"}


def group_of(scope, net):
    for scope_pattern, net_pattern, group in RULES:
        if re.fullmatch(scope_pattern, scope, re.I) and re.fullmatch(net_pattern, net, re.I):
            return group
    raise benchlib.SimulationError(f"wire load on {net} in {scope} is in no group")


def doubled(text, groups, top_scope="deck"):
    """text with wire_scale replaced by wire_group on the loads of groups.
    Returns the text and the count of loads changed."""
    lines, scope, changed = [], top_scope, 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1]
        elif words and words[0].lower() == ".ends":
            scope = top_scope
        match = LOAD.match(line)
        if match:
            nodes = [node for node in match.group(2, 3) if node.lower() not in GROUNDS]
            if len(nodes) != 1:
                raise benchlib.SimulationError(f"wire load between two nets: {line.strip()}")
            if group_of(scope, nodes[0]) in groups:
                line = line.replace("wire_scale", "wire_group")
                changed += 1
        lines.append(line)
    return "\n".join(lines), changed


def copy(workdir, source, name, groups):
    with open(source) as handle:
        text, changed = doubled(handle.read(), groups)
    path = os.path.join(workdir, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path, changed


def swap_include(text, old, new, extra=()):
    line = f".include {old}"
    if text.count(line) != 1:
        raise benchlib.SimulationError(f"deck does not include {old} once")
    return text.replace(line, "\n".join([f".include {new}", *extra]))


# ---------------------------------------------------------------------------
# Ring decks
# ---------------------------------------------------------------------------
# Three reference cycles at band BAND: fine FINE-16, FINE+16 and FINE, as in
# the preset search's point run.

def ring_run(workdir, deck_name, group, groups, whole):
    env = benchlib.corner()
    name = f"{deck_name}_{group}"
    plan = dcolib.Plan(dcolib.point_steps(BAND, FINE))
    text = dcolib.deck(name, plan, whole=whole)
    netlist, changed = copy(workdir, env["netlist"], f"cells_{name}.spice", groups)
    top = benchlib.TOP if whole else benchlib.RING
    block, more = copy(workdir, top, f"top_{name}.sp", groups)
    text = swap_include(text, env["netlist"], netlist, [f".param wire_group={{{SCALE}*wire_scale}}"])
    text = swap_include(text, top, block)
    text, own = doubled(text, groups)
    changed += more + own
    if groups and not changed:
        raise benchlib.SimulationError(f"{name}: no wire load in {', '.join(groups)}")

    data = benchlib.run_all(workdir, [(name, text, plan.stop)], parallel=1)[name]
    edges = dcolib.merged_edges(data, env["vdd"])
    rows = []
    for band, fine, enabled, begin, end, cycle in plan.windows:
        current = -benchlib.mean_between(data["time"], data["i(vdd)"], cycle, end)
        rows.append((band, fine, enabled, dcolib.frequency(edges, begin, end), current, begin, end))
    point = dcolib.point_figures(rows, BAND, FINE)
    return {"loads": changed, "f_mhz": point["f"] / 1e6, "kdco_mhz": point["kdco"] / 1e6,
            "power_uw": point["current"] * env["vdd"] * 1e6}


# ---------------------------------------------------------------------------
# Sampler deck
# ---------------------------------------------------------------------------
# The sampler bench's own deck, with the corner and the netlist copy
# included after its title line.

def sampler_run(workdir, group, groups):
    env = benchlib.corner()
    name = f"sampler_{group}"
    netlist, changed = copy(workdir, env["netlist"], f"cells_{name}.spice", groups)
    with open(SAMPLER) as handle:
        title, body = handle.read().split("\n", 1)
    body, own = doubled(body, groups, top_scope="sampler_deck")
    changed += own
    if groups and not changed:
        raise benchlib.SimulationError(f"{name}: no wire load in {', '.join(groups)}")
    if body.count("\n.endc") != 1:
        raise benchlib.SimulationError("sampler deck has no single .endc")
    body = body.replace("\n.endc", f"\necho {benchlib.DONE_MARK}\n.endc")
    text = "\n".join([title, f".include {env['header']}", f".include {netlist}",
                      f".param wire_group={{{SCALE}*wire_scale}}", body])
    log = benchlib.run(workdir, name, text)
    figures = {"loads": changed}
    for key in ("resolution_ps", "aperture_ps"):
        found = re.search(rf"^{key} = (\S+)", log, re.M)
        if not found:
            raise benchlib.SimulationError(f"{name}: no {key} in its log")
        figures[key] = float(found.group(1))
    return figures


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def every_group():
    return sorted({group for _, _, group in RULES})


def main():
    env = benchlib.corner()
    workdir = env["dir"]
    benchlib.write_spiceinit(workdir)
    print(f"note: {env['name']}, band {BAND} fine {FINE}, each group's wire loads at "
          f"{SCALE} times, the rest at wire_scale")
    results = []
    try:
        for deck_name, groups, whole in (("ring", RING_GROUPS, False), ("top", TOP_GROUPS, True)):
            base = ring_run(workdir, deck_name, "base", [], whole)
            runs = [("all", every_group())] if not whole else []
            runs += [(group, [group]) for group in groups]
            for group, chosen in runs:
                figures = ring_run(workdir, deck_name, group, chosen, whole)
                results.append((deck_name, group, base, figures))
            print(f"{deck_name}_f_mhz = {base['f_mhz']:.3f}")
            print(f"{deck_name}_kdco_mhz_per_lsb = {base['kdco_mhz']:.4f}")
            print(f"{deck_name}_power_uw = {base['power_uw']:.1f}")
        base = sampler_run(workdir, "base", [])
        print(f"sampler_resolution_ps = {base['resolution_ps']:.2f}")
        print(f"sampler_aperture_ps = {base['aperture_ps']:.3f}")
        for group, chosen in [("all", every_group())] + [(g, [g]) for g in SAMPLER_GROUPS]:
            results.append(("sampler", group, base, sampler_run(workdir, group, chosen)))
    except benchlib.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {benchlib.cpu_total():.1f}")
        return 1

    # moves against each deck's own baseline
    table = ["deck,group,loads,df_mhz,df_ppm,df_codes,dkdco_pct,dpower_uw,"
             "dresolution_ps,daperture_ps"]
    for deck_name, group, base, figures in results:
        tag = f"{deck_name}_{group}"
        if deck_name == "sampler":
            moves = [figures["resolution_ps"] - base["resolution_ps"],
                     figures["aperture_ps"] - base["aperture_ps"]]
            print(f"dresolution_ps_{tag} = {moves[0]:.3f}")
            print(f"daperture_ps_{tag} = {moves[1]:.3f}")
            table.append(f"{deck_name},{group},{figures['loads']},,,,,,{moves[0]:.3f},{moves[1]:.3f}")
            continue
        df = figures["f_mhz"] - base["f_mhz"]
        codes = df / base["kdco_mhz"]
        dkdco = 100 * (figures["kdco_mhz"] / base["kdco_mhz"] - 1)
        dpower = figures["power_uw"] - base["power_uw"]
        print(f"df_mhz_{tag} = {df:.3f}")
        print(f"df_codes_{tag} = {codes:.2f}")
        print(f"dkdco_pct_{tag} = {dkdco:.3f}")
        print(f"dpower_uw_{tag} = {dpower:.2f}")
        table.append(f"{deck_name},{group},{figures['loads']},{df:.3f},"
                     f"{1e6 * df / base['f_mhz']:.0f},{codes:.2f},{dkdco:.3f},{dpower:.2f},,")
    with open(os.path.join(workdir, "wire_sensitivity.csv"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
