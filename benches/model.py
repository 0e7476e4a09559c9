#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py             block figures and the loop model's rows
# ---------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import modellib  # noqa: E402

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "build/bin/ikadro_model")
AGREEMEAS = os.path.join(ROOT, "build/bin/agreemeas")
PARAMS = "params.txt"
TABLE = "dco_table.txt"
JITTER_CORNERS = ("tt",)
OFFSET_TAGS = {1e5: "100k", 1e6: "1m", 1e7: "10m"}
TAGS        = {1e4: "10k", 1e5: "100k", 1e6: "1m", 1e7: "10m", 1e8: "100m"}
LIMITS = os.path.join(ROOT, "signoff/ikadro.limits.toml")
TONE_MHZ = "1,5,20,50"
SUPPLY_STEP_MV = 10
SUPPLY_HOLD_US = 80


class ModelRunError(RuntimeError):
    pass


def tool_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def block_parameters(workdir, env, run, prefix="", noise=True, keep=None):
    """Measures every block at this corner, writes the parameter file into
    workdir, prints the block figures, each name after prefix, and returns
    the file's path. keep, a dict, takes the figures."""
    figures = modellib.measure(workdir, env, noise)
    if keep is not None:
        keep.update(figures)
    path = os.path.join(workdir, PARAMS)
    modellib.write_params(path, env, figures, run)
    modellib.write_table(os.path.join(workdir, TABLE), env, figures, run)

    dco, thresh, noise = figures["dco"], figures["thresholds"], figures["noise"]
    f = dco["fine"]["f"]
    print(f"{prefix}table_band_4g = {dco['band']}")
    print(f"{prefix}table_check_error_pct = {100 * dco['check_error']:.3f}")
    print(f"{prefix}table_alpha = {dco['alpha']:.4f}")
    print(f"{prefix}table_error_4g_pct = {100 * dco['band_error']:.3f}")
    print(f"{prefix}fine_range_pct = {100 * (f[benchlib.FINE_MAX] / f[0] - 1):.3f}")
    print(f"{prefix}fine_4g = {dco['fine_exact']:.2f}")
    print(f"{prefix}kdco_mhz_per_lsb = {dco['kdco'] / 1e6:.4f}")
    print(f"{prefix}fine_step_ratio_128 = {dco['fine']['carry_ratio']:.3f}")
    dco_power = (dco["fine"]["on_current"] - dco["fine"]["off_current"]) * env["vdd"]
    print(f"{prefix}dco_power_mw = {dco_power * 1e3:.4f}")
    print(f"{prefix}dac_tau_ps = {1e12 * dco['fine']['dac_tau']:.2f}")
    print(f"{prefix}band_tau_ps = {1e12 * dco['band_tau']:.2f}")
    print(f"{prefix}dco_start_ps = {1e12 * dco['dco_start']:.2f}")
    print(f"{prefix}refrx_delay_ps = {1e12 * dco['refrx_delay']:.2f}")
    for k in range(8):
        print(f"{prefix}sampler{k}_rise_ps = {1e12 * thresh['rise'][k]:.2f}")
    for k in range(8):
        print(f"{prefix}sampler{k}_fall_ps = {1e12 * thresh['fall'][k]:.2f}")
    print(f"{prefix}counter_retime_ps = {1e12 * thresh['retime']:.2f}")
    print(f"{prefix}counter_load_ps = {1e12 * thresh['load']:.2f}")
    if "ring_gain" in dco:
        print(f"{prefix}vring_mid_v = {dco['fine']['vring_mid']:.5f}")
        print(f"{prefix}vring_fine_range_mv = "
              f"{1e3 * (dco['fine']['vring'][benchlib.FINE_MAX] - dco['fine']['vring'][0]):.3f}")
        print(f"{prefix}ring_ma = {1e3 * dco['fine']['ring_current']:.4f}")
        print(f"{prefix}ring_gain_mhz_per_mv = {dco['ring_gain'] / 1e9:.4f}")
        print(f"{prefix}ring_gain_pct_per_mv = {100 * dco['ring_gain'] / 1e3 / f[benchlib.FINE_MID]:.4f}")
    supply = figures.get("supply")
    if supply is not None:
        print_supply(prefix, supply)
    if noise is not None:
        for offset, value in noise["offsets"].items():
            print(f"{prefix}phase_noise_{OFFSET_TAGS[offset]}_dbc = {value:.2f}")
        print(f"{prefix}noise_ref_ps = {1e12 * figures['ref_jitter']:.3f}")
        for note in noise["notes"]:
            print(f"note: {note}", file=sys.stderr)
    regulator = figures.get("regulator")
    if regulator is not None:
        print_regulator(prefix, figures)
    for step, spent in figures["spent"].items():
        print(f"{prefix}{step}_cpu_s = {spent:.1f}")
    return path


