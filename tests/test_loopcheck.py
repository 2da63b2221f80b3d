"""Loop figures of the modulator bench on records with a known answer."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "cases"), os.path.join(HERE, "..", "bench")]

import gain  # noqa: E402
import gain_record  # noqa: E402
import loopcheck  # noqa: E402

CYCLES = 300
STARTS = (gain.SETTLE_CYCLES, CYCLES // 2 + gain.SETTLE_CYCLES)
NAMES = ("v1_peak_v", "v2_headroom_v", "density_error", "dac_mismatches", "clks_error_pct")


def window_figures(v1, v2, bits, inputs, vdd=1.2):
    """Peak |v1|, v2 headroom and density error of each counted window, straight from the loop."""
    peaks, headrooms, densities = [], [], []
    for first, x in zip(STARTS, inputs):
        span = slice(first, first + gain.COUNTED_CYCLES + 1)
        peaks.append(np.abs(v1[span]).max())
        v2p = gain_record.VCM + v2[span] / 3 / 2
        v2n = gain_record.VCM - v2[span] / 3 / 2
        headrooms.append(min(v2p.min(), v2n.min(), vdd - v2p.max(), vdd - v2n.max()))
        ones = np.mean(bits[first:first + gain.COUNTED_CYCLES] > 0)
        densities.append(abs(ones - (1 + x / gain_record.VREF) / 2))
    return peaks, headrooms, densities


class LoopCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "modulator.dat")

    def tearDown(self):
        self.folder.cleanup()

    def figures(self, **options):
        gain_record.write(self.path, cycles=CYCLES, **options)
        return loopcheck.figures(*gain.read_record(self.path))

    def rewrite(self, change):
        gain_record.rewrite(self.path, change)

    def run_script(self, path):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "loopcheck.py"), path],
                              capture_output=True, text=True)

    def assert_fails(self, path):
        done = self.run_script(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("loopcheck.py: ", done.stderr)

    def test_ideal_loop(self):
        v1, v2, bits = gain_record.write(self.path, cycles=CYCLES)
        figures = loopcheck.figures(*gain.read_record(self.path))
        peaks, headrooms, densities = window_figures(v1, v2, bits, (0.25, -0.25))
        self.assertAlmostEqual(max(peaks), 1.25 / 7, places=9)
        self.assertAlmostEqual(min(headrooms), 0.425, places=9)
        self.assertAlmostEqual(figures["v1_peak_v"], max(peaks), delta=1e-6)
        self.assertAlmostEqual(figures["v2_headroom_v"], min(headrooms), delta=1e-6)
        self.assertAlmostEqual(figures["density_error"], max(densities), delta=1e-9)
        self.assertEqual(figures["dac_mismatches"], 0)
        self.assertLess(figures["clks_error_pct"], 1e-3)

    def test_worst_window_in_either_order(self):
        worst = []
        for first_level, second_level in ((0.25, 0.1), (0.1, 0.25)):
            with self.subTest(first_level=first_level, second_level=second_level):
                v1, v2, bits = gain_record.write(self.path, cycles=CYCLES, level=first_level, second_level=second_level)
                figures = loopcheck.figures(*gain.read_record(self.path))
                peaks, headrooms, densities = window_figures(v1, v2, bits, (first_level, -second_level))
                for pair in (peaks, headrooms, densities):
                    self.assertGreater(abs(pair[0] - pair[1]), 1e-3)
                self.assertAlmostEqual(figures["v1_peak_v"], max(peaks), delta=1e-6)
                self.assertAlmostEqual(figures["v2_headroom_v"], min(headrooms), delta=1e-6)
                self.assertAlmostEqual(figures["density_error"], max(densities), delta=1e-9)
                self.assertEqual(figures["dac_mismatches"], 0)
                worst.append((np.argmax(peaks), np.argmin(headrooms), np.argmax(densities)))
        self.assertEqual(worst, [(0, 0, 1), (1, 1, 0)])

    def test_second_integrator_near_and_at_a_rail(self):
        # v2 reaches 0.75 V, 0.125 V on each output after the 1/3 scaling.
        for common, vdd, expected in ((1.0, 1.2, 0.075), (1.1, 1.2, 0.0), (0.1, 1.2, 0.0), (0.55, 0.75, 0.075)):
            with self.subTest(common=common, vdd=vdd):
                figures = self.figures(v2_common=common, vdd=vdd)
                self.assertAlmostEqual(figures["v2_headroom_v"], expected, delta=1e-6)
                self.assertLess(figures["v2_headroom_v"], 0.1)

    def test_lost_clks_edge(self):
        figures = self.figures(lost_edges=(5,))
        self.assertAlmostEqual(figures["clks_error_pct"], 100, delta=0.01)
        self.assertEqual(figures["dac_mismatches"], 0)

    def test_swapped_bit(self):
        for first in STARTS:
            with self.subTest(first=first):
                figures = self.figures(flipped_bits=(first + 40,))
                self.assertEqual(figures["dac_mismatches"], 1)
                self.assertAlmostEqual(figures["density_error"], 1 / gain.COUNTED_CYCLES, delta=1e-9)
        between = STARTS[0] + gain.COUNTED_CYCLES + 8
        self.assertEqual(self.figures(flipped_bits=(between,))["dac_mismatches"], 0)

    def test_inverted_bs(self):
        figures = self.figures(flipped_bits=range(CYCLES))
        self.assertAlmostEqual(figures["density_error"], 0.5, delta=1e-9)
        self.assertEqual(figures["dac_mismatches"], 2 * gain.COUNTED_CYCLES)

    def test_ambiguous_step(self):
        # With v1 at 0.4 of its step, a bit against the input gives y_est = -/+0.1: right sign, too small.
        v1, v2, bits = gain_record.write(self.path, cycles=CYCLES, v1_scale=0.4)
        figures = loopcheck.figures(*gain.read_record(self.path))
        against = sum(int(np.count_nonzero(bits[first:first + gain.COUNTED_CYCLES] == sign))
                      for first, sign in zip(STARTS, (-1, 1)))
        self.assertEqual(against, 64)
        self.assertEqual(figures["dac_mismatches"], against)

    def test_script_prints_figures(self):
        gain_record.write(self.path, cycles=CYCLES)
        done = self.run_script(self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], list(NAMES))
        for line in lines:
            self.assertRegex(line, r"^\w+ = -?\d+(\.\d+)?$")
        self.assertIn("v1_peak_v = 0.178571", lines)
        self.assertIn("v2_headroom_v = 0.425000", lines)

    def test_missing_record_fails(self):
        self.assert_fails(os.path.join(self.folder.name, "absent.dat"))

    def test_garbled_record_fails(self):
        gain_record.write(self.path, cycles=CYCLES)
        self.rewrite(lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:])
        self.assert_fails(self.path)

    def test_old_columns_fail(self):
        gain_record.write(self.path, cycles=CYCLES)
        self.rewrite(lambda lines: [" ".join(line.split()[:8]) + "\n" for line in lines])
        self.assert_fails(self.path)

    def test_window_past_the_end_fails(self):
        # 280 edges are enough for gain.windows, but the second window needs edge 282.
        gain_record.write(self.path, cycles=CYCLES)
        self.rewrite(lambda lines: lines[:-20 * len(gain_record.PLACES)])
        self.assert_fails(self.path)
        with self.assertRaisesRegex(gain.RecordError, "counted window"):
            loopcheck.figures(*gain.read_record(self.path))


if __name__ == "__main__":
    unittest.main()
