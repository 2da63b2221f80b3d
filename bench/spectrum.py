#!/usr/bin/env python3
"""In-band figures of the model's bitstream: SNDR, signal level, noise and offset."""

import math
import os
import sys

import numpy as np
from scipy.signal import windows

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import behavioural  # noqa: E402

OSR = 256
VREF = 0.5
FULL_SCALE = 0.5
PERIODS = 65536
TONE_BIN = 41
TONE_AMPLITUDE = 0.25
LOBE_BINS = 4

# 1 Hz to 32 Hz. The window's DC lobe covers bins 0 to 3, where an offset would read as noise.
# A drift at bins 1 to 3 (below 1 Hz) still reaches bins 4 to 6 through its own lobe.
FIRST_BIN = 4
END_BIN = 128


def tone(periods=PERIODS, amplitude=TONE_AMPLITUDE, tone_bin=TONE_BIN):
    n = np.arange(periods)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / periods)


def output_volts(bits, vref=VREF):
    return (2 * np.asarray(bits, dtype=float) - 1) * vref


def power_spectrum(output):
    """One-sided power in each bin of the mean-free output under a Blackman-Harris window.

    A sine of amplitude A sums to A^2/2 over its lobe, and white noise of variance s^2 gives 2 s^2 / N a bin."""
    window = windows.blackmanharris(len(output), sym=False)
    spectrum = np.fft.rfft((output - np.mean(output)) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(output) * np.sum(window ** 2))


def figures(output, tone_bin=TONE_BIN):
    """Figures of one record of the output in volts. Without a tone only the noise and offset are given."""
    output = np.asarray(output, dtype=float)
    if output.shape != (PERIODS,):
        raise ValueError(f"the spectrum needs {PERIODS} periods, not {output.shape}")
    power = power_spectrum(output)

    band = np.arange(FIRST_BIN, END_BIN)
    lobe = np.zeros(len(band), dtype=bool) if tone_bin is None else np.abs(band - tone_bin) <= LOBE_BINS

    # Noise is the mean power of the counted bins over the whole 0 to fs/(2 OSR) band, so that
    # white noise reads s^2 / OSR whatever the tone's lobe takes away.
    noise = np.mean(power[band[~lobe]]) * PERIODS / (2 * OSR)
    result = {"noise_uv": math.sqrt(noise) * 1e6, "offset_mv": float(np.mean(output)) * 1e3}
    if tone_bin is not None:
        signal = np.sum(power[band[lobe]])
        with np.errstate(divide="ignore", invalid="ignore"):
            result["signal_dbfs"] = float(10 * np.log10(signal / (FULL_SCALE ** 2 / 2)))
            result["sndr_db"] = float(10 * np.log10(signal / noise))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: spectrum.py RECORD", file=sys.stderr)
        return 2
    try:
        bits, v1, v2 = behavioural.read_record(argv[1], PERIODS)
        result = figures(output_volts(bits))
    except (behavioural.ModelError, ValueError) as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    result["v1_peak_mv"] = float(np.max(np.abs(v1))) * 1e3
    result["v2_peak_mv"] = float(np.max(np.abs(v2))) * 1e3
    if not all(math.isfinite(value) for value in result.values()):
        print("spectrum.py: a figure is not finite", file=sys.stderr)
        return 1
    for name in ("sndr_db", "signal_dbfs", "noise_uv", "offset_mv", "v1_peak_mv", "v2_peak_mv"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