def print_supply(prefix, supply):
    print(f"note: supply path at band {supply['band']} fine {supply['fine']}, pushing in % a mV "
          "of the ring's frequency for a 10 mV supply step, step pushing 16 to 24 ns after it",
          file=sys.stderr)
    print(f"{prefix}supply_f_nominal_ghz = {supply['nominal'] / 1e9:.5f}")
    for key in ("dc_up", "dc_down", "step_up", "step_down", "fast_up", "fast_down",
                "start_up", "start_down", "dc", "fast", "step"):
        print(f"{prefix}supply_{key}_pct_per_mv = {supply[key]:.5f}")
    print(f"{prefix}supply_tau_ns = {supply['settle_tau'] * 1e9:.4f}")
    print(f"{prefix}supply_tau_up_ns = {supply['settle_taus'][0] * 1e9:.4f}")
    print(f"{prefix}supply_tau_down_ns = {supply['settle_taus'][1] * 1e9:.4f}")
    print(f"{prefix}supply_cpu_s = {supply['cpu']:.1f}")


def print_regulator(prefix, figures):
    """The regulator's output noise, its fit and its phase noise through the
    ring's gain on the regulated node, beside the ring's own."""
    regulator, ring = figures["regulator"], figures["ring_noise"]
    print(f"{prefix}regulator_node_v = {regulator['node']:.5f}")
    print(f"{prefix}regulator_load_ff = {regulator['capacitance'] * 1e15:.1f}")
    for f, value in regulator["density"].items():
        print(f"{prefix}regulator_noise_{TAGS[f]}_nv = {value * 1e9:.4f}")
    print(f"{prefix}regulator_fit_white_nv = {regulator['white_v2'] ** 0.5 * 1e9:.4f}")
    corner = regulator["flicker_v2"] / regulator["white_v2"] if regulator["white_v2"] else 0.0
    print(f"{prefix}regulator_fit_corner_khz = {corner / 1e3:.1f}")
    print(f"{prefix}regulator_fit_miss_pct = {100 * regulator['miss']:.1f}")
    f0 = regulator["f0"]
    for offset in (1e5, 1e6, 1e7):
        own = (regulator["white"] / offset ** 2 + regulator["flicker"] / offset ** 3) * f0 ** 2
        ring_only = (ring["white"] / offset ** 2 + ring["flicker"] / offset ** 3) * f0 ** 2
        tag = OFFSET_TAGS[offset]
        print(f"{prefix}regulator_phase_noise_{tag}_dbc = {10 * math.log10(own):.2f}")
        print(f"{prefix}ring_fit_phase_noise_{tag}_dbc = {10 * math.log10(ring_only):.2f}")
    print(f"{prefix}regulator_noise_cpu_s = {regulator['cpu']:.1f}")


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_tool(command):
    """Runs one of the model's executables, returns its name = value lines."""
    if not os.path.exists(command[0]):
        raise ModelRunError(f"{command[0]} is missing; run make first")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        message = result.stderr.strip() or result.stdout.strip()
        raise ModelRunError(f"{' '.join(os.path.basename(c) for c in command[:3])} failed: {message}")
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return figures, result.stdout


def model(params, command, *options):
    return run_tool([MODEL, params, command, *options])


