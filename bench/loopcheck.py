#!/usr/bin/env python3
"""Evidence that the modulator loop works, from the transient record written by bench/modulator.sp."""

import math
import os
import sys

import numpy as np

import gain

CLKS_PERIOD = 1 / 16384
AMBIGUOUS_BIT = 0.5
FORMATS = {"v1_peak_v": ".6f", "v2_headroom_v": ".6f", "density_error": ".6f", "dac_mismatches": "d", "clks_error_pct": ".4f"}


def readings(time, record, edges, first, period):
    """v1, v2p, v2n and vdd at the window's v1 reading points and all through it, its bits and its mean input."""
    points, bits, input_mean = gain.window(time, record, edges, first, period)
    values = {name: np.interp(points, time, record[name]) for name in ("v1", "v2p", "v2n", "vdd")}
    inside = (time >= points[0]) & (time <= points[-1])
    values.update({f"{name}_all": record[name][inside] for name in ("v2p", "v2n", "vdd")})
    return values, bits, input_mean


def figures(time, record):
    edges, period, starts = gain.windows(time, record)
    v1_peak, headroom, density_error, mismatches = 0.0, math.inf, 0.0, 0
    for first in starts:
        values, bits, x = readings(time, record, edges, first, period)

        # integrator swings
        # v1 as the loop state, at the end of each phase 2; v2 at every point, since a rail is lost at once
        v1_peak = max(v1_peak, float(np.abs(values["v1"]).max()))
        for name in ("v2p", "v2n"):
            swing = values[f"{name}_all"]
            headroom = min(headroom, float(np.minimum(swing, values["vdd_all"] - swing).min()))

        # bit density
        density_error = max(density_error, abs(float(np.mean(bits > 0)) - (1 + x / gain.VREF) / 2))

        # bit applied by the DAC
        # A step too small to tell the two DAC levels apart counts as a mismatch, not as either bit.
        applied = (x - 7 * np.diff(values["v1"])) / gain.VREF
        mismatches += int(np.count_nonzero((np.sign(applied) != bits) | (np.abs(applied) < AMBIGUOUS_BIT)))

    # clock periods
    periods = np.diff(gain.rising_edges(time, record["clks"]))
    clks_error = float(np.abs(periods / CLKS_PERIOD - 1).max()) * 100

    return {
        "v1_peak_v": v1_peak,
        "v2_headroom_v": headroom,
        "density_error": density_error,
        "dac_mismatches": mismatches,
        "clks_error_pct": clks_error,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulator.dat")
    try:
        values = figures(*gain.read_record(path))
    except gain.RecordError as error:
        print(f"loopcheck.py: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in values.values()):
        print(f"loopcheck.py: {path} gives a figure that is not finite", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
