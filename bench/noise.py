#!/usr/bin/env python3
"""In-band noise of the first loop at the modulator's input, counted by the charge that leaves with the top plates."""

import collections
import math
import os
import re
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCH)

from margin import MINIMUM_POINTS, RecordError, case_figures, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = 256
BAND_HZ = (1e3, 1e9)
STATES = ("chop1", "chop0")
DECK = os.path.join(BENCH, "noise.sp")
INSTANCE = "xint1"
CELL = "integrator1"

# top plate and sampling capacitor's bottom plate of each side
SIDES = (("tpp", "bsp"), ("tpn", "bsn"))

# cap_cmim's edge capacitance; the area term comes from the corner's cap library
MIM_EDGE_F_PER_UM = 40e-18

# A failed operating point becomes a transient one in ngspice, which left the outputs far from VCM.
OPERATING_LIMIT_V = 0.03


# netlists

def read_text(path):
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def spice_lines(text):
    """The lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$\s|\s;", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    """A SPICE number with an optional scale suffix and unit."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise RecordError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def area_capacitance(header):
    """cap_cmim's capacitance per um2 in the cap corner that a header's .lib line selects."""
    match = re.search(r"(?mi)^\.lib\s+['\"]?(\S*cornerCAP\.lib)['\"]?\s+(\w+)\s*$", read_text(header))
    if not match:
        raise RecordError(f"{header} selects no corner of cornerCAP.lib")
    library, section = match.groups()
    body = re.search(rf"(?msi)^\.lib\s+{section}\s*$(.*?)^\.endl", read_text(library))
    term = body and re.search(r"(?mi)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", body.group(1))
    if not term:
        raise RecordError(f"{library} gives no cap_carea in {section}")
    try:
        farads = math.prod(float(factor) for factor in term.group(1).split("*"))
    except ValueError:
        raise RecordError(f"{library}: cap_carea of {section} is not a product of numbers") from None
    if not 0 < farads < 1e-13:
        raise RecordError(f"{library}: cap_carea of {section} is {farads:g} F/um2")
    return farads


def mim_capacitance(width_um, length_um, area):
    return area * width_um * length_um + MIM_EDGE_F_PER_UM * 2 * (width_um + length_um)


def capacitors(netlist, cell, area):
    """Ports of one subcircuit and its capacitors as (net, net, farads, is a MIM), nets in lower case."""
    body = None
    for line in spice_lines(read_text(netlist)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = [[word.lower() for word in words[2:]]]
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    else:
        raise RecordError(f"{netlist} defines no {cell}" if body is None else f"{netlist}: {cell} has no .ends")
    ports, found = body[0], []
    for words in body[1:]:
        if words[0][0] in "xX" and "cap_cmim" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise RecordError(f"{cell}: a MIM without w and l: {' '.join(words)}")
            found.append((words[1].lower(), words[2].lower(),
                          mim_capacitance(value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6, area), True))
        elif words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), value(words[3]), False))
    return ports, found


def capacitances(netlist, cell, area):
    """Capacitance between each pair of nets of one subcircuit: its MIMs and its wiring capacitors."""
    pairs = {}
    for first, second, farads, _ in capacitors(netlist, cell, area)[1]:
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + farads
    return pairs


# top-plate charge

def deck_chain(deck):
    """The deck's instance nodes of the integrator, and its VCVS chain as (top plate, other node) in order."""
    lines = spice_lines(read_text(deck))
    nodes = [line.split()[1:-1] for line in lines if line.split()[0].lower() == INSTANCE]
    chain = [line.split() for line in lines if re.match(r"(?i)eq\d+\s", line)]
    if len(nodes) != 1:
        raise RecordError(f"{deck} holds {len(nodes)} instances {INSTANCE}, not one")
    if not chain or any(len(words) < 6 or words[0].lower() != f"eq{index}" for index, words in enumerate(chain)):
        raise RecordError(f"{deck}: the charge chain is not Eq0, Eq1, ... in order")
    return [node.lower() for node in nodes[0]], [(words[3].lower(), words[4].lower()) for words in chain]


