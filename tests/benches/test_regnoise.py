#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_regnoise.py       short tests of the model's regulated supply path
# ---------------------------------------------------------------------------

import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

os.environ.setdefault("DCO_DECK", "short")
import dco as dcobench  # noqa: E402
import modellib  # noqa: E402
import regnoise  # noqa: E402
from benchlib import SimulationError  # noqa: E402


def ring_edges(freq_of, begin, end, phases=8):
    """Merged rising edges of a ring whose frequency follows freq_of(t)."""
    edges, t = [], begin
    while t < end:
        edges.append(t)
        t += 1.0 / (phases * freq_of(t))
    return edges


# ---------------------------------------------------------------------------
# Output noise fit
# ---------------------------------------------------------------------------

class NoiseFit(unittest.TestCase):

    def spectrum(self, white, flicker):
        frequencies = [10 ** (3 + k / 10) for k in range(61)]
        return frequencies, [math.sqrt(white + flicker / f) for f in frequencies]

    def test_white_and_flicker_come_back(self):
        white, flicker = (2e-9) ** 2, (2e-9) ** 2 * 300e3
        frequencies, density = self.spectrum(white, flicker)
        found_white, found_flicker, miss = regnoise.fit_white_flicker(frequencies, density)
        self.assertAlmostEqual(found_white / white, 1.0, places=6)
        self.assertAlmostEqual(found_flicker / flicker, 1.0, places=6)
        self.assertLess(miss, 1e-6)

    def test_white_alone_gives_no_flicker(self):
        frequencies, density = self.spectrum((3e-9) ** 2, 0.0)
        found_white, found_flicker, _ = regnoise.fit_white_flicker(frequencies, density)
        self.assertAlmostEqual(found_white / (3e-9) ** 2, 1.0, places=6)
        self.assertLess(found_flicker, 1.0 * (3e-9) ** 2)

    def test_a_bump_shows_as_a_miss(self):
        frequencies, density = self.spectrum((2e-9) ** 2, 0.0)
        density = [v * (2.0 if 1e6 <= f <= 2e6 else 1.0) for f, v in zip(frequencies, density)]
        _, _, miss = regnoise.fit_white_flicker(frequencies, density)
        self.assertGreater(miss, 0.3)

    def test_too_few_points_fail(self):
        with self.assertRaises(SimulationError):
            regnoise.fit_white_flicker([1e2, 1e3], [1e-9, 1e-9])

    def test_density_between_points(self):
        frequencies, density = [1e5, 1e6, 1e7], [4e-9, 2e-9, 1e-9]
        self.assertAlmostEqual(regnoise.density_at(frequencies, density, 1e6), 2e-9)
        at = regnoise.density_at(frequencies, density, math.sqrt(1e5 * 1e6))
        self.assertAlmostEqual(at / math.sqrt(8e-18), 1.0, places=9)
        with self.assertRaises(SimulationError):
            regnoise.density_at(frequencies, density, 1e8)


# ---------------------------------------------------------------------------
# Regulator as a noise source
# ---------------------------------------------------------------------------

class RegulatedNoise(unittest.TestCase):

    def test_shares_add_to_one(self):
        ring = {"white": 3e-18, "flicker": 2e-13, "f0": 4e9,
                "shares": {"stage": (0.6, 0.7), "pairs": (0.4, 0.3), "header": (0.0, 0.0)}}
        regulator = {"white": 1e-18, "flicker": 2e-13}
        merged = modellib.regulated_noise(ring, regulator)
        self.assertAlmostEqual(merged["white"], 4e-18)
        self.assertAlmostEqual(merged["flicker"], 4e-13)
        self.assertNotIn("header", merged["shares"])
        self.assertAlmostEqual(sum(w for w, _ in merged["shares"].values()), 1.0)
        self.assertAlmostEqual(sum(k for _, k in merged["shares"].values()), 1.0)
        self.assertAlmostEqual(merged["shares"]["regulator"][0], 0.25)
        self.assertAlmostEqual(merged["shares"]["regulator"][1], 0.5)
        self.assertEqual(ring["white"], 3e-18)


# ---------------------------------------------------------------------------
# Supply step's settling
# ---------------------------------------------------------------------------

class Settling(unittest.TestCase):

    def run_step(self, initial, level, tau):
        step = dcobench.reg_ns(modellib.SUPPLY_STEP)
        f0 = 4e9

        def freq(t):
            if t < step:
                return f0
            return f0 + level + initial * math.exp(-(t - step) / tau)

        edges = ring_edges(freq, 0.0, step + modellib.SUPPLY_TRACE + 2e-9)
        with mock.patch.object(modellib.dcolib, "merged_edges", lambda data, vdd: data):
            return modellib.settling(edges, 0.7, level)

    def test_time_constant_and_size_both_ways(self):
        for initial, level in ((30e6, 2e6), (-30e6, -2e6), (-20e6, 4e6)):
            tau, size = self.run_step(initial, level, 1.5e-9)
            self.assertAlmostEqual(tau / 1.5e-9, 1.0, delta=0.05)
            self.assertAlmostEqual(size / initial, 1.0, delta=0.08)

    def test_flat_step_has_no_fast_part(self):
        _, size = self.run_step(0.0, 2e6, 1e-9)
        self.assertLess(abs(size), 1e6)


if __name__ == "__main__":
    unittest.main()
