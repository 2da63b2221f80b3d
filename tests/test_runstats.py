"""CPU time and time points read from an ngspice log."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import runstats  # noqa: E402

# three runs of one deck: ngspice's counters run on across the first two and start again after a reset
LOG = """Transient timepoints = 1200
Total analysis time (seconds) = 12.5
Transient timepoints = 2000
Total analysis time (seconds) = 20.25
Transient timepoints = 300
Total analysis time (seconds) = 4
"""


class RunStatsTest(unittest.TestCase):
    def test_adds_up_runs_with_and_without_reset(self):
        self.assertEqual(runstats.stats(LOG), (24.25, 2300))

    def test_unequal_runs_in_either_order(self):
        rising = "Transient timepoints = 800\nTotal analysis time (seconds) = 12.5\nTransient timepoints = 1000\nTotal analysis time (seconds) = 20.25\n"
        falling = "Transient timepoints = 1000\nTotal analysis time (seconds) = 20.25\nTransient timepoints = 800\nTotal analysis time (seconds) = 12.5\n"
        self.assertEqual(runstats.stats(rising), (20.25, 1000))
        self.assertEqual(runstats.stats(falling), (32.75, 1800))

    def test_missing_report_fails(self):
        with self.assertRaises(ValueError):
            runstats.stats("Transient timepoints = 5\n")
        with self.assertRaises(ValueError):
            runstats.stats("")


if __name__ == "__main__":
    unittest.main()