def top_plates(deck, netlist, area):
    """Gains of the deck's charge chain, Cs1 and NG = C_T / Cs1 (mean of the sides).

    Each gain is the capacitance between a top plate and the nets on the element's other node, over
    Cs1. The element driven from ground takes every net that no other element of its side names.
    """
    instance, chain = deck_chain(deck)
    ports, found = capacitors(netlist, CELL, area)
    if len(ports) != len(instance):
        raise RecordError(f"{deck} joins {len(instance)} nodes to {CELL}, which has {len(ports)} ports")
    known = {net for first, second, _, _ in found for net in (first, second)} | set(ports)

    def nets(node):
        if node.startswith(INSTANCE + "."):
            net = node[len(INSTANCE) + 1:]
            if net not in known:
                raise RecordError(f"{CELL} in {netlist} has no net {net}")
            return {net}
        joined = {port for port, outside in zip(ports, instance) if outside == node}
        if not joined:
            raise RecordError(f"{deck}: {node} is on no port of {INSTANCE}")
        return joined

    coupled = collections.defaultdict(lambda: collections.defaultdict(float))
    for first, second, farads, _ in found:
        if first != second:
            coupled[first][second] += farads
            coupled[second][first] += farads
    sampling = [sum(farads for first, second, farads, mim in found if mim and {first, second} == {top, bottom})
                for top, bottom in SIDES]
    if min(sampling) <= 0:
        raise RecordError(f"{CELL} in {netlist} has no MIM from {SIDES[0][0]} to {SIDES[0][1]} or its twin")
    cs1 = float(np.mean(sampling))

    ground = ("0", "gnd")
    elements = [(nets(top), None if other in ground else nets(other)) for top, other in chain]
    tops = {}
    for top, other in elements:
        if len(top) != 1 or not top <= {side[0] for side in SIDES}:
            raise RecordError(f"{deck}: a chain element is not driven from a top plate")
        tops.setdefault(min(top), []).append(other)
    if sorted(tops) != sorted(side[0] for side in SIDES):
        raise RecordError(f"{deck}: the chain does not cover both top plates")
    for top, others in tops.items():
        if sum(other is None for other in others) != 1:
            raise RecordError(f"{deck}: the chain of {top} needs exactly one element driven from ground")
    gains = []
    for top, other in elements:
        neighbours = coupled[min(top)]
        if other is None:
            other = set(neighbours) - set().union(*(named for named in tops[min(top)] if named))
        gains.append(sum(neighbours.get(net, 0.0) for net in other) / cs1)
    total = [sum(coupled[side[0]].values()) for side in SIDES]
    return {"gains": gains, "cs1": cs1, "ng": float(np.mean(total)) / cs1}


# records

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
    # ngspice's last point of a decade sweep can miss its stop by rounding
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise RecordError(f"the sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                          f"{low:g} Hz to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = np.array([low, high])
    end_density = np.exp(np.interp(np.log(ends), np.log(frequency), np.log(density)))
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([end_density[0] ** 2], density[inside] ** 2, [end_density[1] ** 2]))
    return float(np.trapezoid(power, points))


def check_operating_point(path):
    """The values that the deck printed at the operating point, with the outputs' common mode against VCM
    and the summing nodes' against V_CMI checked."""
    lines = [line.split("=") for line in read_text(path).splitlines() if "=" in line]
    try:
        values = {name.strip(): float(number) for name, number in lines}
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


# the count

def state_figures(folder, state):
    operating_point = check_operating_point(os.path.join(folder, f"op_{state}.txt"))
    unity = case_figures(folder, f"loop_{state}")[1]
    low_gain = amplifier_gain(os.path.join(folder, f"gain_{state}.dat"))
    frequency, density = read_density(os.path.join(folder, f"noise_charge_{state}.dat"))
    sigma = math.sqrt(variance(frequency, density, *BAND_HZ))
    return {"low_gain": low_gain, "unity": unity, "sigma": sigma,
            "summing_difference": operating_point.get("diff_error", math.nan)}


def ktc(cs1, kelvin):
    """kT/C of phase 1 on both sides, input-referred, a sample."""
    return math.sqrt(4 * BOLTZMANN * kelvin / cs1)


def inband(sigma, cs1, kelvin):
    """Input-referred in-band noise in volts: the sampled top-plate charge and kT/C of phase 1."""
    return math.sqrt((sigma ** 2 + ktc(cs1, kelvin) ** 2) / OSR)


def chop_states(folder, kelvin, cs1):
    """Each chop state's figures and in-band noise, and the noisier state."""
    figures = {state: state_figures(folder, state) for state in STATES}
    totals = {state: inband(f["sigma"], cs1, kelvin) for state, f in figures.items()}
    return figures, totals, max(totals, key=totals.get)


def print_gains():
    """The chain's gains for the deck's .control, from the netlist and header that this run holds."""
    header = os.environ.get("SIGNOFF_HEADER") or "run.sp"
    netlist = os.environ.get("SIGNOFF_NETLIST") or "cells.spice"
    charge = top_plates(DECK, netlist, area_capacitance(header))
    print(" ".join(f"{gain:.10g}" for gain in charge["gains"]))


def main(argv):
    try:
        if argv[1:] == ["gains"]:
            print_gains()
            return 0
        folder = os.environ.get("SIGNOFF_DIR", ".")
        try:
            kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except (KeyError, ValueError):
            raise RecordError("SIGNOFF_TEMP is missing or not a number") from None
        area = area_capacitance(os.path.join(folder, "run.sp"))
        charge = top_plates(DECK, os.path.join(folder, "cells.spice"), area)
        figures, totals, worst = chop_states(folder, kelvin, charge["cs1"])
    except RecordError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1

    values = [totals[worst], charge["ng"]] + [f["sigma"] for f in figures.values()] + [f["unity"] for f in figures.values()]
    if not all(math.isfinite(number) and number > 0 for number in values):
        print("noise.py: a figure is not finite and positive", file=sys.stderr)
        return 1

    for state, f in figures.items():
        print(f"charge_{state}_uv = {f['sigma'] * 1e6:.3f}")
        print(f"ugf_{state}_hz = {f['unity']:.6e}")
        print(f"dc_gain_{state}_db = {f['low_gain']:.3f}")
    print(f"ng = {charge['ng']:.4f}")
    print(f"cs1_pf = {charge['cs1'] * 1e12:.4f}")
    print(f"ktc_uv = {ktc(charge['cs1'], kelvin) / math.sqrt(OSR) * 1e6:.3f}")
    print(f"noise_uv = {totals[worst] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
