#!/usr/bin/env python3
"""Differential gain of the modulator from a transient record written by bench/modulator.sp."""

import math
import os
import sys

import numpy as np

VREF = 0.5
# The gain read from 4, 6, 8 and 16 settling periods agreed within 5e-5 at every corner, because the
# estimate carries the first integrator's change of state.
SETTLE_CYCLES = 4
COUNTED_CYCLES = 128
INPUT_MV = 250.0
INPUT_TOLERANCE_MV = 2.0
COLUMNS = ("clks", "bs", "v1", "vin", "v2p", "v2n", "vdd")


class RecordError(Exception):
    pass


def read_record(path):
    """Columns of an ngspice wrdata file: time and value for each of COLUMNS."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 100:
        raise RecordError(f"{path} holds {len(rows)} rows, too few for a gain window")
    if any(len(row) != 2 * len(COLUMNS) for row in rows):
        raise RecordError(f"{path}: every row needs {2 * len(COLUMNS)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")

    # ngspice writes some source breakpoints twice; keep the later row
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], dict(zip(COLUMNS, table[keep, 1::2].T))


def rising_edges(time, signal):
    """Interpolated times where signal rises through the middle of its swing."""
    middle = (signal.max() + signal.min()) / 2
    above = signal > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, record, edges, first, period, counted=COUNTED_CYCLES):
    """The counted window from edges[first]: its v1 reading times, its bits (+1 or -1) and its mean sampled input.

    v1 is read late in phase 1, when the first integrator holds its end-of-phase-2 value, and each bit
    is read in the middle of the phase 2 that it drives."""
    last = first + counted
    if first < 0 or last >= len(edges):
        raise RecordError("the record is too short for the counted window")
    readings = edges[first:last + 1] - period / 16
    level = (record["bs"].max() + record["bs"].min()) / 2
    bits = np.where(np.interp(edges[first:last] + period / 4, time, record["bs"]) > level, 1.0, -1.0)

    # The input that the window integrates is the one sampled at the end of each phase 1 before it.
    input_mean = np.interp(readings[:-1], time, record["vin"]).mean()
    return readings, bits, input_mean


def estimate(time, record, edges, first, period, counted=COUNTED_CYCLES):
    """Input estimate over counted phase-2 intervals, starting at edges[first]."""
    readings, bits, input_mean = window(time, record, edges, first, period, counted)
    v1_start, v1_end = np.interp(readings[[0, -1]], time, record["v1"])
    return input_estimate(bits, v1_start, v1_end), input_mean


def input_estimate(bits, v1_start, v1_end):
    """VREF times the bit mean, corrected by the first integrator's change over the window."""
    return VREF * np.mean(bits) + 7 * (v1_end - v1_start) / len(bits)


def polarity_runs(sign):
    """First and last index of each input polarity's run, positive first."""
    runs = []
    for polarity in (1, -1):
        inside = np.nonzero(sign == polarity)[0]
        if len(inside) == 0:
            raise RecordError(f"no sample with a {'positive' if polarity > 0 else 'negative'} input")
        if np.any(np.diff(inside) != 1):
            raise RecordError("the input changes sign more than once")
        runs.append((int(inside[0]), int(inside[-1])))
    return runs


def check_levels(vin_pos, vin_neg):
    """The two points must be the -6 dBFS levels, +/-0.25 V across INP and INN."""
    if max(abs(vin_pos * 1e3 - INPUT_MV), abs(vin_neg * 1e3 + INPUT_MV)) > INPUT_TOLERANCE_MV:
        raise RecordError(f"INP - INN is {vin_pos * 1e3:.2f} mV and {vin_neg * 1e3:.2f} mV, not +/-{INPUT_MV:g} mV")


def windows(time, record, counted=COUNTED_CYCLES):
    """First counted edge of each input polarity, positive first, and the sample period."""
    edges = rising_edges(time, record["clks"])
    if len(edges) < 2 * (SETTLE_CYCLES + counted) + 1:
        raise RecordError(f"only {len(edges)} CLKS edges in the record")
    period = float(np.median(np.diff(edges)))
    sign = np.sign(np.interp(edges, time, record["vin"]))
    starts = [first + SETTLE_CYCLES for first, _ in polarity_runs(sign)]
    return edges, period, starts


def gain(time, record, shift=0, counted=COUNTED_CYCLES):
    edges, period, starts = windows(time, record, counted)
    (x_pos, vin_pos), (x_neg, vin_neg) = (estimate(time, record, edges, start + shift, period, counted)
                                          for start in starts)
    return (x_pos - x_neg) / (vin_pos - vin_neg), x_pos, x_neg, vin_pos, vin_neg


def period_gain(bits, v1, inputs, counted=COUNTED_CYCLES):
    """The same gain from a record of one entry a period, as the behavioural model writes it.

    bits[n] is the bit (+1 or -1) applied in period n's phase 2, and v1[n] and inputs[n] are the first
    integrator's output at the start of period n and the input sampled in it. The windows start
    SETTLE_CYCLES after the input's sign change, as in the transistor record."""
    bits, v1, inputs = (np.asarray(values, dtype=float) for values in (bits, v1, inputs))
    if not (len(bits) == len(v1) == len(inputs)) or not np.all(np.isfinite(np.concatenate([bits, v1, inputs]))):
        raise RecordError("the period record's columns differ in length or hold a value that is not finite")
    if np.any(np.abs(bits) != 1):
        raise RecordError("a bit is not +1 or -1")
    results = []
    for run_first, run_last in polarity_runs(np.sign(inputs)):
        first = run_first + SETTLE_CYCLES
        last = first + counted
        if last >= len(bits) or last > run_last + 1:
            raise RecordError("the record is too short for the counted window")
        results.append((input_estimate(bits[first:last], v1[first], v1[last]), float(np.mean(inputs[first:last]))))
    (x_pos, vin_pos), (x_neg, vin_neg) = results
    return (x_pos - x_neg) / (vin_pos - vin_neg), x_pos, x_neg, vin_pos, vin_neg


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulator.dat")
    try:
        value, x_pos, x_neg, vin_pos, vin_neg = gain(*read_record(path))
    except RecordError as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1
    print(f"vin_pos_mv = {vin_pos * 1e3:.4f}")
    print(f"vin_neg_mv = {vin_neg * 1e3:.4f}")
    try:
        check_levels(vin_pos, vin_neg)
    except RecordError as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1
    print(f"x_pos_mv = {x_pos * 1e3:.4f}")
    print(f"x_neg_mv = {x_neg * 1e3:.4f}")
    print(f"gain = {value:.6f}")
    return 0 if math.isfinite(value) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