def jitter_limit():
    """The jitter row's limit in ps, as the locked limits give it."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    found = [spec["max"] for spec in limits.get("spec", [])
             if spec.get("name") == "jitter" and spec.get("figure") == "model.jitter_ps"]
    if len(found) != 1:
        raise ModelRunError("no single jitter row in the limits")
    return float(found[0])


def print_run(command, output):
    """A model run's lines, its cpu_s under the command's name."""
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M):
        if name == "cpu_s":
            print(f"{command}_cpu_s = {value}")
        elif name != "corner":
            print(f"{name} = {value}")
    for note in re.findall(r"^note: .*", output, re.M):
        print(note, file=sys.stderr)


# ---------------------------------------------------------------------------
# Supply and drift cases
# ---------------------------------------------------------------------------
# Figures beside the rows, run after them so that none can move a row. The
# pushing comes from the ring's short deck at the table's 4.0 GHz code.

def cases(workdir, env, params, figures, jitter_ps):
    if modellib.REGULATED:
        # The regulated ring's supply step goes through its measured
        # response, which the parameter file holds, and the lock flag must
        # hold for the hold time after it.
        printed, output = model(params, "supply-hold", "--step-mv", f"{SUPPLY_STEP_MV:g}",
                                "--hold-us", f"{SUPPLY_HOLD_US:g}",
                                "--csv", os.path.join(workdir, "supply_hold.csv"))
        if "supply_hold_us" not in printed:
            raise ModelRunError("the model's supply-hold run printed no supply_hold_us")
        print_run("supply_hold", output)
        _, output = model(params, "drift")
        print_run("drift", output)
        return
    dco = figures["dco"]
    fine = int(round(dco["fine_exact"]))
    push = modellib.pushing(workdir, env["vdd"], dco["band"], fine)
    share = 100 * push["pushing"]
    mean = (push["f_low"] + push["f_high"]) / 2
    print(f"pushing_band = {push['band']}")
    print(f"pushing_fine = {push['fine']}")
    print(f"pushing_f_low_ghz = {push['f_low'] / 1e9:.5f}")
    print(f"pushing_f_high_ghz = {push['f_high'] / 1e9:.5f}")
    print(f"pushing_pct_per_mv = {share:.4f}")
    print(f"pushing_mhz_per_mv = {push['pushing'] * mean / 1e6:.3f}")
    print(f"pushing_codes_per_mv = {push['pushing'] * mean / dco['kdco']:.2f}")
    print(f"pushing_settle_drift_pct = {100 * push['settle_drift']:.4f}")
    print(f"pushing_cpu_s = {push['cpu']:.1f}")

    pushing = f"{share:.6f}"
    _, output = model(params, "supply", "--pushing-pct-per-mv", pushing)
    print_run("supply_step", output)
    _, output = model(params, "drift")
    print_run("drift", output)
    if jitter_ps is not None:
        limit = jitter_limit()
        _, output = model(params, "tone", "--pushing-pct-per-mv", pushing,
                          "--tone-mhz", TONE_MHZ, "--limit-ps", f"{limit:g}",
                          "--base-ps", jitter_ps,
                          "--csv", os.path.join(workdir, "supply_tone.csv"))
        print_run("supply_tone", output)


def main():
    env = benchlib.corner()
    workdir = env["dir"]
    # The ring's noise feeds only the jitter row, which is set at tt alone.
    # Relock, bandwidth and peaking are noiseless runs at every corner.
    noisy = env["name"] in JITTER_CORNERS
    if not noisy:
        print(f"note: no noise runs at {env['name']}, whose model runs are all noiseless",
              file=sys.stderr)
    figures = {}
    try:
        params = block_parameters(workdir, env, "model bench", noise=noisy, keep=figures)
    except (modellib.ModelError, benchlib.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {modellib.cpu_total():.1f}")
        return 1

    start = tool_cpu()
    try:
        wanted = [("relock", ["--csv", os.path.join(workdir, "relock.csv")],
                   ["relock_cycles"]),
                  ("bandwidth", ["--csv", os.path.join(workdir, "bandwidth.csv")],
                   ["bandwidth_mhz", "peaking_db"])]
        if env["name"] in JITTER_CORNERS:
            wanted.append(("jitter", ["--psd", os.path.join(workdir, "jitter_psd.csv")],
                           ["jitter_ps"]))
        jitter_ps = None
        for command, options, keys in wanted:
            printed, output = model(params, command, *options)
            missing = [key for key in keys if key not in printed]
            if missing:
                raise ModelRunError(f"the model's {command} run printed no {', '.join(missing)}")
            jitter_ps = printed.get("jitter_ps", jitter_ps)
            # Each run's own cpu_s and corner lines would repeat the bench's.
            for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M):
                if name == "cpu_s":
                    print(f"{command}_cpu_s = {value}")
                elif name != "corner":
                    print(f"{name} = {value}")
        print(f"model_cpu_s = {tool_cpu() - start:.1f}")
        cases(workdir, env, params, figures, jitter_ps)
    except (ModelRunError, modellib.ModelError, benchlib.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {modellib.cpu_total() + tool_cpu() - start:.1f}")
        return 1
    print(f"cpu_s = {modellib.cpu_total() + tool_cpu() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
