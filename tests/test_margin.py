"""Phase margin of the loop benches on loops with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "..", "bench")]

import margin  # noqa: E402

FREQUENCY = np.logspace(2, 8, 121)


def two_pole(gain, pole1, pole2):
    """Loop gain with two real poles, and its unity-gain frequency and phase margin in closed form."""
    s = 2j * np.pi * FREQUENCY
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    # (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x the squared unity-gain frequency
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return loop, unity, phase_margin


def injections(loop, ratio):
    """What the bench records for loop gain loop when the source side has ratio times the load's impedance.

    The source side is a Thevenin source -A v(driven) behind Zs, the driven side a load Zl, so that
    the loop gain is A Zl / (Zl + Zs).
    """
    forward = loop * (1 + ratio)
    returned = -(forward + ratio)
    driven = np.ones_like(returned)
    current = ratio / (ratio + 1 + forward)
    return returned, driven, current


def write_case(folder, case, returned, driven, current, frequency=FREQUENCY):
    with open(os.path.join(folder, f"{case}_voltage.dat"), "w") as stream:
        for f, r, d in zip(frequency, returned, driven):
            stream.write(f" {f:.10e} {r.real:.10e} {r.imag:.10e} {f:.10e} {d.real:.10e} {d.imag:.10e} \n")
    with open(os.path.join(folder, f"{case}_current.dat"), "w") as stream:
        for f, c in zip(FREQUENCY, current):
            stream.write(f" {f:.10e} {c.real:.10e} {c.imag:.10e} \n")


class MarginTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *cases):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "margin.py"), *cases],
                              capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": self.folder.name})

    def figures(self, *cases):
        done = self.run_script(*cases)
        self.assertEqual(done.returncode, 0, done.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}

    def assert_fails(self, *cases):
        done = self.run_script(*cases)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("margin.py: ", done.stderr)

    def test_two_pole_loop(self):
        for gain, pole1, pole2 in ((1000, 300, 1e6), (2000, 300, 1e6), (300, 1e3, 2e5)):
            with self.subTest(gain=gain, pole1=pole1, pole2=pole2):
                loop, unity, phase_margin = two_pole(gain, pole1, pole2)
                low_db, found_unity, found_margin = margin.margin(FREQUENCY, loop)
                self.assertAlmostEqual(low_db, 20 * math.log10(abs(loop[0])), places=9)
                self.assertAlmostEqual(found_margin, phase_margin, delta=0.2)
                self.assertLess(abs(found_unity / unity - 1), 0.01)

    def test_loaded_break(self):
        # A load at the break spoils the voltage injection alone; both together give the loop back.
        loop, unity, phase_margin = two_pole(1000, 300, 1e6)
        ratio = 1.5 * np.ones_like(loop)
        returned, driven, current = injections(loop, ratio)
        np.testing.assert_allclose(margin.loop_gain(returned, driven, current), loop, rtol=1e-9)
        write_case(self.folder.name, "hold", returned, driven, current)
        figures = self.figures("hold")
        self.assertAlmostEqual(figures["hold_pm_deg"], phase_margin, delta=0.2)
        self.assertAlmostEqual(figures["pm_deg"], phase_margin, delta=0.2)
        self.assertLess(abs(figures["hold_ugf_hz"] / unity - 1), 0.01)
        # the voltage injection alone never falls below the ratio, 1.5, and so never crosses unity
        with self.assertRaises(margin.RecordError):
            margin.margin(FREQUENCY, -returned / driven)

    def test_worst_case_in_either_order(self):
        wide, wide_unity, wide_margin = two_pole(1000, 300, 1e6)
        narrow, narrow_unity, narrow_margin = two_pole(1000, 300, 2e5)
        self.assertGreater(wide_margin - narrow_margin, 10)
        for first, second in ((wide, narrow), (narrow, wide)):
            with self.subTest(first_is_wide=first is wide):
                write_case(self.folder.name, "phase2", *injections(first, 0.2))
                write_case(self.folder.name, "phase1", *injections(second, 0.2))
                figures = self.figures("phase2", "phase1")
                self.assertAlmostEqual(figures["pm_deg"], narrow_margin, delta=0.2)
                self.assertAlmostEqual(max(figures["phase2_pm_deg"], figures["phase1_pm_deg"]), wide_margin, delta=0.2)

    def test_worst_crossing_in_either_order(self):
        # 40 dB at the bottom, down through 0 dB, up again and down: three crossings
        log_frequency = np.log10(FREQUENCY)
        gain_db = np.interp(log_frequency, [2, 4, 5, 8], [40, -5, 5, -40])
        for early, late in ((-100.0, -130.0), (-130.0, -100.0)):
            with self.subTest(early=early, late=late):
                phase = np.where(FREQUENCY < 2e4, early, late)
                loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
                low_db, unity, phase_margin = margin.margin(FREQUENCY, loop)
                self.assertAlmostEqual(low_db, 40, places=6)
                self.assertAlmostEqual(phase_margin, 50, places=6)
                expected = 10 ** (2 + 40 / 22.5) if early < late else 10 ** 4.5
                self.assertLess(abs(unity / expected - 1), 0.01)

    def test_common_mode_start_near_minus_180(self):
        # A loop that starts near -180 degrees and crosses at -90 has a 90 degree margin.
        log_frequency = np.log10(FREQUENCY)
        gain_db = np.interp(log_frequency, [2, 8], [40, -80])
        phase = np.interp(log_frequency, [2, 3, 8], [-170, -90, -90])
        loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
        self.assertAlmostEqual(margin.margin(FREQUENCY, loop)[2], 90, places=6)

    def test_wrong_sign_fails(self):
        loop, _, _ = two_pole(1000, 300, 1e6)
        with self.assertRaises(margin.RecordError):
            margin.margin(FREQUENCY, -loop)
        write_case(self.folder.name, "hold", *injections(-loop, 0.2))
        self.assert_fails("hold")

    def test_no_crossing_fails(self):
        loop, _, _ = two_pole(1e6, 1e6, 1e9)
        with self.assertRaises(margin.RecordError):
            margin.margin(FREQUENCY, loop)
        with self.assertRaises(margin.RecordError):
            margin.margin(FREQUENCY, loop * 1e-7)

    def test_missing_and_garbled_input_fail(self):
        loop, _, _ = two_pole(1000, 300, 1e6)
        self.assert_fails()
        self.assert_fails("hold")

        write_case(self.folder.name, "hold", *injections(loop, 0.2))
        os.remove(os.path.join(self.folder.name, "hold_current.dat"))
        self.assert_fails("hold")

        write_case(self.folder.name, "hold", *injections(loop, 0.2))
        path = os.path.join(self.folder.name, "hold_voltage.dat")
        with open(path) as stream:
            lines = stream.readlines()
        with open(path, "w") as stream:
            stream.writelines(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:])
        self.assert_fails("hold")

        with open(path, "w") as stream:
            stream.writelines(line.rsplit(" ", 2)[0] + "\n" for line in lines)
        self.assert_fails("hold")

        write_case(self.folder.name, "hold", *injections(loop, 0.2), frequency=FREQUENCY * 1.01)
        self.assert_fails("hold")

        write_case(self.folder.name, "hold", *injections(loop, 0.2))
        write_case(self.folder.name, "phase1", *injections(loop, 0.2))
        os.remove(os.path.join(self.folder.name, "phase1_voltage.dat"))
        self.assert_fails("hold", "phase1")


if __name__ == "__main__":
    unittest.main()
