#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py             ring phase noise at 4.0 GHz from ISF and .noise
# ---------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so the phase noise printed here is
# an estimate built from simulated sensitivities and device noise, after the
# impulse sensitivity function method of "A general theory of phase noise in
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

import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noiselib  # noqa: E402

TARGET_HZ   = 4.0e9
STEP        = 2.5e-12        # largest time step of both ISF runs
RETRIES     = 3
STEP_SHRINK = 0.8
SETTLE      = 2.3e-9         # first kick, after the first reference edge
KICK_WIDTH  = 4e-12
KICK_SHARE  = 0.02           # kick charge against C_est * vdd
VRING_GAIN  = 4.0            # vring holds more charge than a phase node
PHASE_KICKS = 24
PHASE_STRIDE = 7             # phase step of 7/24 cycle, prime to 24
VRING_KICKS = 12
# doubled kicks on the phase grid of the p2 kicks, so they compare with
# a measured point and not with an interpolation across an edge
LINEAR_KICKS = [("xtop.p2", 2 / 24), ("xtop.p2", 10 / 24), ("xtop.p2", 17 / 24),
                ("xtop.xdco.vring", 0.05)]
SPACING     = 1.25           # least cycles between kicks
BEFORE      = 0.65           # cycles measured before a kick
AFTER       = 0.6            # cycles from a kick to its measuring window
BIAS_POINTS = 32
SWEEP       = (2, 1e4, 1e9)  # .noise points a decade, start, stop
OFFSETS     = [1e5, 1e6, 1e7]
KICK_NODE   = "xtop.p2"
VRING       = noiselib.VRING

GROUPS = ["stage_nmos", "stage_pmos", "cross", "dac", "header", "bank", "other"]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Device groups
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Kick schedule
# ---------------------------------------------------------------------------
# Kick times step through the cycle from an arbitrary origin, and each
# kick's phase is measured afterwards from the kicked run's own edges. The
# sampler decisions at every reference edge disturb the ring a little, and
# by a slightly different amount once its phase has moved, so no kick is
# measured across a reference edge.

def reference_edges(stop):
    edges, when = [], noiselib.REF_START
    while when < stop + 1e-9:
        edges.append(when)
        when += noiselib.T_REF / 2
    return edges


def schedule(period):
    """Kick positions in cycles. Each step is a whole number of cycles plus
    a fraction prime to the kick count, so the phases fall on an even grid,
    and a slot near a reference edge moves on by whole cycles."""
    guard = reference_edges(SETTLE + 60e-9)

    def clear(position):
        when = position * period
        return all(not (when - BEFORE * period - 0.15e-9 <= edge
                        <= when + (SPACING + 0.2) * period + 0.1e-9) for edge in guard)

    kicks = []
    position = math.ceil(SETTLE / period)

    def place(node, scale, step):
        nonlocal position
        position += step
        while not clear(position):
            position += 1
        kicks.append({"node": node, "time": position * period, "scale": scale})

    for j in range(PHASE_KICKS):
        place(KICK_NODE, 1.0, 0.0 if j == 0 else 1 + PHASE_STRIDE / PHASE_KICKS)
    for j in range(VRING_KICKS):
        place(VRING, VRING_GAIN, 1 + 2 / 8 + 1 / (8 * VRING_KICKS))
    for node, phase in LINEAR_KICKS:
        gain = 2.0 * (VRING_GAIN if node == VRING else 1.0)
        step = (phase - position) % 1.0
        while step < SPACING:
            step += 1.0
        place(node, gain, step)
    stop = kicks[-1]["time"] + (SPACING + 0.4) * period
    return kicks, stop


# ---------------------------------------------------------------------------
# ISF from the kicked and reference runs
# ---------------------------------------------------------------------------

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
        raise noiselib.SimulationError(f"too few edges between {begin:.4g} and {end:.4g}")
    return sum(inside) / len(inside)


