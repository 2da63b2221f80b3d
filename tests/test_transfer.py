"""Trim transfer read from the sweep's log."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import transfer  # noqa: E402


def log(codes, corner="typical"):
    return "\n".join(f"trim_transfer {corner} code={code}: offset_mv={code * 0.75:.4f}" for code in codes)


class TransferTest(unittest.TestCase):
    def test_every_code_once(self):
        offsets, corner = transfer.parse("header\n" + log(range(-16, 16)))
        self.assertEqual(corner, "typical")
        self.assertEqual(len(offsets), 32)
        self.assertAlmostEqual(offsets[-16], -12.0)

    def test_missing_code_fails(self):
        with self.assertRaises(ValueError):
            transfer.parse(log(code for code in range(-16, 16) if code != 7))

    def test_repeated_code_fails(self):
        with self.assertRaises(ValueError):
            transfer.parse(log(list(range(-16, 16)) + [3]))

    def test_mixed_corners_fail(self):
        with self.assertRaises(ValueError):
            transfer.parse(log(range(-16, 0)) + "\n" + log(range(0, 16), "slow_cold"))


if __name__ == "__main__":
    unittest.main()
