#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_regmeas.py        short tests of the regulated ring's measurements
# ---------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import regmeas  # noqa: E402
from regmeas import MeasureError  # noqa: E402

os.environ.setdefault("DCO_DECK", "short")
import dcolib  # noqa: E402
import ldo  # noqa: E402


def ring_edges(freq_of, begin, end, phases=8):
    """Merged rising edges of a ring whose frequency follows freq_of(t)."""
    edges, t = [], begin
    while t < end:
        edges.append(t)
        t += 1.0 / (phases * freq_of(t))
    return edges


# ---------------------------------------------------------------------------
# Period by period
# ---------------------------------------------------------------------------

class PeriodByPeriod(unittest.TestCase):

    def test_frequency_of_a_steady_ring(self):
        samples = regmeas.instant_frequency(ring_edges(lambda t: 4e9, 0.0, 5e-9))
        for _, freq in samples:
            self.assertAlmostEqual(freq / 4e9, 1.0, places=9)

    def test_too_few_or_disordered_edges(self):
        with self.assertRaises(MeasureError):
            regmeas.instant_frequency([0.0, 1e-11, 2e-11])
        edges = ring_edges(lambda t: 4e9, 0.0, 1e-9)
        edges[9], edges[1] = edges[1], edges[9]
        with self.assertRaises(MeasureError):
            regmeas.instant_frequency(edges)

    def test_pattern_removes_the_reference_ripple(self):
        # 0.2 % slower while the reference is high, then a 1 % step at 20 ns
        period = 4e-9

        def freq(t):
            ripple = -0.002 if (t % period) < period / 2 else 0.0
            return 4e9 * (1 + ripple + (0.01 if t >= 20e-9 else 0.0))

        samples = regmeas.instant_frequency(ring_edges(freq, 0.0, 30e-9))
        pattern = regmeas.phase_pattern(samples, 8e-9, period)
        devs = regmeas.deviations(samples, pattern, 8e-9, period, 12e-9, 30e-9)
        before = regmeas.mean_deviation(devs, 12e-9, 16e-9)
        after = regmeas.mean_deviation(devs, 24e-9, 28e-9)
        self.assertLess(abs(before), 1e-4 * 4e9)
        self.assertAlmostEqual(after / (0.01 * 4e9), 1.0, delta=0.02)
        # the pattern taken half a cycle off leaves the ripple in
        shifted = regmeas.deviations(samples, pattern, 10e-9, period, 12e-9, 16e-9)
        self.assertGreater(max(abs(d) for _, d in shifted), 0.0015 * 4e9)

    def test_step_time_and_tail_both_ways(self):
        tau, size = 0.5e-9, 40e6

        def response(t, initial, final, change):
            if t < change:
                return initial
            return final + (initial - final) * math.exp(-(t - change) / tau)

        times = [k * 10e-12 for k in range(1000)]
        for initial, final in ((0.0, size), (size, 0.0)):
            devs = [(t, response(t, initial, final, 1e-9)) for t in times]
            t90, tail = regmeas.step_response(devs, 1e-9, initial, final, 4e-9)
            self.assertAlmostEqual(t90 / (tau * math.log(10)), 1.0, delta=0.01)
            self.assertAlmostEqual(tail / math.exp(-4e-9 / tau), 1.0, delta=0.05)

    def test_step_the_wrong_way_fails(self):
        devs = [(k * 1e-11, -1e6 * k) for k in range(100)]
        with self.assertRaises(MeasureError):
            regmeas.step_response(devs, 0.0, 0.0, 40e6, 4e-10)

    def test_slow_tail_is_seen(self):
        # 90 % at once, then 8 % that decays over 20 ns
        devs = [(k * 1e-10, 40e6 * (1.0 - 0.08 * math.exp(-k * 1e-10 / 20e-9)))
                for k in range(1, 200)]
        _, tail = regmeas.step_response(devs, 0.0, 0.0, 40e6, 4e-9)
        self.assertAlmostEqual(tail, 0.08 * math.exp(-4e-9 / 20e-9), delta=0.002)

    def test_window_frequency_averages_a_repeating_kick(self):
        # 4 GHz, each period 2 % short once in every 16, so each 4 ns window
        # holds one kicked period
        edges, t = [], 0.0
        for k in range(400):
            period = 0.25e-9 * (0.98 if k % 16 == 3 else 1.0)
            edges += [t + period * j / 8 for j in range(8)]
            t += period
        samples = regmeas.instant_frequency(edges)
        self.assertGreater(max(f for _, f in samples) / 4e9 - 1, 0.019)
        windows = regmeas.window_frequency(edges, 4e-9, 0.0)
        self.assertGreaterEqual(windows[0][0], 4e-9)
        for _, f in windows:
            self.assertAlmostEqual(f / 4e9, 1.0, delta=0.0015)
        with self.assertRaises(MeasureError):
            regmeas.window_frequency(edges, 0.1e-9, 0.0)

    def test_settle_into_band(self):
        samples = [(k * 1e-9, 4e9 * (1.05 if k < 10 else 1.0)) for k in range(20)]
        self.assertAlmostEqual(regmeas.settle_into(samples, 4e9, 0.01, 0.0), 10e-9)
        samples[15] = (15e-9, 4e9 * 0.98)
        self.assertAlmostEqual(regmeas.settle_into(samples, 4e9, 0.01, 0.0), 16e-9)
        samples[-1] = (19e-9, 4e9 * 1.02)
        self.assertIsNone(regmeas.settle_into(samples, 4e9, 0.01, 0.0))


