#!/usr/bin/env python3
"""Behavioural model at one corner, its parameters taken from transistor block runs at that corner."""

import math
import os
import re
import subprocess
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
sys.path.insert(0, BENCH)

import behavioural  # noqa: E402
import spectrum  # noqa: E402
from margin import RecordError, case_figures, read_table  # noqa: E402
from noise import DECK, area_capacitance, capacitances, chop_states, ktc, read_density, top_plates  # noqa: E402

FS = 16384.0
OSR = 256
VREF = 0.5
SEED = 1
FLICKER_LOW_HZ = 0.05

# The comparator's own bench decides right at +/-1 mV, so the model takes the worst that allows.
COMPARATOR_OFFSET_V = 0.5e-3
COMPARATOR_HYSTERESIS_V = 1e-3

# The last four chop states repeat, which covers a chopper of period 1, 2 or 4 sample periods.
CHOP_PATTERN = 4
CHOP_PERIODS = 8

# windows of the integrator transients: step in phase 2 from 21 us, overdrive from 70 us
STEP_WINDOW_S = (21.05e-6, 51e-6)
CLIP_WINDOW_S = (100e-6, 200e-6)
SLOPE_GRID_S = 20e-9

KIT_STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


# decks

def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    try:
        with open(netlist) as stream:
            return {match.lower() for match in re.findall(r"(?mi)^\.subckt\s+(\S+)", stream.read())}
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None


def compose(deck, folder, header, netlist, vdd):
    """A deck of bench/ as it runs at this corner: its models and the cells that the netlist holds are
    replaced by the corner's header and netlist, its own fixtures are read from bench/, and $ROOT is
    the project's root, as signoff gives it."""
    try:
        with open(os.path.join(BENCH, deck)) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error.strerror}") from None
    defined = subcircuits(netlist)
    kit = os.environ.get("PDK_ROOT", "")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, line)
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" or keyword == ".end":
            continue
        if keyword == ".include" and len(words) == 2:
            name = words[1]
            cell = re.fullmatch(r"\.\./cells/(\w+)\.spice", name)
            if cell and cell.group(1).lower() in defined:
                continue
            if name == "sg13g2_stdcell.spice":
                line = f".include {os.path.join(kit, KIT_STDCELLS)}"
            else:
                line = f".include {os.path.normpath(os.path.join(BENCH, name))}"
        out.append(line)

    # The fixtures set vdd for their own use, so the corner's supply comes last.
    out += [f".param vdd={vdd}", ".end", ""]
    path = os.path.join(folder, deck)
    with open(path, "w") as stream:
        stream.write("\n".join(out))
    return path


