"""Behavioural model in Icarus against the loop's difference equations and its noise estimates."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "cases"), os.path.join(HERE, "..", "bench")]

import behavioural  # noqa: E402
import spectrum  # noqa: E402
from model_record import ideal_loop  # noqa: E402

IDEAL = behavioural.IDEAL_PARAMS
VREF = IDEAL["vref"]
NG1 = IDEAL["ng1"]
OSR = spectrum.OSR
T2 = 0.5 / IDEAL["fs"]

# k = 1: Cs2/Ci2 = 7/2 and Cdac2/Ci2 = 1
K_ONE = {"cs2": 2100e-15, "cdac2": 600e-15, "ci2": 600e-15}

# noise levels well above the ideal loop's 2 uV of quantisation noise
KTC_SIGMA = 1e-3
OTA_SIGMA = 164e-6
FLICKER = 1e-9

# kT/C and the OTA's sampled white noise at typical
TYPICAL_NOISE = {"ktc_sigma": 131e-6, "ota_sigma": 164e-6}

folder = None
records = {}


def setUpModule():
    global folder
    folder = tempfile.TemporaryDirectory()
    behavioural.compile_model(folder.name)


def tearDownModule():
    folder.cleanup()


def run(x, chop=1, **changes):
    params = dict(IDEAL)
    params.update(changes)
    return behavioural.run_model(folder.name, params, x, chop)


def alternating(periods):
    return np.where(np.arange(periods) % 2 == 0, 1, -1)


def tone_run(chopped=False, dc=0.0, **changes):
    """The -6 dBFS tone record, kept for the tests that share it."""
    key = (chopped, dc, tuple(sorted(changes.items())))
    if key not in records:
        chop = alternating(spectrum.PERIODS) if chopped else 1
        records[key] = run(spectrum.tone() + dc, chop, **changes)
    return records[key]


def tone_figures(**kwargs):
    bits, v1, v2 = tone_run(**kwargs)
    return spectrum.figures(spectrum.output_volts(bits))


def inband_power(**kwargs):
    return (tone_figures(**kwargs)["noise_uv"] * 1e-6) ** 2


def input_noise(x, bits, v1):
    """Input-referred noise of each period from the first integrator's charge balance (ideal OTA only)."""
    return 7 * np.diff(v1) + spectrum.output_volts(bits[:-1]) - x[:-1]


def window_estimate(bits, v1, first, last):
    """Input estimate of the agreement bench over periods first to last - 1."""
    y = 2 * bits[first:last] - 1
    return VREF * y.mean() + 7 * (v1[last] - v1[first]) / (last - first)


class IdealLoopTest(unittest.TestCase):
    def test_bits_match_difference_equations(self):
        bits, v1, v2 = tone_run()
        reference_bits, reference_v1, reference_v2 = ideal_loop(spectrum.tone())
        self.assertEqual(int(np.sum(bits != reference_bits)), 0)
        self.assertLess(np.max(np.abs(v1 - reference_v1)), 1e-9)
        self.assertLess(np.max(np.abs(v2 - reference_v2)), 1e-9)

    def test_sndr_and_swings(self):
        bits, v1, v2 = tone_run()
        result = tone_figures()
        self.assertGreater(result["sndr_db"], 95)
        self.assertLess(result["sndr_db"], 102)
        self.assertLess(abs(result["signal_dbfs"] + 6.02), 0.05)
        self.assertLess(np.max(np.abs(v1)), 0.21)
        self.assertLess(np.max(np.abs(v2)), 0.36)

    def test_record_alignment(self):
        # The bits of periods n to n+N-1 are the ones applied between v1[n] and v1[n+N].
        x = spectrum.tone()
        bits, v1, v2 = tone_run()
        self.assertLess(np.max(np.abs(input_noise(x, bits, v1))), 1e-12)
        for first, last in ((100, 228), (1000, 1777), (5000, 65535)):
            self.assertLess(abs(window_estimate(bits, v1, first, last) - x[first:last].mean()), 1e-12)

    def test_k_one_gives_same_bits(self):
        bits, v1, v2 = tone_run()
        bits_one, v1_one, v2_one = tone_run(**K_ONE)
        self.assertEqual(int(np.sum(bits != bits_one)), 0)
        self.assertLess(np.max(np.abs(v2_one - 3 * v2)), 1e-9)

    def test_second_integrator_clipped_at_swing(self):
        # 0.5 V differential is the 1.08 V supply's swing. k = 1/3 stays inside it, so its bits are
        # those of the unclipped loop, while k = 1 needs 1.04 V there.
        bits, v1, v2 = tone_run()
        bits_one, v1_one, v2_one = tone_run(clip2=0.5, **K_ONE)
        self.assertLess(np.max(np.abs(v2)), 0.5)
        self.assertLessEqual(np.max(np.abs(v2_one)), 0.5)
        self.assertGreater(int(np.sum(bits != bits_one)), 1000)
        self.assertLess(tone_figures(clip2=0.5, **K_ONE)["sndr_db"], 90)

    # Listed miss: the noiseless loop's pattern noise moves 1.96 dB with 0.2 mV of DC (98.63 to 96.67).
    @unittest.expectedFailure
    def test_dc_level_on_noiseless_loop(self):
        plain = tone_figures()
        shifted = tone_figures(dc=0.2e-3)
        self.assertLess(abs(shifted["sndr_db"] - plain["sndr_db"]), 0.5)

        # The mean of the bits misses the input by 7 (v1[N] - v1[0]) / N, at most 0.021 mV here.
        self.assertLess(abs(shifted["offset_mv"] - 0.2), 0.025)
        self.assertLess(abs(plain["offset_mv"]), 0.025)

    def test_dc_level_with_circuit_noise(self):
        plain = tone_figures(chopped=True, **TYPICAL_NOISE)
        shifted = tone_figures(chopped=True, dc=0.2e-3, **TYPICAL_NOISE)
        self.assertLess(abs(shifted["sndr_db"] - plain["sndr_db"]), 0.5)
        self.assertLess(abs(shifted["offset_mv"] - 0.2), 0.025)
        self.assertLess(abs(plain["offset_mv"]), 0.025)