# ---------------------------------------------------------------------------
# Ring node over whole periods
# ---------------------------------------------------------------------------

class RingNode(unittest.TestCase):

    def test_period_means_take_out_the_ripple(self):
        # 0.6 V with 20 mV of ripple at the ring's period, and 1 mV more from 5 ns
        period = 0.25e-9
        time = [k * 1e-12 for k in range(10001)]
        wave = [0.6 + 0.02 * math.sin(2 * math.pi * t / period) + (1e-3 if t >= 5e-9 else 0.0)
                for t in time]
        edges = [0.1e-9 + k * period for k in range(36)]
        means = regmeas.period_means(time, wave, edges)
        self.assertEqual(len(means), 35)
        for middle, mean in means:
            if middle + period / 2 <= 5e-9:
                self.assertAlmostEqual(mean, 0.6, delta=2e-5)
            elif middle - period / 2 >= 5e-9:
                self.assertAlmostEqual(mean, 0.601, delta=2e-5)
        with self.assertRaises(MeasureError):
            regmeas.period_means(time, wave, edges[:1])

    def test_disturbance_peak_and_settling(self):
        tau = 0.5e-9

        def node(t):
            if t < 2e-9:
                return 0.6
            return 0.6006 + 0.004 * math.exp(-(t - 2e-9) / tau)

        samples = [(k * 0.25e-9, node(k * 0.25e-9)) for k in range(60)]
        peak, settle = regmeas.disturbance(samples, 2e-9, 0.6, 0.6006, 0.2e-3)
        self.assertAlmostEqual(peak, 0.0046, delta=1e-7)
        exact = tau * math.log(0.004 / 0.2e-3)
        self.assertGreaterEqual(settle, exact)
        self.assertLess(settle, exact + 0.25e-9)
        # a dip the other way is the larger in size
        samples[10] = (2.5e-9, 0.59)
        peak, _ = regmeas.disturbance(samples, 2e-9, 0.6, 0.6006, 0.2e-3)
        self.assertAlmostEqual(peak, -0.01, delta=1e-9)
        samples[-1] = (samples[-1][0], 0.61)
        self.assertIsNone(regmeas.disturbance(samples, 2e-9, 0.6, 0.6006, 0.2e-3)[1])


# ---------------------------------------------------------------------------
# Load line
# ---------------------------------------------------------------------------

class LoadLine(unittest.TestCase):

    def test_line_in_both_orders(self):
        low, high = (0.55, 0.9e-3), (0.58, 1.2e-3)
        for points in ((low, high), (high, low)):
            conductance, offset = regmeas.load_line(*points)
            self.assertAlmostEqual(conductance, 0.01, places=9)
            self.assertAlmostEqual(offset, 0.9e-3 - 0.01 * 0.55, places=12)

    def test_flat_or_falling_load_fails(self):
        with self.assertRaises(MeasureError):
            regmeas.load_line((0.55, 1e-3), (0.55, 1.1e-3))
        with self.assertRaises(MeasureError):
            regmeas.load_line((0.55, 1.2e-3), (0.58, 1.0e-3))

    def test_whole_periods(self):
        edges = [k * 1e-9 for k in range(10)]
        self.assertEqual(regmeas.whole_periods(edges, 2.5e-9, 7.5e-9), (edges[3], edges[7]))
        with self.assertRaises(MeasureError):
            regmeas.whole_periods(edges, 2.5e-9, 3.5e-9)


# ---------------------------------------------------------------------------
# Loop gain and closed loop
# ---------------------------------------------------------------------------

def two_port_loop(f, gm, driver, load):
    """Injection results of a unilateral loop: the load side's voltage v_R
    drives gm into the driver side, which has admittance driver, the load
    side admittance load. Returns (v_driver, v_load, i_source) for a 1 V
    series source from driver to load and a 1 A current into the load."""
    y11, y12, y22 = driver(f), gm, load(f)
    # voltage run: v_R = v_L - 1, i_L + i_R = 0
    v_l = (y12 + y22) / (y11 + y12 + y22)
    v_r = v_l - 1.0
    # current run: v_L = v_R = v, i_L + i_R = 1, source current = -i_L
    v = 1.0 / (y11 + y12 + y22)
    i_l = (y11 + y12) * v
    return v_l, v_r, -i_l


