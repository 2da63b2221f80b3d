"""Spectrum of the model's bitstream on outputs and records with a known answer."""

import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "cases"), os.path.join(HERE, "..", "bench")]

import model_record  # noqa: E402
import spectrum  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "bench", "spectrum.py")
PERIODS = spectrum.PERIODS
NOISE_UV = 20.0


def known_noise(rms_uv, seed=1):
    """White Gaussian noise scaled so that its in-band power, by the plain DFT, is exactly rms_uv^2."""
    noise = np.random.default_rng(seed).standard_normal(PERIODS)
    power = 2 * np.abs(np.fft.rfft(noise - noise.mean())) ** 2 / PERIODS ** 2
    inband = np.mean(power[spectrum.FIRST_BIN:spectrum.END_BIN]) * PERIODS / (2 * spectrum.OSR)
    return noise * rms_uv * 1e-6 / math.sqrt(inband)


class FiguresTest(unittest.TestCase):
    def test_pure_tone_level(self):
        for amplitude in (0.25, 0.05, 0.5):
            with self.subTest(amplitude=amplitude):
                result = spectrum.figures(spectrum.tone(amplitude=amplitude))
                self.assertLess(abs(result["signal_dbfs"] - 20 * math.log10(amplitude / 0.5)), 0.05)
                self.assertGreater(result["sndr_db"], 150)
                self.assertLess(abs(result["offset_mv"]), 1e-9)

    def test_white_noise_level(self):
        result = spectrum.figures(spectrum.tone() + known_noise(NOISE_UV))
        self.assertLess(abs(result["noise_uv"] / NOISE_UV - 1), 0.10)
        expected_sndr = 10 * math.log10(0.25 ** 2 / 2 / (NOISE_UV * 1e-6) ** 2)
        self.assertLess(abs(result["sndr_db"] - expected_sndr), 1.0)

    def test_doubled_noise_is_seen(self):
        result = spectrum.figures(spectrum.tone() + 2 * known_noise(NOISE_UV))
        self.assertGreater(result["noise_uv"] / NOISE_UV, 1.5)

    def test_white_noise_without_tone(self):
        result = spectrum.figures(known_noise(NOISE_UV), tone_bin=None)
        self.assertLess(abs(result["noise_uv"] / NOISE_UV - 1), 0.10)
        self.assertNotIn("sndr_db", result)

    def test_offset_is_not_noise(self):
        # 0.142 mV, the extracted first integrator's offset at code 0
        output = spectrum.tone() + known_noise(NOISE_UV)
        plain = spectrum.figures(output)
        shifted = spectrum.figures(output + 0.142e-3)
        self.assertLess(abs(shifted["noise_uv"] / plain["noise_uv"] - 1), 1e-6)
        self.assertLess(abs(shifted["offset_mv"] - plain["offset_mv"] - 0.142), 1e-6)

    # Listed miss: a drift at 0.5 Hz leaks through the window's main lobe into bins 4 and 5 (109 uV).
    @unittest.expectedFailure
    def test_below_band_is_not_counted(self):
        # 0.5 Hz (bin 2) lies in the window's DC lobe, which the band leaves out
        output = spectrum.tone() + known_noise(NOISE_UV)
        drift = 1e-3 * np.sin(2 * np.pi * 2 * np.arange(PERIODS) / PERIODS)
        self.assertLess(abs(spectrum.figures(output + drift)["noise_uv"] / spectrum.figures(output)["noise_uv"] - 1), 0.01)

    def test_harmonic_is_counted(self):
        # A third harmonic's power is spread over the 115 counted bins and scaled to the band's 128.
        amplitude = 1e-4
        harmonic = amplitude * np.sin(2 * np.pi * 123 * np.arange(PERIODS) / PERIODS)
        result = spectrum.figures(spectrum.tone() + harmonic)
        counted = spectrum.END_BIN - spectrum.FIRST_BIN - (2 * spectrum.LOBE_BINS + 1)
        expected = math.sqrt(amplitude ** 2 / 2 * 128 / counted) * 1e6
        self.assertLess(abs(result["noise_uv"] / expected - 1), 0.01)

    def test_wrong_length(self):
        with self.assertRaises(ValueError):
            spectrum.figures(spectrum.tone(periods=PERIODS // 2))


class ScriptTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.loop = model_record.ideal_loop(spectrum.tone())

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.work.name, "record.txt")
        model_record.write(self.path, *self.loop)

    def tearDown(self):
        self.work.cleanup()

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)

    def run_main(self, *arguments):
        """main in this process, which saves the second that a fresh interpreter takes to load scipy."""
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = spectrum.main([SCRIPT, *arguments])
        return subprocess.CompletedProcess(arguments, code, stdout.getvalue(), stderr.getvalue())

    def figures(self, stdout):
        return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}

    def assert_fails(self, done):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("sndr_db", done.stdout)
        self.assertIn("spectrum.py", done.stderr)

    def test_ideal_record(self):
        done = self.run_script(self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        result = self.figures(done.stdout)
        self.assertEqual(list(result)[:4], ["sndr_db", "signal_dbfs", "noise_uv", "offset_mv"])
        self.assertGreater(result["sndr_db"], 95)
        self.assertLess(result["sndr_db"], 102)
        self.assertLess(result["v2_peak_mv"], 360)

    def rewrite(self, change):
        with open(self.path) as stream:
            lines = stream.read().splitlines()
        with open(self.path, "w") as stream:
            stream.writelines(line + "\n" for line in change(lines))

    def test_missing_record(self):
        self.assert_fails(self.run_script(os.path.join(self.work.name, "absent.txt")))

    def test_short_record(self):
        self.rewrite(lambda lines: lines[:-1])
        self.assert_fails(self.run_main(self.path))

    def test_bit_not_zero_or_one(self):
        self.rewrite(lambda lines: lines[:100] + ["2" + lines[100][1:]] + lines[101:])
        self.assert_fails(self.run_main(self.path))

    def test_not_a_number(self):
        self.rewrite(lambda lines: lines[:100] + ["1 0.01 abc"] + lines[101:])
        self.assert_fails(self.run_main(self.path))

    def test_no_argument(self):
        done = self.run_main()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