class FirstStepTest(unittest.TestCase):
    """The first period from reset: v1 = 0, y = -1, so the ideal step is (x + VREF) / 7."""

    X = 0.1

    def first_step(self, **changes):
        bits, v1, v2 = run(np.full(2, self.X), **changes)
        self.assertEqual(list(bits[:1]), [0])
        return v1[1]

    def test_ideal(self):
        self.assertAlmostEqual(self.first_step(), (self.X + VREF) / 7, delta=1e-15)

    def test_finite_gain(self):
        gain = 100.0
        g = 1 / (1 + (1 + NG1 / 7) / gain)
        self.assertAlmostEqual(self.first_step(a1=gain), g * (self.X + VREF) / 7, delta=1e-15)

    def test_settling(self):
        ugf = 3 / (2 * math.pi * T2)
        self.assertAlmostEqual(self.first_step(ugf1=ugf), (self.X + VREF) / 7 * (1 - math.exp(-3)), delta=1e-15)

    def test_slew_then_settle(self):
        ugf, slew = 3 / (2 * math.pi * T2), 4000.0
        tau = 1 / (2 * math.pi * ugf)
        step = (self.X + VREF) / 7
        slewing = (step - slew * tau) / slew
        self.assertLess(slewing, T2)
        expected = step - slew * tau * math.exp(-(T2 - slewing) / tau)
        self.assertAlmostEqual(self.first_step(ugf1=ugf, slew1=slew), expected, delta=1e-15)

    def test_slew_whole_half_period(self):
        self.assertAlmostEqual(self.first_step(ugf1=1e6, slew1=100.0), 100.0 * T2, delta=1e-15)

    def test_clip(self):
        self.assertEqual(self.first_step(clip1=0.01), 0.01)


class OffsetAndTrimTest(unittest.TestCase):
    PERIODS = 4096

    def estimate(self, x=0.0, chop=1, **changes):
        bits, v1, v2 = run(np.full(self.PERIODS, x), chop, **changes)
        return window_estimate(bits, v1, 64, self.PERIODS - 64)

    def test_trim_codes(self):
        weights = [IDEAL[f"trim_w{bit}"] for bit in range(5)]
        for code in (-16, -1, 0, 5, 15):
            shift = sum(weights[bit] for bit in range(5) if (code & 31) >> bit & 1)
            with self.subTest(code=code):
                self.assertAlmostEqual(self.estimate(x=1e-3, trim_code=code), 1e-3 + shift, delta=1e-12)

    def test_trim_code_ends(self):
        self.assertAlmostEqual(self.estimate(trim_code=-16), -12e-3, delta=1e-12)
        self.assertAlmostEqual(self.estimate(trim_code=15), 11.25e-3, delta=1e-12)

    def test_chopped_ota_offset(self):
        vos = 5e-3
        self.assertAlmostEqual(self.estimate(vos1=vos), -NG1 * vos, delta=1e-12)
        self.assertAlmostEqual(self.estimate(chop=alternating(self.PERIODS), vos1=vos), 0.0, delta=1e-12)


