#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/*.png) from a sign-off run folder and the recorded trim transfer.

usage: plots.py RUN_FOLDER LABEL, for example
    python3 doc/plots.py build/signoff/rufsigmadelta "CI run of 0123abc"
"""

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import spectrum  # noqa: E402
import trim_ctrl  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
FS = 16384.0
BAND_HZ = 32.0
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_values(folder):
    """{(row, corner): value} of the run's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path) as stream:
            return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(stream)}
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def logged(folder, bench, corner, name):
    """A figure that a bench printed as 'name = number' in its logs at one corner."""
    pattern = re.compile(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", re.M)
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, corner, "*.log"))):
        with open(path) as stream:
            match = pattern.search(stream.read())
        if match:
            return float(match.group(1))
    raise PlotError(f"no {name} in the logs of {bench} at {corner}")


def finish(figure, label, name):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


# model spectrum at the worst corner
def plot_spectrum(folder, values, label):
    sndr = {corner: values[("model_sndr", corner)] for corner in CORNERS if ("model_sndr", corner) in values}
    if not sndr:
        raise PlotError("no model_sndr in the run's values")
    worst = min(sndr, key=sndr.get)
    record = os.path.join(folder, "spec", "model", worst, "record.txt")
    try:
        bits = np.loadtxt(record, usecols=0)
    except OSError as error:
        raise PlotError(f"cannot read {record}: {error.strerror}") from None
    if len(bits) != spectrum.PERIODS:
        raise PlotError(f"{record} holds {len(bits)} periods, not {spectrum.PERIODS}")
    power = spectrum.power_spectrum(spectrum.output_volts(bits))
    frequency = np.arange(len(power)) * FS / len(bits)
    level = 10 * np.log10(np.maximum(power, 1e-30) / (spectrum.FULL_SCALE ** 2 / 2))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="C0")
    axes.axvspan(frequency[spectrum.FIRST_BIN], BAND_HZ, color="C2", alpha=0.12, label="signal band")
    axes.set_xlim(frequency[1], FS / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power a bin (dBFS)")
    axes.set_title(f"Behavioural model at {worst}: -6 dBFS at 10.25 Hz, SNDR {sndr[worst]:.2f} dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, f"{label}, behavioural model, 65,536 periods, Blackman-Harris", "spectrum.png")


# gain and power over the corners
def plot_corners(folder, values, label):
    gain = [values[("gain", corner)] for corner in CORNERS]
    power = [logged(folder, "modulator", corner, "power_uw") for corner in CORNERS]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(CORNERS, gain, "o-", color="C0")
    left.axhspan(0.98, 1.02, color="C2", alpha=0.12, label="limit")
    left.set_ylim(0.975, 1.025)
    left.set_ylabel("gain over ideal")
    left.legend(loc="upper right", fontsize=8)
    right.bar(CORNERS, power, color="C1")
    right.axhline(5.0, color="C3", linewidth=1, label="5 uW at typical")
    right.set_ylabel("macro power (uW)")
    right.legend(loc="upper left", fontsize=8)
    for axes in (left, right):
        axes.grid(True, axis="y", linewidth=0.3)
        axes.tick_params(axis="x", labelsize=8)
    figure.suptitle("Whole modulator on transistors, first integrator extracted", fontsize=10)
    finish(figure, f"{label}, modulator bench", "corners.png")


# the whole trim transfer
def plot_transfer():
    offsets = trim_ctrl.read_transfer()
    with open(trim_ctrl.TRANSFER) as stream:
        source = [line[1:].strip() for line in stream if line.startswith("#")][-1]
    codes = np.array(sorted(offsets))
    measured = np.array([offsets[code] for code in codes])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(codes, measured, "o-", markersize=3, color="C0", label="measured")
    top.plot(codes, measured[codes == 0] + 0.75 * codes, "--", linewidth=0.8, color="0.5", label="0.75 mV a code")
    top.set_ylabel("input offset (mV)")
    top.legend(loc="upper left", fontsize=8)
    bottom.bar(codes[:-1] + 0.5, np.diff(measured), width=0.7, color="C1")
    bottom.axhline(0.75, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("step c to c + 1 (mV)")
    bottom.set_ylim(0, 1.2)
    bottom.set_xlabel("trim code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title("Trim transfer, first integrator extracted, typical", fontsize=10)
    finish(figure, source.rstrip("."), "trim_transfer.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, label = argv[1], argv[2]
    try:
        values = read_values(folder)
        plot_spectrum(folder, values, label)
        plot_corners(folder, values, label)
        plot_transfer()
    except (PlotError, trim_ctrl.BenchError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
