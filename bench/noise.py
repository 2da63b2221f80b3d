#!/usr/bin/env python3
"""In-band noise of the first loop at the modulator's input, estimated from .noise and kT/C."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from margin import MINIMUM_POINTS, RecordError, case_figures, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = 256
LOWEST_HZ = 1e3
UNITY_MULTIPLE = 10
STATES = ("chop1", "chop0")

# A failed operating point becomes a transient one in ngspice, which left the outputs far from VCM.
OPERATING_LIMIT_V = 0.03

# The noise gain is read above the band where gate leakage noise charges Ci1 directly and below the
# band where the switches' resistance shows.
RATIO_BAND_HZ = (2e4, 6e4)


def read_density(path):
    """Frequency and noise density in V/rtHz of an ngspice wrdata file of onoise_spectrum."""
    table = read_table(path, 2)
    frequency, density = table[:, 0], table[:, 1]
    if len(frequency) < MINIMUM_POINTS:
        raise RecordError(f"{path} holds {len(frequency)} rows, too few for a sweep")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency is not positive and rising")
    if np.any(density <= 0):
        raise RecordError(f"{path}: a noise density is not positive")
    return frequency, density


def variance(frequency, density, low, high):
    """Integral of the squared density from low to high, the ends interpolated on log scales."""
    if low < frequency[0] or high > frequency[-1]:
        raise RecordError(f"the sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                          f"{low:g} Hz to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = np.array([low, high])
    end_density = np.exp(np.interp(np.log(ends), np.log(frequency), np.log(density)))
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([end_density[0] ** 2], density[inside] ** 2, [end_density[1] ** 2]))
    return float(np.trapezoid(power, points))


def output_ratio(path_sum, path_out):
    """Output over summing-node density where the summing network is capacitive.

    Every OTA source reaches the outputs through Ci1 from the summing nodes, so this is
    1 + (Cs1 + Cdac1 + Ctrim + Cp) / Ci1, with the pair's gates inside Cp.
    """
    frequency, summing = read_density(path_sum)
    out_frequency, output = read_density(path_out)
    if out_frequency.shape != frequency.shape or np.any(out_frequency != frequency):
        raise RecordError(f"{path_sum} and {path_out} were swept at different frequencies")
    band = (frequency >= RATIO_BAND_HZ[0]) & (frequency <= RATIO_BAND_HZ[1])
    if np.count_nonzero(band) < 3:
        raise RecordError(f"{path_sum} holds too few points between {RATIO_BAND_HZ[0]:g} Hz and {RATIO_BAND_HZ[1]:g} Hz")
    return float(np.median(output[band] / summing[band]))


def dac_figures(path):
    """Cdac1 / Ci1 and Cdac1 in farads, from the first point of the reference sweep."""
    table = read_table(path, 12)
    frequency = table[0, 0]
    if frequency <= 0 or np.any(table[0, 0::3] != frequency):
        raise RecordError(f"{path}: the columns have different or no frequencies")
    output, reference, plate, drive = (complex(table[0, 3 * k + 1], table[0, 3 * k + 2]) for k in range(4))
    if reference == 0 or drive == 0:
        raise RecordError(f"{path}: the reference swing drove nothing")
    gain = abs(output / reference)
    capacitance = abs(plate) / (2 * math.pi * frequency * abs(drive))
    if gain <= 0 or capacitance <= 0:
        raise RecordError(f"{path}: the DAC moved nothing")
    return gain, capacitance


def check_operating_point(path):
    """The values that the deck printed at the operating point, with the outputs' common mode against VCM
    and the summing nodes' against V_CMI checked."""
    try:
        with open(path) as stream:
            lines = [line.split("=") for line in stream if "=" in line]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    try:
        values = {name.strip(): float(value) for name, value in lines}
    except ValueError:
        raise RecordError(f"{path} holds a value that is not a number") from None
    for name in ("cm_error", "sum_error"):
        if name not in values or not math.isfinite(values[name]):
            raise RecordError(f"{path} gives no {name}")
        if abs(values[name]) > OPERATING_LIMIT_V:
            raise RecordError(f"{path}: {name} is {values[name] * 1e3:.1f} mV, the operating point is not the circuit's")
    return values


