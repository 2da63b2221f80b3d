#!/usr/bin/env python3
"""Differential gain of the behavioural model against the transistor modulator's, at one corner."""

import os
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCH)

import behavioural  # noqa: E402
import gain  # noqa: E402
import model  # noqa: E402
import runstats  # noqa: E402
from margin import RecordError  # noqa: E402

COUNTED_CYCLES = 32
LEVEL_V = gain.INPUT_MV * 1e-3

# The transistor record's input changes sign after 36 sampled periods; the model's does the same,
# and runs to the negative window's last v1 reading.
POSITIVE_PERIODS = gain.SETTLE_CYCLES + COUNTED_CYCLES
PERIODS = POSITIVE_PERIODS + gain.SETTLE_CYCLES + COUNTED_CYCLES + 1


def model_gain(folder, params, chop):
    """The model's gain over the same windows, with its noise off as the transistors' is in a transient."""
    quiet = dict(params, ktc_sigma=0.0, ota_sigma=0.0, ota_flicker=0.0)
    inputs = np.where(np.arange(PERIODS) < POSITIVE_PERIODS, LEVEL_V, -LEVEL_V)
    bits, v1, _ = behavioural.run_model(folder, quiet, inputs, model.extend(chop, PERIODS))
    return gain.period_gain(2.0 * bits - 1.0, v1, inputs, counted=COUNTED_CYCLES)[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params, notes = model.parameters(folder)
        model.simulate("agreement.sp", folder, ["agreement.dat"])
        circuit, _, _, vin_pos, vin_neg = gain.gain(*gain.read_record(os.path.join(folder, "agreement.dat")),
                                                    counted=COUNTED_CYCLES)
        gain.check_levels(vin_pos, vin_neg)
        modelled = model_gain(folder, params, notes["chop"])
        with open(os.path.join(folder, "agreement.log"), errors="replace") as stream:
            seconds, points = runstats.stats(stream.read())
    except (model.BenchError, RecordError, gain.RecordError, behavioural.ModelError, OSError, ValueError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    print("gain_circuit is the transistor modulator's (first integrator extracted), gain_model the behavioural model's,")
    print(f"both from {COUNTED_CYCLES} counted periods a polarity after {gain.SETTLE_CYCLES} to settle.")
    print(f"gain_circuit = {circuit:.6f}")
    print(f"gain_model = {modelled:.6f}")
    print(f"gain_error_pct = {100 * abs(modelled - circuit) / circuit:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