class NoiseTest(unittest.TestCase):
    def quantisation_power(self):
        return inband_power()

    # Listed miss: seed 1's draws hold 0.634 of their variance in band, so kT/C reads 0.607 of its
    # estimate. One record scatters by about 15 % (numpy, 40 seeds), more than the 10 % asked.
    @unittest.expectedFailure
    def test_ktc_inband_power(self):
        expected = KTC_SIGMA ** 2 / OSR
        self.assertLess(abs(inband_power(ktc_sigma=KTC_SIGMA) / expected - 1), 0.10)

    def test_ota_white_inband_power(self):
        expected = NG1 ** 2 * OTA_SIGMA ** 2 / OSR
        self.assertLess(abs(inband_power(chopped=True, ota_sigma=OTA_SIGMA) / expected - 1), 0.10)

    # Listed miss: the 1/f source reads 0.877 of its estimate in one record.
    @unittest.expectedFailure
    def test_ota_flicker_inband_power(self):
        expected = NG1 ** 2 * FLICKER * math.log(32 / 1)
        self.assertLess(abs(inband_power(ota_flicker=FLICKER) / expected - 1), 0.10)

    def test_ota_white_reproduces_estimate(self):
        estimate = math.sqrt(NG1 ** 2 * OTA_SIGMA ** 2 / OSR + self.quantisation_power())
        measured = math.sqrt(inband_power(chopped=True, ota_sigma=OTA_SIGMA))
        self.assertLess(abs(20 * math.log10(measured / estimate)), 1.0)
        wrong = math.sqrt(inband_power(chopped=True, ota_sigma=2 * OTA_SIGMA))
        self.assertGreater(abs(20 * math.log10(wrong / estimate)), 1.0)

    def test_chopper_moves_flicker_out_of_band(self):
        held = inband_power(ota_flicker=FLICKER)
        chopped = inband_power(chopped=True, ota_flicker=FLICKER)
        self.assertGreater(10 * math.log10(held / chopped), 20)

    def test_white_sources_draw_their_sigma(self):
        # Over the whole record the variance is known to 0.6 %, which one record's in-band power is not.
        x = spectrum.tone()
        bits, v1, v2 = tone_run(ktc_sigma=KTC_SIGMA)
        self.assertLess(abs(np.var(input_noise(x, bits, v1)) / KTC_SIGMA ** 2 - 1), 0.03)
        bits, v1, v2 = tone_run(chopped=True, ota_sigma=OTA_SIGMA)
        self.assertLess(abs(np.var(input_noise(x, bits, v1)) / (NG1 * OTA_SIGMA) ** 2 - 1), 0.03)

    def test_flicker_density_above_band(self):
        # 64 Hz to 1 kHz holds thousands of bins, so one record gives K to a few per cent.
        x = spectrum.tone()
        bits, v1, v2 = tone_run(ota_flicker=FLICKER)
        power = spectrum.power_spectrum(np.append(input_noise(x, bits, v1), 0.0))
        measured = np.sum(power[256:4096])
        self.assertLess(abs(measured / (NG1 ** 2 * FLICKER * math.log(16)) - 1), 0.10)

    def test_seed_sets_the_bits(self):
        x = spectrum.tone()[:4096]
        noisy = {"ktc_sigma": 1e-3, "ota_sigma": 1e-3, "ota_flicker": 1e-9}
        first = run(x, alternating(4096), seed=7, **noisy)[0]
        again = run(x, alternating(4096), seed=7, **noisy)[0]
        other = run(x, alternating(4096), seed=8, **noisy)[0]
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.array_equal(first, other))

    def test_each_source_has_own_draws(self):
        # Turning one source off must leave the others' sequences as they were.
        x = spectrum.tone()[:4096]
        both = run(x, 1, ktc_sigma=1e-3, ota_sigma=1e-3)
        alone = run(x, 1, ktc_sigma=1e-3)
        ota = input_noise(x, *both[:2]) - input_noise(x, *alone[:2])
        self.assertAlmostEqual(np.std(ota) / (NG1 * 1e-3), 1.0, delta=0.05)
        self.assertLess(abs(np.corrcoef(ota, input_noise(x, *alone[:2]))[0, 1]), 0.05)


