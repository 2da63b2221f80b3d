#!/usr/bin/env python3
"""Load on each TRIM pin of integrator1, from its SPICE netlist, written as SDC set_load lines."""
import math
import os
import re
import sys

PINS = ["T0", "T1", "T2", "T3", "T4"]
MODELS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
EPSILON0 = 8.8541878e-12
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    with open(path) as deck:
        for raw in deck:
            line = re.split(r"\s[$;]|^[$;]", raw.rstrip("\n"))[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def read_subcircuits(path):
    subcircuits, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subcircuits[words[1].lower()] = {"ports": ports, "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["elements"].append(line)
    return subcircuits


# Cox from the kit's typical PSP cards: epsroxo and toxo, times the tt corner's toxo factor.
def gate_capacitance_per_area():
    with open(os.path.join(MODELS, "sg13g2_moslv_parm.lib")) as cards:
        text = cards.read()
    with open(os.path.join(MODELS, "cornerMOSlv.lib")) as corners:
        typical = corners.read().split(".LIB mos_tt", 1)[1].split(".ENDL", 1)[0]
    per_area = {}
    for kind in ("nmos", "pmos"):
        card = text.split(f".model sg13g2_lv_{kind}_psp ", 1)[1].split(".model", 1)[0]
        toxo, factor = re.search(r"toxo\s*=\s*'([-+.\deE]+)\*(\w+)'", card).groups()
        epsroxo = float(re.search(r"epsroxo\s*=\s*([-+.\deE]+)", card).group(1))
        scale = float(re.search(rf"{factor}\s*=\s*([-+.\deE]+)", typical).group(1))
        per_area[f"sg13_lv_{kind}"] = EPSILON0 * epsroxo / (float(toxo) * scale)
    return per_area


# MIM area (F/um2) and fringe (F/um) capacitance from the kit's typical card.
def mim_capacitance():
    with open(os.path.join(MODELS, "cornerCAP.lib")) as corners:
        typical = corners.read().split(".LIB cap_typ", 1)[1].split(".ENDL", 1)[0]
    area = float(re.search(r"cap_carea\s*=\s*([-+.\deE]+)", typical).group(1))
    with open(os.path.join(MODELS, "capacitors_mod.lib")) as cards:
        fringe = float(re.search(r"cmim_core C \(.*CJSW=([-+.\deE]+)", cards.read()).group(1))
    return area, fringe


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def on_pin(net, pin):
    # An RC extraction splits a net into NET and NET__n pieces.
    return net.upper() == pin or net.upper().startswith(pin + "__")


def load(subcircuits, name, pin, per_area, mim, seen=()):
    if name in seen:
        raise ValueError(f"recursive subcircuit {name}")
    total = 0.0
    for line in subcircuits[name]["elements"]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = parameters(words[1:])
        kind = words[0][0].upper()
        if kind == "C":
            if on_pin(nodes[0], pin) != on_pin(nodes[1], pin):
                total += number(nodes[2] if len(nodes) > 2 else values["c"])
        elif kind in "XM":
            model = nodes[-1].lower()
            pins = nodes[:-1]
            count = number(values.get("m", "1"))
            if model in per_area:
                if on_pin(pins[1], pin):
                    total += count * number(values["w"]) * number(values["l"]) * per_area[model]
            elif model == "cap_cmim":
                if on_pin(pins[0], pin) != on_pin(pins[1], pin):
                    width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
                    total += count * (width * length * mim[0] + 2 * (width + length) * mim[1])
            elif model in subcircuits:
                inner = subcircuits[model]["ports"]
                if len(inner) != len(pins):
                    raise ValueError(f"{words[0]}: {len(pins)} nodes against {len(inner)} ports of {model}")
                for node, port in zip(pins, inner):
                    if on_pin(node, pin):
                        total += count * load(subcircuits, model, port.upper(), per_area, mim, seen + (name,))
    return total


def main():
    netlist, output = sys.argv[1], sys.argv[2]
    subcircuits = read_subcircuits(netlist)
    if "integrator1" not in subcircuits:
        sys.exit(f"trim_load: no .subckt integrator1 in {netlist}")
    ports = [port.upper() for port in subcircuits["integrator1"]["ports"]]
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        sys.exit(f"trim_load: integrator1 has no pin {' '.join(missing)}")
    per_area, mim = gate_capacitance_per_area(), mim_capacitance()
    lines = []
    for bit, pin in enumerate(PINS):
        farads = load(subcircuits, "integrator1", pin, per_area, mim)
        if not math.isfinite(farads) or farads <= 0:
            sys.exit(f"trim_load: no load found on {pin}")
        print(f"trim_load: {pin} {farads * 1e15:.3f} fF", file=sys.stderr)
        lines.append(f"set_load {farads * 1e12:.6f} [get_ports {{trim[{bit}]}}]")
    with open(output, "w") as tcl:
        tcl.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
