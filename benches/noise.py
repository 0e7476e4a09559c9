#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py             ring phase noise at 4.0 GHz from ISF and .noise
# ---------------------------------------------------------------------------
# The method and its assumptions are set out in noiselib.py.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import noiselib  # noqa: E402

TARGET_HZ = 4.0e9
OFFSETS   = [1e5, 1e6, 1e7]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    env = benchlib.corner()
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

    try:
        result = noiselib.phase_noise(band, fine, found.get("f_hz", TARGET_HZ), workdir, vdd,
                                      noiselib.Method())
    except noiselib.SimulationError as error:
        fail(str(error))
    for note in result["notes"]:
        print(f"note: {note}", file=sys.stderr)

    # figures
    frequencies, total = result["frequencies"], result["total"]
    for offset, tag in zip(OFFSETS, ["100k", "1m", "10m"]):
        value = noiselib.interpolate_loglog(frequencies, total, offset)
        print(f"phase_noise_{tag}_dbc = {noiselib.dbc(value):.2f}")
    at_1m = noiselib.interpolate_loglog(frequencies, total, 1e6)
    for g in noiselib.GROUPS:
        share = noiselib.interpolate_loglog(
            frequencies, [max(v, 1e-300) for v in result["totals"][g]], 1e6)
        print(f"share_{g}_pct = {100.0 * share / at_1m:.2f}")
    print(f"f_ghz = {result['f0'] / 1e9:.4f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    print(f"isf_kicks = {len(result['rows'])}")
    print(f"isf_dc = {result['isf_dc']:.4f}")
    print(f"isf_rms = {result['isf_rms']:.4f}")
    print(f"isf_linearity_pct = {result['linearity']:.2f}")
    print(f"kick_charge_ac = {result['charge'] * 1e18:.1f}")
    print(f"node_cap_ff = {result['c_node'] * 1e15:.2f}")
    print(f"bias_points = {result['bias_points']}")
    print(f"isf_step_ps = {result['step'] * 1e12:.2f}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
