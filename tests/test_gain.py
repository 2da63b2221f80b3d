"""Gain calculation of the modulator bench on records with a known answer."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "cases"), os.path.join(HERE, "..", "bench")]

import gain  # noqa: E402
import gain_record  # noqa: E402


class GainTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "modulator.dat")

    def tearDown(self):
        self.folder.cleanup()

    def rewrite(self, change):
        gain_record.rewrite(self.path, change)

    def run_script(self, path):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "gain.py"), path],
                              capture_output=True, text=True)

    def test_known_gain(self):
        gain_record.write(self.path)
        value, x_pos, x_neg, vin_pos, vin_neg = gain.gain(*gain.read_record(self.path))
        self.assertLess(abs(value - 1), 1e-6)
        self.assertLess(abs(x_pos - 0.25), 1e-6)
        self.assertLess(abs(x_neg + 0.25), 1e-6)

    def test_window_is_sensitive_to_one_bit(self):
        # At 0.13 V the bit just before and just after each window differ, so a window that is one bit
        # out of place moves the estimate by 2 VREF / 128, 3 % of the gain at that level.
        v1, v2, bits = gain_record.write(self.path, level=0.13)
        edges, period, starts = gain.windows(*gain.read_record(self.path))
        for start in starts:
            self.assertNotEqual(bits[start], bits[start + gain.COUNTED_CYCLES])
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] - 1), 1e-6)
        gain_record.write(self.path, level=0.13, bit_delay=1)
        self.assertGreater(abs(gain.gain(*gain.read_record(self.path))[0] - 1), 0.01)

    def test_gain_error_and_sign(self):
        gain_record.write(self.path, applied=0.245)
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] - 0.98), 1e-6)
        gain_record.write(self.path, applied=-0.25)
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] + 1), 1e-6)

    def test_input_is_taken_where_it_is_sampled(self):
        # The input pins dip while Cs1 charges early in phase 1; only the sampled level may count.
        gain_record.write(self.path)

        def dip(lines):
            changed = []
            for line in lines:
                fields = line.split()
                if abs((float(fields[0]) / gain_record.PERIOD) % 1 - 0.001) < 1e-6:
                    fields[7] = "0.0"
                changed.append(" " + " ".join(fields) + "\n")
            return changed

        self.rewrite(dip)
        value, x_pos, x_neg, vin_pos, vin_neg = gain.gain(*gain.read_record(self.path))
        self.assertLess(abs(value - 1), 1e-6)
        self.assertLess(abs(vin_pos - 0.25), 1e-9)

    def test_script_prints_gain(self):
        gain_record.write(self.path)
        done = self.run_script(self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("gain = 1.000000", done.stdout)

    def test_wrong_input_level_fails(self):
        gain_record.write(self.path, level=0.5)
        done = self.run_script(self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain =", done.stdout)

    def test_missing_record_fails(self):
        done = self.run_script(os.path.join(self.folder.name, "absent.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain =", done.stdout)

    def test_cut_record_fails(self):
        gain_record.write(self.path)
        self.rewrite(lambda lines: lines[: len(lines) // 2])
        done = self.run_script(self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain =", done.stdout)

    def test_repeated_time_point(self):
        gain_record.write(self.path)
        self.rewrite(lambda lines: lines[:500] + [lines[500]] + lines[500:])
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] - 1), 1e-6)

    def test_time_running_backwards_fails(self):
        gain_record.write(self.path)
        self.rewrite(lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:])
        done = self.run_script(self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain =", done.stdout)

    def test_garbled_record_fails(self):
        gain_record.write(self.path)
        self.rewrite(lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:])
        done = self.run_script(self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain =", done.stdout)


class PeriodGainTest(unittest.TestCase):
    """The gain from a record of one entry a period, as the behavioural model writes it."""

    def record(self, level=0.25, applied=None, periods=None, positive=None):
        positive = gain.SETTLE_CYCLES + 32 if positive is None else positive
        periods = 2 * positive + 1 if periods is None else periods
        applied = level if applied is None else applied
        shown = np.where(np.arange(periods) < positive, level, -level)
        seen = np.where(np.arange(periods) < positive, applied, -applied)
        v1, v2, y = gain_record.loop(seen)
        return y, v1[:-1], shown

    def test_known_gain(self):
        value, x_pos, x_neg, vin_pos, vin_neg = gain.period_gain(*self.record(), counted=32)
        self.assertLess(abs(value - 1), 1e-9)
        self.assertLess(abs(x_pos - 0.25) + abs(x_neg + 0.25), 1e-9)

    def test_gain_error(self):
        self.assertLess(abs(gain.period_gain(*self.record(applied=0.245), counted=32)[0] - 0.98), 1e-9)

    def test_window_is_sensitive_to_one_bit(self):
        bits, v1, inputs = self.record(level=0.19)
        delayed = np.concatenate([[bits[0]], bits[:-1]])
        self.assertGreater(abs(gain.period_gain(delayed, v1, inputs, counted=32)[0] - 1), 0.01)

    def test_bad_records_fail(self):
        bits, v1, inputs = self.record()
        with self.assertRaises(gain.RecordError):
            gain.period_gain(bits * 0.5, v1, inputs, counted=32)
        with self.assertRaises(gain.RecordError):
            gain.period_gain(bits[:-1], v1, inputs, counted=32)
        with self.assertRaises(gain.RecordError):
            gain.period_gain(*self.record(periods=2 * (gain.SETTLE_CYCLES + 32)), counted=32)
        v1 = v1.copy()
        v1[10] = np.nan
        with self.assertRaises(gain.RecordError):
            gain.period_gain(bits, v1, inputs, counted=32)


if __name__ == "__main__":
    unittest.main()