def simulate(deck, folder, outputs):
    """Runs a composed deck with ngspice in folder; fails on an error or a missing output file."""
    env = {name: os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")}
    if not all(env.values()):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    path = compose(deck, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as stream:
        text = stream.read()
    trouble = re.search(r"(?mi)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", text)
    if done.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit {done.returncode}"
        raise BenchError(f"{deck}: {reason} (see {log})")
    missing = [name for name in outputs if not os.path.exists(os.path.join(folder, name))]
    if missing:
        raise BenchError(f"{deck} wrote no {', '.join(missing)} (see {log})")


# capacitors from the netlist

def between(pairs, first, second):
    farads = pairs.get(frozenset((first, second)), 0.0)
    if farads <= 0:
        raise BenchError(f"no capacitor between {first} and {second}")
    return farads


def integrator_capacitors(pairs, trim=False):
    """Cs, Cdac and Ci of one integrator, each the mean of its two sides, and the trim units' weights."""
    sides = (("tpp", "bsp", "bdp", "sp", "outp", "btp"), ("tpn", "bsn", "bdn", "sn", "outn", "btn"))
    sampling = np.mean([between(pairs, side[0], side[1]) for side in sides])
    dac = np.mean([between(pairs, side[0], side[2]) for side in sides])
    integrating = np.mean([between(pairs, side[3], side[4]) for side in sides])
    figures = {"cs": sampling, "cdac": dac, "ci": integrating}
    if trim:
        # Each set bit swings its units by VREF differentially, as the DAC swings Cdac; bit 4 is wired
        # the other way round.
        for bit in range(5):
            unit = np.mean([between(pairs, side[0], f"{side[5]}{bit}") for side in sides])
            figures[f"trim_w{bit}"] = (-1 if bit == 4 else 1) * unit * VREF / sampling
    return figures


# block transients

def step_figures(path):
    """Largest output slope in the phase-2 step, and the largest output magnitude under overdrive."""
    table = read_table(path, 2)
    time, output = table[:, 0], table[:, 1]
    if np.any(np.diff(time) < 0) or time[-1] < CLIP_WINDOW_S[1] * 0.999:
        raise RecordError(f"{path} does not run forwards to {CLIP_WINDOW_S[1] * 1e6:g} us")
    grid = np.arange(STEP_WINDOW_S[0], STEP_WINDOW_S[1], SLOPE_GRID_S)
    slope = np.abs(np.diff(np.interp(grid, time, output))) / SLOPE_GRID_S
    late = (time >= CLIP_WINDOW_S[0]) & (time <= CLIP_WINDOW_S[1])
    if np.count_nonzero(late) < 10:
        raise RecordError(f"{path} holds too few points under overdrive")
    return float(slope.max()), float(np.abs(output[late]).max())


def chop_sequence(path):
    """Chop state (+1 straight, -1 crossed) in the phase 2 of each sample period after reset."""
    table = read_table(path, 6)
    time, clks, straight, crossed = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    middle = (clks.max() + clks.min()) / 2
    if clks.max() - clks.min() < 0.5:
        raise RecordError(f"{path}: CLKS does not switch")
    above = clks > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[index]
    if len(edges) < CHOP_PERIODS + 1:
        raise RecordError(f"{path} holds {len(edges)} CLKS edges, fewer than {CHOP_PERIODS + 1}")
    period = float(np.median(np.diff(edges)))
    sample = edges[:CHOP_PERIODS] + period / 4
    high = np.interp(sample, time, straight) > middle
    low = np.interp(sample, time, crossed) > middle
    if np.any(high == low):
        raise RecordError(f"{path}: CH and CHB agree in a phase 2")
    return np.where(high, 1, -1)


def extend(pattern, periods):
    """The record's chop sequence: the last CHOP_PATTERN measured states, repeated."""
    tail = np.asarray(pattern[-CHOP_PATTERN:])
    return np.resize(tail, periods)


def fit_flicker(frequency, density, high=FS / 2):
    """K and the white floor of density^2 = K/f + white, fitted from the sweep's start to high."""
    inside = frequency <= high
    if np.count_nonzero(inside) < 10:
        raise RecordError(f"fewer than 10 noise points below {high:g} Hz")
    power = density[inside] ** 2
    basis = np.column_stack([1 / frequency[inside], np.ones(np.count_nonzero(inside))]) / power[:, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(inside)), rcond=None)
    return max(float(flicker), 0.0), max(float(white), 0.0)


# the parameters

def parameters(folder):
    """Every model parameter at this corner, from the netlist and the block runs, with their notes."""
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is missing or not a number") from None
    area = area_capacitance(os.environ.get("SIGNOFF_HEADER", ""))

    first = integrator_capacitors(capacitances(netlist, "integrator1", area), trim=True)
    second = integrator_capacitors(capacitances(netlist, "integrator2", area))

    # The top-plate charge is input-referred, and the model multiplies its OTA noise by ng1.
    simulate("noise.sp", folder, [f"noise_charge_{state}.dat" for state in ("chop1", "chop0")])
    charge = top_plates(DECK, netlist, area)
    states, totals, noisier = chop_states(folder, kelvin, charge["cs1"])
    worst = states[noisier]
    frequency, density = read_density(os.path.join(folder, f"noise_charge_{noisier}.dat"))
    flicker, white = fit_flicker(frequency, density / charge["ng"])

    simulate("loop_int2.sp", folder, ["loop_voltage.dat", "loop_current.dat"])
    loop_db, ugf2, _ = case_figures(folder, "loop")
    feedback2 = second["ci"] / (second["ci"] + second["cs"] + second["cdac"])

    simulate("model_int1.sp", folder, ["model_int1.dat"])
    slew1, clip1 = step_figures(os.path.join(folder, "model_int1.dat"))
    simulate("model_int2.sp", folder, ["model_int2.dat"])
    slew2, clip2 = step_figures(os.path.join(folder, "model_int2.dat"))

    simulate("model_chop.sp", folder, ["model_chop.dat"])
    chop = chop_sequence(os.path.join(folder, "model_chop.dat"))

    params = {
        "fs": FS, "vref": VREF,
        "cs1": first["cs"], "cdac1": first["cdac"], "ci1": first["ci"], "ng1": charge["ng"],
        "a1": 10 ** (worst["low_gain"] / 20), "ugf1": worst["unity"], "slew1": slew1, "clip1": clip1,
        "cs2": second["cs"], "cdac2": second["cdac"], "ci2": second["ci"],
        "ng2": (second["cs"] + second["cdac"]) / second["cs"],
        "a2": 10 ** (loop_db / 20) / feedback2, "ugf2": ugf2, "slew2": slew2, "clip2": clip2,
        "cmp_offset": COMPARATOR_OFFSET_V, "cmp_hysteresis": COMPARATOR_HYSTERESIS_V,
        "trim_code": 0, **{f"trim_w{bit}": first[f"trim_w{bit}"] for bit in range(5)},
        # In the straight state the summing nodes sit at minus the offset, crossed at plus it.
        "vos1": (states["chop0"]["summing_difference"] - states["chop1"]["summing_difference"]) / 2,
        "ktc_sigma": ktc(charge["cs1"], kelvin),
        "ota_sigma": worst["sigma"] / charge["ng"], "ota_flicker": flicker, "flicker_low_hz": FLICKER_LOW_HZ,
        "seed": SEED,
    }
    for name, number in params.items():
        if not math.isfinite(number):
            raise BenchError(f"parameter {name} is not finite")
    notes = {"estimate_v": totals[noisier], "white_density": math.sqrt(white), "chop": chop}
    return params, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params, notes = parameters(folder)
        stimulus = spectrum.tone()
        bits, v1, v2 = behavioural.run_model(folder, params, stimulus, extend(notes["chop"], len(stimulus)))
        figures = spectrum.figures(spectrum.output_volts(bits, VREF))
    except (BenchError, RecordError, behavioural.ModelError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print("Parameters from transistor runs at this corner; sndr_db comes from the behavioural model,")
    print("noise_uv is the estimate from the top-plate charge and kT/C that the model injects.")
    for name, number in params.items():
        print(f"param_{name} = {number:.6g}")
    print("chop_sequence: " + " ".join(f"{state:+d}" for state in notes["chop"]))
    print(f"ota_white_density_nv = {notes['white_density'] * 1e9:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"spectrum_noise_uv = {figures['noise_uv']:.3f}")
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"v1_peak_v = {np.max(np.abs(v1)):.4f}")
    print(f"v2_peak_v = {np.max(np.abs(v2)):.4f}")
    print(f"noise_uv = {notes['estimate_v'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
