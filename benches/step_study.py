#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# step_study.py        ring frequency against the largest time step
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import noiselib  # noqa: E402

TARGET_HZ = 4.0e9
STEPS_PS  = [1.0, 2.0, 2.5, 4.0, 5.0]
WINDOW    = 5.0e-9          # measuring window after start-up
START_UP  = 1.5e-9          # enable at 0.3 ns, ring settled by 1.5 ns


def main():
    env = benchlib.corner()
    workdir = env["dir"]
    try:
        preset = noiselib.preset(TARGET_HZ, workdir)
    except Exception as error:  # noqa: BLE001
        print(f"error: no preset for {TARGET_HZ / 1e9:.1f} GHz: {error}", file=sys.stderr)
        return 1
    band, fine = preset["band"], preset["fine"]
    print(f"band = {band}")
    print(f"fine = {fine}")

    # one run a step, a collapse kept as a row without a figure
    rows = []
    stop = START_UP + WINDOW
    for step_ps in STEPS_PS:
        name = f"step_{step_ps:.1f}ps".replace(".", "p")
        text = noiselib.transient_deck(name, band, fine, stop, step_ps * 1e-12)
        spent = len(benchlib.CPU_SECONDS)
        try:
            data = noiselib.run_transient(workdir, name, text, stop)
        except noiselib.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            rows.append((step_ps, None, sum(benchlib.CPU_SECONDS[spent:])))
            continue
        edges = noiselib.node_edges(data, env["vdd"], START_UP)
        period = noiselib.period(edges, START_UP, stop)
        if not period:
            print(f"error: {name}: no oscillation", file=sys.stderr)
            rows.append((step_ps, None, sum(benchlib.CPU_SECONDS[spent:])))
            continue
        rows.append((step_ps, 1.0 / period, sum(benchlib.CPU_SECONDS[spent:])))

    # table against the 1 ps run
    reference = rows[0][1]
    print(f"{'step_ps':>8} {'f_mhz':>12} {'shift_mhz':>10} {'shift_ppm':>10} {'cpu_s':>8}")
    for step_ps, freq, cpu in rows:
        if freq is None:
            print(f"{step_ps:8.1f} {'collapsed':>12} {'':>10} {'':>10} {cpu:8.1f}")
        elif reference is None:
            print(f"{step_ps:8.1f} {freq / 1e6:12.3f} {'':>10} {'':>10} {cpu:8.1f}")
        else:
            shift = freq - reference
            print(f"{step_ps:8.1f} {freq / 1e6:12.3f} {shift / 1e6:10.3f} "
                  f"{shift / reference * 1e6:10.1f} {cpu:8.1f}")
    for step_ps, freq, cpu in rows:
        if freq is None:
            continue
        tag = f"{step_ps:.1f}".replace(".", "p")
        print(f"f_{tag}ps_mhz = {freq / 1e6:.3f}")
        if reference is not None:
            print(f"shift_{tag}ps_ppm = {(freq - reference) / reference * 1e6:.1f}")
    print(f"cpu_s = {benchlib.cpu_total():.1f}")
    return 1 if any(freq is None for _, freq, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