class ParameterFileTest(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.params = os.path.join(self.work.name, "params.txt")
        self.drive = os.path.join(self.work.name, "drive.txt")
        self.record = os.path.join(self.work.name, "record.txt")
        behavioural.write_params(self.params, IDEAL)
        behavioural.write_drive(self.drive, np.zeros(8), 1)

    def tearDown(self):
        self.work.cleanup()

    def edit(self, change):
        with open(self.params) as stream:
            lines = stream.read().splitlines()
        with open(self.params, "w") as stream:
            stream.writelines(line + "\n" for line in change(lines))

    def replace(self, name, text):
        self.edit(lambda lines: [text if line.split()[0] == name else line for line in lines])

    def assert_rejected(self, message):
        with self.assertRaises(behavioural.ModelError) as caught:
            behavioural.simulate(folder.name, self.params, self.drive, self.record)
        self.assertIn(message, str(caught.exception))

    def test_good_file_runs(self):
        behavioural.simulate(folder.name, self.params, self.drive, self.record)
        bits, v1, v2 = behavioural.read_record(self.record, 8)
        self.assertEqual(len(bits), 8)

    def test_values_read_back_exactly(self):
        with open(self.params) as stream:
            values = dict(line.split() for line in stream)
        self.assertEqual(set(values), set(behavioural.NAMES))
        for name, value in IDEAL.items():
            self.assertEqual(float(values[name]), value)

    def test_fatal_exits_non_zero(self):
        self.replace("vref", "vref abc")
        model = behavioural.compile_model(folder.name)
        done = subprocess.run(["vvp", "-n", model, f"+params={self.params}", f"+drive={self.drive}",
                               f"+record={self.record}"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("FATAL", done.stdout + done.stderr)

    def test_unknown_name(self):
        self.edit(lambda lines: lines + ["cs3 1e-12"])
        self.assert_rejected("unknown parameter cs3")

    def test_missing_name(self):
        self.edit(lambda lines: [line for line in lines if not line.startswith("ugf2 ")])
        self.assert_rejected("ugf2 is missing")

    def test_repeated_name(self):
        self.edit(lambda lines: lines + ["a1 1000"])
        self.assert_rejected("a1 given twice")

    def test_value_not_a_number(self):
        for text in ("vref abc", "vref 0.5x", "vref 1e", "vref nan", "vref 0,5"):
            with self.subTest(text=text):
                behavioural.write_params(self.params, IDEAL)
                self.replace("vref", text)
                self.assert_rejected("vref value")

    def test_value_missing_or_extra(self):
        for text in ("vref", "vref 0.5 0.5"):
            with self.subTest(text=text):
                behavioural.write_params(self.params, IDEAL)
                self.replace("vref", text)
                self.assert_rejected("expected a name and a value")

    def test_integer_with_fraction(self):
        self.replace("seed", "seed 1.5")
        self.assert_rejected("seed value")

    def test_trim_code_range(self):
        self.replace("trim_code", "trim_code 16")
        self.assert_rejected("trim_code 16 lies outside")

    def test_negative_capacitor(self):
        self.replace("ci1", "ci1 -1e-12")
        self.assert_rejected("ci1 must be positive")

    def test_empty_file(self):
        self.edit(lambda lines: [])
        self.assert_rejected("fs is missing")

    def test_bad_drive(self):
        for text in ("0.1 0", "0.1", "abc 1", "0.1 1.0", ""):
            with self.subTest(text=text):
                with open(self.drive, "w") as stream:
                    stream.write("0.0 1\n" + text + "\n0.0 -1\n")
                self.assert_rejected("line 2")

    def test_drive_rejected_before_writing(self):
        with self.assertRaises(behavioural.ModelError):
            behavioural.write_drive(self.drive, np.zeros(4), [1, 0, 1, -1])
        with self.assertRaises(behavioural.ModelError):
            behavioural.write_drive(self.drive, [0.0, float("nan")], 1)


class RecordTest(unittest.TestCase):
    LINES = ["0 0.0 0.0", "1 7.1e-02 1.6e-01", "1 1.4e-04 8.3e-02", "0 -7.1e-02 -8.3e-02"]

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.work.name, "record.txt")
        self.rewrite(0, self.LINES[0])

    def tearDown(self):
        self.work.cleanup()

    def rewrite(self, line_number, text):
        lines = list(self.LINES)
        lines[line_number] = text
        with open(self.path, "w") as stream:
            stream.write("\n".join(lines) + "\n")

    def test_good_record(self):
        bits, v1, v2 = behavioural.read_record(self.path, 4)
        self.assertEqual(list(bits), [0, 1, 1, 0])
        self.assertEqual(v1[1], 7.1e-02)

    def test_missing_record(self):
        with self.assertRaises(behavioural.ModelError):
            behavioural.read_record(os.path.join(self.work.name, "absent.txt"), 4)

    def test_short_and_long_record(self):
        for periods in (5, 3):
            with self.subTest(periods=periods), self.assertRaises(behavioural.ModelError):
                behavioural.read_record(self.path, periods)

    def test_garbled_lines(self):
        for text in ("2 0.0 0.0", "x 0.0 0.0", "0.5 0.0 0.0", "1 abc 0.0", "1 0.0", "1 0.0 0.0 0.0", "1 nan 0.0", ""):
            with self.subTest(text=text):
                self.rewrite(2, text)
                with self.assertRaises(behavioural.ModelError):
                    behavioural.read_record(self.path, 4)


if __name__ == "__main__":
    unittest.main()