def amplifier_gain(path):
    """The OTA's gain from its gates to the integrator's outputs at the bottom of the sweep, in dB."""
    table = read_table(path, 6)
    if np.any(table[:, 3] != table[:, 0]) or table[0, 0] <= 0:
        raise RecordError(f"{path}: the columns have different or no frequencies")
    output, driven = complex(table[0, 1], table[0, 2]), complex(table[0, 4], table[0, 5])
    if output == 0 or driven == 0:
        raise RecordError(f"{path}: the gate drive moved nothing")
    return 20 * math.log10(abs(output / driven))


def state_figures(folder, state):
    operating_point = check_operating_point(os.path.join(folder, f"op_{state}.txt"))
    unity = case_figures(folder, f"loop_{state}")[1]
    low_gain = amplifier_gain(os.path.join(folder, f"gain_{state}.dat"))
    path_sum = os.path.join(folder, f"noise_sum_{state}.dat")
    frequency, density = read_density(path_sum)
    sigma = math.sqrt(variance(frequency, density, LOWEST_HZ, UNITY_MULTIPLE * unity))
    wide = math.sqrt(variance(frequency, density, LOWEST_HZ, frequency[-1]))
    ratio = output_ratio(path_sum, os.path.join(folder, f"noise_out_{state}.dat"))
    dac_gain, cdac = dac_figures(os.path.join(folder, f"dac_{state}.dat"))
    if ratio <= 1:
        raise RecordError(f"{state}: the outputs are quieter than the summing nodes")
    # Cs1 and Cdac1 are the same drawn unit, so Cdac1 / Ci1 stands for Cs1 / Ci1.
    noise_gain = (ratio - 1) / dac_gain
    return {"low_gain": low_gain, "unity": unity, "sigma": sigma, "wide": wide, "noise_gain": noise_gain, "cs1": cdac,
            "summing_difference": operating_point.get("diff_error", math.nan)}


def inband(sigma, noise_gain, cs1, kelvin):
    """Input-referred in-band noise in volts: the sampled OTA noise and kT/C of phase 1."""
    return math.sqrt(sigma ** 2 * noise_gain ** 2 / OSR + 4 * BOLTZMANN * kelvin / (cs1 * OSR))


def chop_states(folder, kelvin):
    """Each chop state's figures and in-band noise, and the noisier state."""
    figures = {state: state_figures(folder, state) for state in STATES}
    totals = {state: inband(f["sigma"], f["noise_gain"], f["cs1"], kelvin) for state, f in figures.items()}
    return figures, totals, max(totals, key=totals.get)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        print("noise.py: SIGNOFF_TEMP is missing or not a number", file=sys.stderr)
        return 1
    try:
        figures, totals, worst = chop_states(folder, kelvin)
    except RecordError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1

    values = [totals[worst]] + [v for f in figures.values() for k, v in f.items()
                                if k not in ("low_gain", "summing_difference")]
    if not all(math.isfinite(value) and value > 0 for value in values):
        print("noise.py: a figure is not finite and positive", file=sys.stderr)
        return 1

    for state, f in figures.items():
        print(f"sum_{state}_uv = {f['sigma'] * 1e6:.3f}")
        print(f"sum_{state}_wide_uv = {f['wide'] * 1e6:.3f}")
        print(f"ugf_{state}_hz = {f['unity']:.6e}")
        print(f"dc_gain_{state}_db = {f['low_gain']:.3f}")
        print(f"ng_{state} = {f['noise_gain']:.4f}")
    print(f"ng = {figures[worst]['noise_gain']:.4f}")
    print(f"cs1_pf = {figures[worst]['cs1'] * 1e12:.4f}")
    print(f"ktc_uv = {math.sqrt(4 * BOLTZMANN * kelvin / (figures[worst]['cs1'] * OSR)) * 1e6:.3f}")
    print(f"noise_uv = {totals[worst] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