class LoopGain(unittest.TestCase):

    def test_middlebrook_with_finite_loads_on_both_sides(self):
        gm = 1e-3

        def driver(f):
            return 1 / 20e3 + 2j * math.pi * f * 50e-15

        def load(f):
            return 1 / 5e3 + 2j * math.pi * f * 2e-12

        for f in (1e3, 1e6, 1e8, 1e9):
            v_l, v_r, i_s = two_port_loop(f, gm, driver, load)
            gain = regmeas.middlebrook(v_l, v_r, i_s, 1.0)
            exact = gm / (driver(f) + load(f))
            self.assertAlmostEqual(abs(gain / exact), 1.0, places=9)
            self.assertAlmostEqual(cmath.phase(gain / exact), 0.0, places=9)
            # the voltage injection alone is off by the load's share
            self.assertGreater(abs(-v_l / v_r / exact - 1), 0.05)

    def test_positive_feedback_reads_negative(self):
        def driver(f):
            return 1 / 20e3

        def load(f):
            return 1 / 5e3

        v_l, v_r, i_s = two_port_loop(1e3, -1e-3, driver, load)
        self.assertLess(regmeas.middlebrook(v_l, v_r, i_s, 1.0).real, 0)

    def test_phase_margin_of_two_poles(self):
        gain_dc, p1, p2 = 1000.0, 1e5, 1e8
        freqs = [10 ** (3 + k / 40) for k in range(320)]
        gains = [gain_dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]
        crossing, margin = regmeas.phase_margin(freqs, gains)
        # unity-gain frequency by bisection
        low, high = 1e6, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(gain_dc / ((1 + 1j * middle / p1) * (1 + 1j * middle / p2))) > 1:
                low = middle
            else:
                high = middle
        exact_margin = 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))
        self.assertAlmostEqual(crossing / low, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, exact_margin, delta=0.3)

    def test_phase_margin_rejects_garbled_input(self):
        with self.assertRaises(MeasureError):
            regmeas.phase_margin([1e3, 1e4], [10 + 0j])
        with self.assertRaises(MeasureError):
            regmeas.phase_margin([1e3, 1e4], [0.5 + 0j, 0.1 + 0j])
        with self.assertRaises(MeasureError):
            regmeas.phase_margin([1e3, 1e4], [-10 + 0j, -5 + 0j])
        with self.assertRaises(MeasureError):
            regmeas.phase_margin([1e3, 1e4], [10 + 0j, 5 + 0j])

    def test_bandwidth_of_one_pole_and_of_a_peak(self):
        freqs = [10 ** (5 + k / 50) for k in range(300)]
        one_pole = [1 / (1 + 1j * f / 200e6) for f in freqs]
        self.assertAlmostEqual(regmeas.bandwidth(freqs, one_pole) / 200e6, 1.0, delta=0.005)
        # two poles with Q = 1: peak above 1, -3 dB near 1.27 f0
        f0 = 100e6
        peaked = [1 / (1 - (f / f0) ** 2 + 1j * f / f0) for f in freqs]
        self.assertAlmostEqual(regmeas.bandwidth(freqs, peaked) / (1.272 * f0), 1.0, delta=0.01)
        with self.assertRaises(MeasureError):
            regmeas.bandwidth(freqs, [1.0] * len(freqs))

    def test_log_interpolation(self):
        freqs = [1e4, 1e5, 1e6, 1e7]
        values = [1e-6 / math.sqrt(f) for f in freqs]
        self.assertAlmostEqual(regmeas.log_interpolate(freqs, values, 3e5) / (1e-6 / math.sqrt(3e5)),
                               1.0, places=9)
        with self.assertRaises(MeasureError):
            regmeas.log_interpolate(freqs, values, 2e7)


# ---------------------------------------------------------------------------
# Deck edits and data files
# ---------------------------------------------------------------------------

NETLIST = """* two blocks
.subckt ldo en vset vring vdd vss
Na1 ad vring at vss nmos_lvt l=40n nfin=100
Na2 vamp vset at vss nmos_lvt l=40n nfin=100
Nl2 vamp ad vdd vdd pmos_lvt l=40n nfin=300
Cc vamp vring 700f
.ends
.subckt vref en vref vdd vss
R1 vdd vref 1k
.ends
.subckt dcoreg en vring p0 vdd vss
R2 vring p0 1k
.ends
"""

RING = """* ring
Xvref   en vref vdd vss vref
Xldo    en vset vring vdd vss ldo
Xdco    en
+ vring p0 vdd vss dcoreg
"""


