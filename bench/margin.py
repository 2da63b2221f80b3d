#!/usr/bin/env python3
"""Phase margin of a loop broken at one pin, from the voltage and current injections of a loop bench."""

import math
import os
import sys

import numpy as np

MINIMUM_POINTS = 10


class RecordError(Exception):
    pass


def read_table(path, columns):
    """The rows of an ngspice wrdata file as an array, each row with this many finite numbers."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise RecordError(f"{path} is empty")
    if any(len(row) != columns for row in rows):
        raise RecordError(f"{path}: every row needs {columns} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return table


def read_complex(path, count):
    """Frequency and count complex columns of an ngspice wrdata file of AC vectors."""
    table = read_table(path, 3 * count)
    if len(table) < MINIMUM_POINTS:
        raise RecordError(f"{path} holds {len(table)} rows, too few for a sweep")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency is not positive and rising")
    if any(np.any(table[:, 3 * column] != frequency) for column in range(count)):
        raise RecordError(f"{path}: the columns have different frequencies")
    return frequency, [table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2] for column in range(count)]


def loop_gain(returned, driven, current):
    """Loop gain from the two injections, after Middlebrook.

    returned and driven are the voltages either side of the break with the voltage source on, and
    current is the share of the injected current that enters the driven side with the current source
    on. Neither injection alone is right where the driven side loads the break.
    """
    voltage_gain = -returned / driven
    current_gain = (1 - current) / current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, gain):
    """Gain at the lowest frequency in dB, and the unity-gain frequency and phase margin of the worst crossing.

    The margin is 180 degrees plus the phase at the crossing taken between -180 and +180 degrees, so
    it does not depend on the phase at the bottom of the sweep. The common-mode loops start near
    -180 degrees there, because the floating summing nodes follow the output common mode through Ci
    and the input pair turns that into positive feedback inside the broken loop. A margin above 180
    degrees is a lead at the crossing, which here means a loop of the wrong sign or one past -180
    degrees, and fails.
    """
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = gain_db >= 0
    if not above[0]:
        raise RecordError(f"loop gain at {frequency[0]:g} Hz is {gain_db[0]:.1f} dB, below unity")
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise RecordError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")

    worst = None
    for index in crossings:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        phase_margin = (crossing_phase + 180) % 360
        if phase_margin > 180:
            raise RecordError(f"loop gain at {10 ** log_frequency:g} Hz has a phase of {crossing_phase:.1f} deg, "
                              "a lead at unity gain")
        if worst is None or phase_margin < worst[1]:
            worst = (10 ** log_frequency, phase_margin)
    return float(gain_db[0]), float(worst[0]), float(worst[1])


def case_figures(folder, case):
    """Low-frequency gain, unity-gain frequency and phase margin of one break, from its two files."""
    frequency, (returned, driven) = read_complex(os.path.join(folder, f"{case}_voltage.dat"), 2)
    current_frequency, (current,) = read_complex(os.path.join(folder, f"{case}_current.dat"), 1)
    if current_frequency.shape != frequency.shape or np.any(current_frequency != frequency):
        raise RecordError(f"{case}: the two injections were swept at different frequencies")
    if np.any(driven == 0) or np.any(current == 0):
        raise RecordError(f"{case}: an injection drove nothing")
    return margin(frequency, loop_gain(returned, driven, current))


def main(argv):
    cases = argv[1:]
    if not cases:
        print("margin.py: name at least one case", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    try:
        for case in cases:
            figures[case] = case_figures(folder, case)
    except RecordError as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for values in figures.values() for value in values):
        print("margin.py: a figure is not finite", file=sys.stderr)
        return 1

    for case, (gain_db, unity_hz, phase_margin) in figures.items():
        print(f"{case}_gain_db = {gain_db:.3f}")
        print(f"{case}_ugf_hz = {unity_hz:.6e}")
        print(f"{case}_pm_deg = {phase_margin:.3f}")
    print(f"pm_deg = {min(values[2] for values in figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
