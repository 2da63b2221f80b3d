"""Gain calculation of the modulator bench on records with a known answer."""

import os
import subprocess
import sys
import tempfile
import unittest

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
        # At 0.19 V the bit just before and just after each window differ, so a window that is one bit
        # out of place moves the estimate by 2 VREF / 128, 2 % of the gain.
        v1, v2, bits = gain_record.write(self.path, level=0.19)
        edges, period, starts = gain.windows(*gain.read_record(self.path))
        for start in starts:
            self.assertNotEqual(bits[start], bits[start + gain.COUNTED_CYCLES])
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] - 1), 1e-6)
        gain_record.write(self.path, level=0.19, bit_delay=1)
        self.assertGreater(abs(gain.gain(*gain.read_record(self.path))[0] - 1), 0.01)

    def test_gain_error_and_sign(self):
        gain_record.write(self.path, applied=0.245)
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] - 0.98), 1e-6)
        gain_record.write(self.path, applied=-0.25)
        self.assertLess(abs(gain.gain(*gain.read_record(self.path))[0] + 1), 1e-6)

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


if __name__ == "__main__":
    unittest.main()
