"""In-band noise estimate of the noise bench on records with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "bench")]

from test_margin import injections, two_pole, write_case  # noqa: E402

BOLTZMANN = 1.380649e-23
NOISE_FREQUENCY = np.logspace(2, 8, 241)
DENSITY = 0.2e-6
OUTPUT_RATIO = 1.3
DAC_GAIN = 1 / 7
CS1 = 1.9e-12


def expected_noise(unity, kelvin, density=DENSITY):
    sigma_squared = density ** 2 * (10 * unity - 1e3)
    noise_gain = (OUTPUT_RATIO - 1) / DAC_GAIN
    return math.sqrt(sigma_squared * noise_gain ** 2 / 256 + 4 * BOLTZMANN * kelvin / (CS1 * 256))


def write_state(folder, state, density=DENSITY, loop_gain=1000, frequency=NOISE_FREQUENCY, cm_error=-0.006):
    loop, unity, _ = two_pole(loop_gain, 300, 3e7)
    with open(os.path.join(folder, f"op_{state}.txt"), "w") as stream:
        stream.write(f"cm_error = {cm_error:.10e}\nsum_error = 1.0e-14\n")
    write_case(folder, f"loop_{state}", *injections(loop, 0.2))
    with open(os.path.join(folder, f"gain_{state}.dat"), "w") as stream:
        for f in NOISE_FREQUENCY[:20]:
            stream.write(f" {f:.10e} {-2000.0:.10e} {0.0:.10e} {f:.10e} {1.0:.10e} {0.0:.10e} \n")
    for name, scale in (("sum", 1.0), ("out", OUTPUT_RATIO)):
        with open(os.path.join(folder, f"noise_{name}_{state}.dat"), "w") as stream:
            for f in frequency:
                stream.write(f" {f:.10e} {density * scale:.10e} \n")
    with open(os.path.join(folder, f"dac_{state}.dat"), "w") as stream:
        for f in (100.0, 200.0, 300.0):
            drive = 0.5
            columns = [(-DAC_GAIN, 0.0), (1.0, 0.0), (0.0, 2 * math.pi * f * CS1 * drive), (drive, 0.0)]
            stream.write("".join(f" {f:.10e} {re:.10e} {im:.10e}" for re, im in columns) + " \n")
    return unity


class NoiseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, temperature="27"):
        environment = {**os.environ, "SIGNOFF_DIR": self.folder.name}
        environment.pop("SIGNOFF_TEMP", None)
        if temperature is not None:
            environment["SIGNOFF_TEMP"] = temperature
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "noise.py")],
                              capture_output=True, text=True, env=environment)

    def figures(self, temperature="27"):
        done = self.run_script(temperature)
        self.assertEqual(done.returncode, 0, done.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}

    def assert_fails(self, temperature="27"):
        done = self.run_script(temperature)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("noise.py: ", done.stderr)

    def test_white_density(self):
        unity = write_state(self.folder.name, "chop1")
        write_state(self.folder.name, "chop0")
        figures = self.figures()
        self.assertLess(abs(figures["ugf_chop1_hz"] / unity - 1), 0.01)
        self.assertAlmostEqual(figures["sum_chop1_uv"], DENSITY * math.sqrt(10 * unity - 1e3) * 1e6,
                               delta=0.01 * figures["sum_chop1_uv"])
        self.assertAlmostEqual(figures["sum_chop1_wide_uv"], DENSITY * math.sqrt(1e8 - 1e3) * 1e6, places=3)
        self.assertAlmostEqual(figures["ng"], 2.1, places=6)
        self.assertAlmostEqual(figures["dc_gain_chop1_db"], 20 * math.log10(2000), places=3)
        self.assertAlmostEqual(figures["cs1_pf"], 1.9, places=6)
        self.assertAlmostEqual(figures["noise_uv"], expected_noise(unity, 300.15) * 1e6,
                               delta=0.01 * figures["noise_uv"])

    def test_temperature_reaches_kt_over_c(self):
        unity = write_state(self.folder.name, "chop1", density=1e-12)
        write_state(self.folder.name, "chop0", density=1e-12)
        figures = self.figures("105")
        self.assertAlmostEqual(figures["noise_uv"], expected_noise(unity, 378.15, 1e-12) * 1e6, delta=0.002)
        self.assertAlmostEqual(figures["ktc_uv"], math.sqrt(4 * BOLTZMANN * 378.15 / (CS1 * 256)) * 1e6, delta=0.002)

    def test_worse_state_taken(self):
        for noisy in ("chop1", "chop0"):
            with self.subTest(noisy=noisy):
                quiet = "chop0" if noisy == "chop1" else "chop1"
                unity = write_state(self.folder.name, noisy, density=2 * DENSITY)
                write_state(self.folder.name, quiet)
                figures = self.figures()
                self.assertAlmostEqual(figures[f"sum_{noisy}_uv"], 2 * figures[f"sum_{quiet}_uv"], delta=0.01)
                self.assertAlmostEqual(figures["noise_uv"], expected_noise(unity, 300.15, 2 * DENSITY) * 1e6,
                                       delta=0.01 * figures["noise_uv"])

    def test_sweep_short_of_ten_times_unity_fails(self):
        write_state(self.folder.name, "chop1", frequency=np.logspace(2, 6, 161))
        write_state(self.folder.name, "chop0")
        self.assert_fails()

    def test_missing_record_fails(self):
        write_state(self.folder.name, "chop1")
        self.assert_fails()

    def test_garbled_record_fails(self):
        write_state(self.folder.name, "chop1")
        write_state(self.folder.name, "chop0")
        with open(os.path.join(self.folder.name, "noise_sum_chop0.dat"), "a") as stream:
            stream.write(" 2e8 nan \n")
        self.assert_fails()
        with open(os.path.join(self.folder.name, "dac_chop0.dat"), "w") as stream:
            stream.write(" 100 0.1 \n")
        self.assert_fails()

    def test_operating_point_off_fails(self):
        write_state(self.folder.name, "chop1")
        write_state(self.folder.name, "chop0", cm_error=-0.43)
        self.assert_fails()
        write_state(self.folder.name, "chop0")
        os.remove(os.path.join(self.folder.name, "op_chop0.txt"))
        self.assert_fails()

    def test_missing_temperature_fails(self):
        write_state(self.folder.name, "chop1")
        write_state(self.folder.name, "chop0")
        self.assert_fails(None)
        self.assert_fails("warm")


if __name__ == "__main__":
    unittest.main()