def measure_isf(kicks, charge, period, ref_data, kick_data, vdd):
    ref_edges = noiselib.node_edges(ref_data, vdd, 1.5e-9)
    kick_edges = noiselib.node_edges(kick_data, vdd, 1.5e-9)
    pairs = offsets(ref_edges, kick_edges)
    rising_p2 = kick_edges[("p2", True)]
    results = []
    for index, kick in enumerate(kicks):
        when = kick["time"]
        following = kicks[index + 1]["time"] if index + 1 < len(kicks) else when + 2 * period
        before = window_mean(pairs, when - BEFORE * period, when)
        after = window_mean(pairs, when + AFTER * period,
                            min(following, when + (SPACING + 0.2) * period))
        advance = before - after
        centre = when + KICK_WIDTH / 2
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
        end = row["time"] + KICK_WIDTH
        step = (noiselib.sample(kick_data["time"], wave_kick, end)
                - noiselib.sample(ref_data["time"], wave_ref, end))
        if step > 0:
            caps.append(row["q"] / step)
    if not caps:
        raise noiselib.SimulationError("no kick step on the kicked node")
    caps.sort()
    return results, caps[len(caps) // 2]


def isf_pair(band, fine, series, kicks, stop, step, period, workdir, vdd):
    text = noiselib.transient_deck("isf_reference", band, fine, stop, step, series,
                                   KICK_WIDTH, 0.0)
    ref_data = noiselib.run_transient(workdir, "isf_reference", text, stop)
    ref_edges = noiselib.node_edges(ref_data, vdd, 1.5e-9)
    measured = noiselib.period(ref_edges, SETTLE, stop)
    if not measured:
        raise noiselib.SimulationError("the ring does not oscillate")
    if abs(measured - period) > 0.02 * period:
        raise noiselib.SimulationError(
            f"ring at {1e-9 / measured:.4f} GHz, too far from the preset's "
            f"{1e-9 / period:.4f} GHz for the kick schedule")
    period = measured
    cycles = int((stop - SETTLE) / period)
    current = -noiselib.mean_between(ref_data["time"], ref_data["i(vdd)"], SETTLE,
                                     SETTLE + cycles * period)

    # Kick size from the ring's switched charge, so a wider ring gets a
    # larger kick. The whole supply current overstates it a little.
    c_estimate = current * period / (8 * vdd)
    charge = KICK_SHARE * c_estimate * vdd

    text = noiselib.transient_deck("isf_kicked", band, fine, stop, step, series,
                                   KICK_WIDTH, charge)
    kick_data = noiselib.run_transient(workdir, "isf_kicked", text, stop)
    rows, c_node = measure_isf(kicks, charge, period, ref_data, kick_data, vdd)
    return ref_data, kick_data, (ref_edges, period, current * vdd, charge, rows, c_node)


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


# ---------------------------------------------------------------------------
# Noise at the bias points
# ---------------------------------------------------------------------------

def bias_points(ref_data, ref_edges, period, vdd):
    """Node voltages at BIAS_POINTS even phases of one cycle away from the
    reference edges, phase 0 at a rising edge of p2."""
    guard = reference_edges(ref_data["time"][-1])
    start = None
    for t in ref_edges[("p2", True)]:
        if t > SETTLE and all(not (t - 0.1e-9 <= e <= t + period + 0.2e-9) for e in guard):
            start = t
            break
    if start is None:
        raise noiselib.SimulationError("no quiet cycle for the bias points")
    nodes = [f"xtop.{p}" for p in noiselib.PHASES] + [VRING]
    points, phases = [], []
    for k in range(BIAS_POINTS):
        when = start + k * period / BIAS_POINTS
        points.append({n: noiselib.sample(ref_data["time"], ref_data[f"v({n})"], when)
                       for n in nodes})
        phases.append(k / BIAS_POINTS)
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
            data = noiselib.read_raw(path)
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


# ---------------------------------------------------------------------------
# Combination
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    env = noiselib.corner()
    workdir = env["dir"]
    vdd = env["vdd"]

    # band and fine code
    try:
        found = noiselib.preset(TARGET_HZ, workdir)
    except Exception as error:  # noqa: BLE001
        fail(f"no preset for {TARGET_HZ / 1e9:.1f} GHz: {error}")
    band, fine = found["band"], found["fine"]
    print(f"band = {band}")
    print(f"fine = {fine}")

    # Reference and kicked runs share one largest step. A collapse of either
    # restarts the pair at a smaller step, as the loop bench does.
    period = 1.0 / found.get("f_hz", TARGET_HZ)
    kicks, stop = schedule(period)
    series = {}
    for kick in kicks:
        series.setdefault(kick["node"], []).append((kick["time"], kick["scale"]))
    step = STEP
    for attempt in range(RETRIES):
        try:
            ref_data, kick_data, figures = isf_pair(band, fine, series, kicks, stop, step,
                                                    period, workdir, vdd)
            break
        except noiselib.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == RETRIES - 1:
                fail(str(error))
            print(f"note: {error}; retrying at {step * STEP_SHRINK * 1e12:.2f} ps",
                  file=sys.stderr)
            step *= STEP_SHRINK
    ref_edges, period, power, charge, rows, c_node = figures
    f0 = 1.0 / period

    # ISF of p2 and vring, and the linearity check by doubled kicks
    main_p2 = [r for r in rows if r["node"] == KICK_NODE and r["scale"] == 1.0]
    main_vr = [r for r in rows if r["node"] == VRING and r["scale"] == VRING_GAIN]
    gamma_p2 = periodic([(r["phase"], r["gamma_t"]) for r in main_p2], 1.0)
    gamma_vr = periodic([(r["phase"] % 0.125, r["gamma_t"]) for r in main_vr], 0.125)
    peak_p2 = max(abs(r["gamma_t"]) for r in main_p2)
    peak_vr = max(abs(r["gamma_t"]) for r in main_vr)
    deviations = []
    for r in rows:
        if r["node"] == KICK_NODE and r["scale"] == 2.0:
            deviations.append(abs(r["gamma_t"] - gamma_p2(r["phase"])) / peak_p2)
        if r["node"] == VRING and r["scale"] == 2.0 * VRING_GAIN:
            deviations.append(abs(r["gamma_t"] - gamma_vr(r["phase"])) / peak_vr)
    linearity = 100.0 * max(deviations)

    swing = max(ref_data[f"v({KICK_NODE})"][-2000:]) - min(ref_data[f"v({KICK_NODE})"][-2000:])
    q_max = c_node * swing
    normal = [2 * math.pi * f0 * q_max * r["gamma_t"] for r in main_p2]
    isf_dc = sum(normal) / len(normal)
    isf_rms = math.sqrt(sum(g * g for g in normal) / len(normal))

    # ISF of every held node, by the ring's symmetry
    p2_rise = ref_edges[("p2", True)]
    gammas = {VRING: gamma_vr}
    for phase in noiselib.PHASES:
        rises = ref_edges[(phase, True)]
        anchor = next(t for t in p2_rise if t > SETTLE)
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
    points, phases, nodes = bias_points(ref_data, ref_edges, period, vdd)
    try:
        text, forced = noiselib.noise_deck("bias", band, fine, points, nodes, SWEEP)
        noiselib.run(workdir, "bias", text)
        table, frequencies = read_noise(workdir, "bias", forced, len(points))
    except (noiselib.SimulationError, OSError, KeyError, ValueError) as error:
        fail(f"noise at the bias points: {error}")
    if not table[0]:
        fail("no device noise in the .noise output")

    # phase noise by group
    contributions = combine(table, phases, gammas, frequencies, f0)
    offsets_hz = [f for f in frequencies if 1e4 * 0.999 <= f <= 1e8 * 1.001]
    by_group = {g: [0.0] * len(frequencies) for g in GROUPS}
    for device, values in contributions.items():
        group = group_of(device)
        for i, (white, flicker) in enumerate(values):
            by_group[group][i] += white + flicker
    total = [sum(by_group[g][i] for g in GROUPS) for i in range(len(frequencies))]
    if any(v <= 0 or math.isnan(v) for v in total):
        fail("phase noise could not be formed")

    with open(os.path.join(workdir, "noise_by_source.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "total_dbc"] + [f"{g}_dbc" for g in GROUPS])
        for i, f in enumerate(frequencies):
            if f in offsets_hz:
                writer.writerow([f"{f:.6g}", f"{dbc(total[i]):.2f}"]
                                + [f"{dbc(by_group[g][i]):.2f}" for g in GROUPS])

    # figures
    for offset, tag in zip(OFFSETS, ["100k", "1m", "10m"]):
        value = interpolate_loglog(frequencies, total, offset)
        print(f"phase_noise_{tag}_dbc = {dbc(value):.2f}")
    at_1m = interpolate_loglog(frequencies, total, 1e6)
    for g in GROUPS:
        share = interpolate_loglog(frequencies, [max(v, 1e-300) for v in by_group[g]], 1e6)
        print(f"share_{g}_pct = {100.0 * share / at_1m:.2f}")
    print(f"f_ghz = {f0 / 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"isf_kicks = {len(rows)}")
    print(f"isf_dc = {isf_dc:.4f}")
    print(f"isf_rms = {isf_rms:.4f}")
    print(f"isf_linearity_pct = {linearity:.2f}")
    print(f"kick_charge_ac = {charge * 1e18:.1f}")
    print(f"node_cap_ff = {c_node * 1e15:.2f}")
    print(f"bias_points = {len(points)}")
    print(f"isf_step_ps = {step * 1e12:.2f}")
    print(f"cpu_s = {noiselib.total_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
