"""CPU time and time points read from an ngspice log."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import runstats  # noqa: E402

LOG = """Transient timepoints = 1200
Total analysis time (seconds) = 12.5
Transient timepoints = 800
Total analysis time (seconds) = 20.25
"""


class RunStatsTest(unittest.TestCase):
    def test_sums_points_and_takes_the_running_time(self):
        self.assertEqual(runstats.stats(LOG), (20.25, 2000))

    def test_takes_the_largest_time_in_either_order(self):
        reversed_log = "Total analysis time (seconds) = 20.25\nTransient timepoints = 800\nTotal analysis time (seconds) = 12.5\n"
        self.assertEqual(runstats.stats(reversed_log), (20.25, 800))

    def test_missing_report_fails(self):
        with self.assertRaises(ValueError):
            runstats.stats("Transient timepoints = 5\n")
        with self.assertRaises(ValueError):
            runstats.stats("")


if __name__ == "__main__":
    unittest.main()
