"""Cases and expected codes of the trim controller's bench, and how its output is read."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import trim_ctrl  # noqa: E402

# even 0.75 mV steps, bit 4 weighing -16 steps
EVEN = [0.75, 1.5, 3.0, 6.0, -12.0]


def case_line(index, code=-1, outcome="DONE", verdict="pass"):
    return (f"case {index} offset 0.7400 mV: code {code} {outcome} after 5380 periods, word -4, "
            f"expected -1 to -1 DONE: {verdict}")


class ExpectationTest(unittest.TestCase):
    def test_shift_follows_twos_complement(self):
        self.assertAlmostEqual(trim_ctrl.shift(-1, EVEN), -0.75)
        self.assertAlmostEqual(trim_ctrl.shift(-16, EVEN), -12.0)
        self.assertAlmostEqual(trim_ctrl.shift(15, EVEN), 11.25)

    def test_nearest_code_cancels_the_offset(self):
        self.assertEqual(trim_ctrl.expectation(2.26, EVEN), (-3, -3, False))
        self.assertEqual(trim_ctrl.expectation(-0.74, EVEN), (1, 1, False))

    def test_exact_half_step_allows_both_codes(self):
        self.assertEqual(trim_ctrl.expectation(0.375, EVEN), (-1, 0, False))

    def test_past_the_range_must_fail(self):
        self.assertEqual(trim_ctrl.expectation(12.3, EVEN), (-16, -16, False))
        self.assertEqual(trim_ctrl.expectation(12.5, EVEN), (-16, -16, True))
        self.assertEqual(trim_ctrl.expectation(-11.7, EVEN), (15, 15, True))

    def test_case_list(self):
        rows = trim_ctrl.cases(EVEN)
        self.assertEqual(len(rows), 20)
        self.assertEqual(sum(fails for *_, fails in rows), 4)


class TransferFileTest(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".csv")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_recorded_transfer_reads(self):
        offsets = trim_ctrl.read_transfer()
        self.assertEqual(sorted(offsets), list(range(-16, 16)))

    def test_missing_code_fails(self):
        rows = "".join(f"{code},{code * 0.75}\n" for code in range(-16, 15))
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_transfer(self.write("# comment\ncode,offset_mv\n" + rows))

    def test_repeated_code_fails(self):
        rows = "".join(f"{code},{code * 0.75}\n" for code in list(range(-16, 16)) + [0])
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_transfer(self.write("code,offset_mv\n" + rows))


class OutputTest(unittest.TestCase):
    def test_cases_read(self):
        lines = [case_line(0), case_line(1, verdict="miss"), "cases 2 misses 1"]
        results = trim_ctrl.read_cases(lines, [None, None])
        self.assertEqual([match.group(10) for match in results], ["pass", "miss"])

    def test_missing_case_fails(self):
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_cases([case_line(0), "cases 2 misses 0"], [None, None])

    def test_missing_total_fails(self):
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_cases([case_line(0)], [None])

    def test_unread_line_fails(self):
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_cases([case_line(0), "case 1 garbled", "cases 1 misses 0"], [None])

    def test_reset_count_read(self):
        self.assertEqual(trim_ctrl.read_reset(["reset checks 12 unknown 3, first search FAIL"]), (12, 3))
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_reset(["reset checks 0 unknown 0, first search FAIL"])
        with self.assertRaises(trim_ctrl.BenchError):
            trim_ctrl.read_reset([])


if __name__ == "__main__":
    unittest.main()