class DeckEdits(unittest.TestCase):

    def test_meters_on_every_supply_pin(self):
        text = dcolib.metered_text(RING, NETLIST)
        self.assertIn("Xvref en vref vdd_vm_vref vss vref", text)
        self.assertIn("Vm_vref  vdd vdd_vm_vref 0", text)
        self.assertIn("Xdco en vring_vm_ring p0 vdd_vm_dco vss dcoreg", text)
        self.assertIn("Vm_ring  vring vring_vm_ring 0", text)

    def test_meters_fail_on_a_missing_or_doubled_block(self):
        with self.assertRaises(dcolib.SimulationError):
            dcolib.metered_text(RING.replace("Xvref", "Xother"), NETLIST)
        with self.assertRaises(dcolib.SimulationError):
            dcolib.metered_text(RING + "Xldo en vset vring vdd vss ldo\n", NETLIST)
        with self.assertRaises(dcolib.SimulationError):
            dcolib.metered_text(RING.replace("vdd vss ldo", "vss ldo"), NETLIST)

    def test_broken_ldo_moves_the_output_branch(self):
        text = ldo.broken_ldo(NETLIST)
        self.assertIn("Na2 vamp_drv vset at vss", text)
        self.assertIn("Nl2 vamp_drv ad vdd vdd", text)
        self.assertIn("Na1 ad vring at vss", text)
        self.assertIn("Cc vamp vring 700f", text)
        self.assertIn("Vinj     vamp_drv vamp DC 0 AC 0", text)
        self.assertNotIn("R1", text)

    def test_broken_ldo_fails_without_its_branch(self):
        with self.assertRaises(dcolib.SimulationError):
            ldo.broken_ldo(NETLIST.replace("Nl2 vamp", "Nl2 vx"))
        with self.assertRaises(dcolib.SimulationError):
            ldo.broken_ldo(NETLIST.replace(".subckt ldo", ".subckt other"))

    def test_complex_data_file(self):
        work = Path(tempfile.mkdtemp())
        try:
            path = work / "x.dat"
            path.write_text(" frequency v(a) v(a)\n 1e3 0.5 -0.25\n 1e4 0.25 -0.5\n")
            rows = ldo.read_complex(str(path), 1)
            self.assertEqual(rows[1][1][0], complex(0.25, -0.5))
            path.write_text(" frequency v(a) v(a)\n 1e3 0.5\n")
            with self.assertRaises(dcolib.SimulationError):
                ldo.read_complex(str(path), 1)
            with self.assertRaises(dcolib.SimulationError):
                ldo.read_complex(str(work / "none.dat"), 1)
        finally:
            shutil.rmtree(work)


# ---------------------------------------------------------------------------
# Injection in ngspice
# ---------------------------------------------------------------------------
# A linear loop with the regulator's break: a transconductance from the load
# side drives the driver side, each with its own resistor and capacitor,
# broken by the bench's two sources. The loop gain must match gm over the
# sum of both admittances.

LOOP_DECK = """* injection test
.subckt loop vss
Gdrv vamp_drv vss vamp vss 1m
Rdrv vamp_drv vss 20k
Cdrv vamp_drv vss 50f
Rload vamp vss 5k
Cload vamp vss 2p
Vinj vamp_drv vamp DC 0 AC 0
Iinj 0 vamp DC 0 AC 0
.ends
Xldo 0 loop
.control
set wr_singlescale
set wr_vecnames
alter @v.xldo.vinj[acmag]=1
ac dec 5 1e3 1e9
wrdata tv.dat v(xldo.vamp_drv) v(xldo.vamp)
alter @v.xldo.vinj[acmag]=0
alter @i.xldo.iinj[acmag]=1
ac dec 5 1e3 1e9
wrdata ti.dat i(v.xldo.vinj)
.endc
.end
"""


class Injection(unittest.TestCase):

    def test_ngspice_loop_matches_the_two_port(self):
        work = Path(tempfile.mkdtemp())
        try:
            (work / "loop.sp").write_text(LOOP_DECK)
            subprocess.run(["ngspice", "-b", "loop.sp"], cwd=work, check=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            voltage = ldo.read_complex(str(work / "tv.dat"), 2)
            current = ldo.read_complex(str(work / "ti.dat"), 1)
            for (f, v), (_, i) in zip(voltage, current):
                gain = regmeas.middlebrook(v[0], v[1], i[0], 1.0)
                exact = 1e-3 / (1 / 20e3 + 1 / 5e3 + 2j * math.pi * f * (50e-15 + 2e-12))
                self.assertAlmostEqual(abs(gain / exact), 1.0, places=4)
                self.assertAlmostEqual(cmath.phase(gain / exact), 0.0, places=4)
        finally:
            shutil.rmtree(work)


if __name__ == "__main__":
    unittest.main()
