# ---------------------------------------------------------------------------
# regnoise.py          output noise of the ring supply regulator
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from benchlib import BAND_BITS, FINE_BITS, SimulationError  # noqa: E402

CAP_FREQ    = 100e6
NOISE_SWEEP = (10, 1e3, 1e9)         # points a decade, start, stop
FIT_BAND    = (1e4, 1e8)             # the jitter row's band


# ---------------------------------------------------------------------------
# Ring as a load
# ---------------------------------------------------------------------------
# The running ring draws its current in bursts at eight times its frequency,
# far above the regulator's loop, so on the regulated node it is taken as
# its average load: a noiseless resistor of the node's voltage over the
# ring's mean current, beside the held ring's capacitance.

def capacitance_deck(env, band, vring):
    bands = " ".join(f"band{b}" for b in range(BAND_BITS - 1, -1, -1))
    phases = " ".join(f"p{k}" for k in range(8))
    lines = [*benchlib.heading(f"held ring capacitance on vring, band {band}", env), "",
             "Vdd      vdd 0 {vdd}",
             "Ven      en_s 0 0",
             "Ren      en_s en {100*res_spread}"]
    for bit in range(BAND_BITS - 1, -1, -1):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"Vband{bit}   band{bit}_s 0 {level}",
                  f"Rband{bit}   band{bit}_s band{bit} {{100*res_spread}}"]
    lines += [f"Vring    vring 0 DC {vring:.6g} AC 1",
              f"Xdco     en {bands} vring {phases} vdd 0 dcoreg"]
    lines += [f"Cw_p{k}    p{k} 0 {{0.5f*cap_spread*wire_scale}}" for k in range(8)]
    lines += [".option rshunt=1e10",
              ".control", "op", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
              "let cring = -imag(i(vring)) / (2 * pi * real(frequency))",
              "print cring", f"echo {benchlib.DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise SimulationError(f"no {name} in the log")


def ring_capacitance(workdir, env, band, vring, name="ring_capacitance"):
    log = benchlib.run(workdir, name, capacitance_deck(env, band, vring))
    return printed(log, "cring")


# ---------------------------------------------------------------------------
# Output noise
# ---------------------------------------------------------------------------
# Bias, reference and regulator as in the product, at a fine code, with the
# ring as its average load. KLU is left out, since it breaks .noise.

def noise_deck(env, name, vring, current, capacitance, code, sweep=NOISE_SWEEP):
    resistance = vring / current
    fines = []
    lines = [*benchlib.heading(f"regulator output noise, {name}", env), "",
             f"* ring as its average load, {current * 1e3:.4f} mA at {vring:.4f} V, "
             f"{capacitance * 1e15:.1f} fF",
             f"Rload    vring 0 {resistance:.6g} noisy=0",
             f"Cload    vring 0 {capacitance:.6g}",
             "",
             "Vdd      vdd 0 DC {vdd} AC 1",
             "Ven      en_s 0 {vdd}",
             "Ren      en_s en {100*res_spread}"]
    for bit in range(FINE_BITS - 1, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vfine{bit}   fine{bit}_s 0 {level}",
                  f"Rfine{bit}   fine{bit}_s fine{bit} {{100*res_spread}}"]
        fines.append(f"fine{bit}")
    per_decade, start, stop = sweep
    lines += ["Xbias    en vbp vdd 0 bias",
              "Cw_vbp   vbp 0 {1f*cap_spread*wire_scale}",
              "Xvref    en vref vdd 0 vref",
              "Cw_vref  vref 0 {1f*cap_spread*wire_scale}",
              f"Xldo     en {' '.join(fines)} vref vbp vring vdd 0 ldo",
              "Cw_vring vring 0 {1f*cap_spread*wire_scale}",
              "",
              ".option rshunt=1e10",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "print v(vring)",
              f"noise v(vring) vdd dec {per_decade} {start:g} {stop:g}",
              "setplot noise1",
              f"wrdata {name}_noise.dat onoise_spectrum",
              f"echo {benchlib.DONE_MARK}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def output_noise(workdir, env, vring, current, capacitance, code, name="regulator_noise"):
    """Operating point of the node and the output noise density (V/rtHz)
    against frequency."""
    log = benchlib.run(workdir, name,
                       noise_deck(env, name, vring, current, capacitance, code))
    node = printed(log, "v(vring)")
    data = benchlib.read_data(os.path.join(workdir, f"{name}_noise.dat"))
    names = [key for key in data if key not in ("time", "frequency")]
    if "frequency" not in data or not names:
        raise SimulationError(f"{name}: no noise spectrum")
    return node, data["frequency"], data[names[0]]


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit_white_flicker(frequencies, density, band=FIT_BAND):
    """W + K / f (V^2/Hz) through the squared density over band, each point
    weighted by its own level, and the largest miss of the fit there as a
    share of the density."""
    points = [(f, v * v) for f, v in zip(frequencies, density)
              if band[0] * 0.999 <= f <= band[1] * 1.001]
    if len(points) < 3 or any(s <= 0 for _, s in points):
        raise SimulationError("too few noise points in the fit band")
    a11 = a12 = a22 = b1 = b2 = 0.0
    for f, s in points:
        x1, x2 = 1.0 / s, 1.0 / (f * s)
        a11 += x1 * x1
        a12 += x1 * x2
        a22 += x2 * x2
        b1 += x1
        b2 += x2
    det = a11 * a22 - a12 * a12
    white = (b1 * a22 - b2 * a12) / det
    flicker = (a11 * b2 - a12 * b1) / det
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
    miss = max(abs(math.sqrt((white + flicker / f) / s) - 1.0) for f, s in points)
    return white, flicker, miss


def density_at(frequencies, density, at):
    for i in range(1, len(frequencies)):
        if frequencies[i - 1] <= at * 1.000001 and at <= frequencies[i] * 1.000001:
            share = math.log(at / frequencies[i - 1]) / math.log(frequencies[i] / frequencies[i - 1])
            return math.exp(math.log(density[i - 1])
                            + share * (math.log(density[i]) - math.log(density[i - 1])))
    raise SimulationError(f"{at:g} Hz is outside the noise sweep")
