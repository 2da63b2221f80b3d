# integrator1 layout: one transistor row, one net track each, capacitor arrays above
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: F401  (the kit's PCells need it loaded first)
import sg13g2_pycell_lib  # noqa: F401
import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

CELLS = ["cells/integrator1.spice", "cells/ota1.spice"]


# Every device's type, terminals and size come from the schematic. This script keeps only the
# placement (by device name) and the layout's own choices.
def value(text):
    """A SPICE number in um: 0.3u -> 0.3."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(suffix):
            return round(float(text[:-len(suffix)]) * scale[suffix] * 1e6, 6)
    return round(float(text) * 1e6, 6)


def read_subcircuits(paths):
    subcircuits, current = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[-1], nodes[:-1], params))
    return subcircuits


def flatten(subcircuits, name, nets, pool, devices, prefix=""):
    for element, model, nodes, params in subcircuits[name]["elements"]:
        mapped = [nets.get(node, node) for node in nodes]
        if model in subcircuits:
            inner = subcircuits[model]["ports"]
            assert len(inner) == len(mapped), element
            # One instance (the OTA) is its own pool; repeated small cells join their parent's.
            own = model if sum(e[1] == model for e in subcircuits[name]["elements"]) == 1 else pool
            flatten(subcircuits, model, dict(zip(inner, mapped)), own, devices,
                    "" if own == model else f"{prefix}{element}_")
            continue
        assert "m" not in params, f"{element}: m is not drawn"
        devices.append({"name": prefix + element, "pool": pool, "model": model, "nodes": mapped,
                        "w": value(params["w"]), "l": value(params["l"]), "ng": int(params.get("ng", 1))})


SUBCIRCUITS = read_subcircuits(CELLS)
DEVICES = []
flatten(SUBCIRCUITS, "integrator1", {}, "integrator1", DEVICES)
BY_NAME = {device["name"]: device for device in DEVICES}
assert len(BY_NAME) == len(DEVICES), "device names repeat after flattening"
KIND = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TRANSISTORS = []
for device in DEVICES:
    if device["model"] in KIND:
        kind = KIND[device["model"]]
        drain, gate, source, bulk = device["nodes"]
        assert bulk == ("VSS" if kind == "n" else "VDD"), f"{device['name']}: bulk {bulk} is not drawn"
        TRANSISTORS.append((device["name"], kind, drain, gate, source, device["w"], device["l"], device["ng"]))
        finger = device["w"] / device["ng"]
        if finger < 0.15 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            print(f"warning: {device['name']} has {finger:g} um fingers, which the kit's PCell draws broken")
    else:
        assert device["model"] in ("cap_cmim", "rppd"), f"{device['name']}: no drawing for {device['model']}"

# placement: one transistor row in four sections, left to right. Names are the schematic's; "*" takes
# the section's remaining devices of its kind and pool in schematic order; "dummy" is a shorted unit
# of the input pair. A name with a trailing "<" is drawn mirrored (gate on the right). The OTA sits at
# the right end, under its own capacitors, so that its high-impedance nets stay short.
# The input chopper ends the NMOS switches, beside the input pair; the output chopper straddles the
# well edge beside the output devices. Each chopper runs in an order mirrored about its centre with
# plus and minus exchanged, so that SP and SN (and CP and CN, oap and oan) see the same wiring.
SECTIONS = [
    ("p", "integrator1", ["*"]),
    ("n", "integrator1", ["*", "XMci_pp", "XMci_np", "XMci_pn<", "XMci_nn<"]),
    ("p", "ota1", ["dummy", "XM1a", "XM2a", "XM2b", "XM1b", "dummy", "*", "XMpo1", "XMpo2",
                  "XMco_ppp", "XMco_pnp", "XMco_npp<", "XMco_nnp<"]),
    ("n", "ota1", ["XMco_ppn", "XMco_pnn", "XMco_npn<", "XMco_nnn<", "XMno1", "XMno2", "*"]),
]
PAIR = "XM1a"
# partner nets: their tracks span the same length, and the choppers' Metal2 stubs on them reach the
# higher of the two tracks, so that both carry the same wire
PARTNER = {"SP": "SN", "SN": "SP", "CP": "CN", "CN": "CP", "GP": "GN", "GN": "GP", "oap": "oan", "oan": "oap",
           "OUTP": "OUTN", "OUTN": "OUTP"}
CHOPPERS = ("XMci_", "XMco_")

RZ_BENDS = 9  # rppd bends; w and l from the schematic
RESISTORS = [(d["name"], d["w"], d["l"], d["nodes"][:2]) for d in DEVICES if d["model"] == "rppd"]
CAPS = [d for d in DEVICES if d["model"] == "cap_cmim"]


def cap_group(pattern):
    """Capacitors whose name matches pattern: their plates (top first) and size, which must agree."""
    members = [d for d in CAPS if re.fullmatch(pattern, d["name"])]
    assert members, f"no capacitor matches {pattern}"
    plates = {tuple(d["nodes"]) for d in members}
    sizes = {(d["w"], d["l"]) for d in members}
    assert len(plates) == 1 and len(sizes) == 1, f"{pattern}: plates {plates}, sizes {sizes}"
    return {"nets": plates.pop(), "size": sizes.pop(), "count": len(members), "names": [d["name"] for d in members]}


# main array, top row first: Ip/In integrating, Sp/Sn sampling, Dp/Dn DAC
MAIN = ["InIpInIpInIp",
        "IpDpSpSnDnIn",
        "InIpInIpInIp"]
MAIN_CAPS = {"Ip": r"XCip\d+", "In": r"XCin\d+", "Sp": "XCsp", "Sn": "XCsn", "Dp": "XCdp", "Dn": "XCdn"}
MAIN_GROUPS = {code: cap_group(pattern) for code, pattern in MAIN_CAPS.items()}
MAIN_NETS = {code: group["nets"] for code, group in MAIN_GROUPS.items()}
assert len({group["size"] for group in MAIN_GROUPS.values()}) == 1, "the main array needs one unit"
UNIT = next(iter(MAIN_GROUPS.values()))["size"]  # w, l
# the OTA's own capacitors, left to right
OTA_CAPS = ["XCc1a", "XCc1b", "XCc2a", "XCc2b", "XCs1", "XCs2", "XCr1", "XCr2"]
# trim array, top row first: the bit of each unit, d for the spare site
TRIM = ["43424343",
        "43410424",
        "424d1434",
        "34342434"]
TRIM_GROUPS = {side: {bit: cap_group(rf"XCt{side}{bit}_\d+") for bit in range(5)} for side in "pn"}
TRIM_UNIT = {group["size"] for groups in TRIM_GROUPS.values() for group in groups.values()}
assert len(TRIM_UNIT) == 1, "the trim array needs one unit"
TRIM_UNIT = TRIM_UNIT.pop()
assert TRIM_UNIT[0] == TRIM_UNIT[1], "trim units are drawn square"
TRIM_UNIT = TRIM_UNIT[0]
for side, groups in TRIM_GROUPS.items():
    for bit, group in groups.items():
        drawn = sum(line.count(str(bit)) for line in TRIM)
        if drawn != group["count"]:
            print(f"warning: trim side {side} bit {bit} has {drawn} units drawn, {group['count']} in the schematic")
for code, group in MAIN_GROUPS.items():
    drawn = sum(line[i:i + 2] == code for line in MAIN for i in range(0, len(line), 2))
    if drawn != group["count"]:
        print(f"warning: {code} has {drawn} units drawn, {group['count']} in the schematic")
claimed = {name for group in MAIN_GROUPS.values() for name in group["names"]}
claimed |= {name for groups in TRIM_GROUPS.values() for group in groups.values() for name in group["names"]}
for name in [name for name in OTA_CAPS if name not in BY_NAME]:
    print(f"warning: OTA_CAPS names {name}, which the schematic does not hold")
    OTA_CAPS.remove(name)
OTA_CAPS += [d["name"] for d in CAPS if d["name"] not in claimed and d["name"] not in OTA_CAPS]
for name in OTA_CAPS:
    assert BY_NAME[name]["pool"] in ("ota1", "integrator1"), f"{name}: no place for this capacitor"

# port order along the left edge; each pair that the level above joins sits side by side, and the
# chopper's nets sit mirrored about the middle of GP CP SP SN CN GN
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "REFP", "REFN", "VCM", "VCMI", "IREF", "P1", "P1B",
         "P1A", "P1AB", "P2", "P2B", "P2A", "P2AB", "DP", "DPB", "DN", "DNB", "RST", "RSTB",
         "T0", "T1", "T2", "T3", "T4", "CH", "CHB", "CHN", "CHBN", "GP", "CP", "SP", "SN", "CN", "GN",
         "CMS", "CMG"]
assert sorted(PORTS) == sorted(SUBCIRCUITS["integrator1"]["ports"]), "PORTS must hold the schematic's ports"
NEXT_NETS = ["oap", "oan"]  # inner nets whose tracks come next, beside each other

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
TRACK = 1.0  # signal tracks, with a VSS shield halfway

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS[name])).each())}
    return sorted(found)


def um(value):
    return f"{value:.3f}u"


# stubs and tracks
below, above = [], []  # (net, x, y): Metal2 up from a device, Metal4 down from a capacitor
reaches = []  # (net, partner, x, y)


def up(net, x, y, reach=None):
    """reach: a net whose track the Metal2 stub also reaches, so that partners get equal stubs."""
    rect("m1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    square("via1", x, y, 0.095)
    below.append((net, x, y))
    if reach:
        reaches.append((net, reach, x, y))


def down(net, x, y):
    square("via4", x, y, 0.095)
    square("m5", x, y, 0.145)
    above.append((net, x, y))


# transistors
def mos(kind, x, drain, gate, source, w, l, fingers, mirrored=False, equal=False):
    """One transistor, gate contact on the left (on the right if mirrored), in the same footprint."""
    cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                              {"w": um(w), "l": um(l), "ng": fingers})
    strips = shapes_of(cell, "m1")
    gates = [box for box in shapes_of(cell, "poly") if box[1] < 0]
    left_edge, right_edge = -0.63, strips[-1][2] + 0.07

    def at(u):  # the local x of the unmirrored drawing, placed
        return x + (left_edge + right_edge - u if mirrored else u)

    def box(name, u1, y1, u2, y2):
        rect(name, at(u1), y1, at(u2), y2)

    trans = db.DTrans(db.DTrans.M90, db.DVector(at(0), 0)) if mirrored else db.DTrans(x, 0)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    height = w / fingers
    bar = height + 0.4
    for left, _, right, top_edge in gates:
        box("poly", left, top_edge, right, bar + 0.05)
    box("poly", -0.63, bar, gates[-1][2], bar + 0.36)
    box("poly", -0.63, bar, -0.27, bar + 0.36)
    box("cont", -0.53, bar + 0.1, -0.37, bar + 0.26)
    up(gate, at(-0.45), bar + 0.18)
    for n, (left, _, right, _) in enumerate(strips):
        net = source if n % 2 == 0 else drain
        up(net, at((left + right) / 2), max(0.15, height - 0.15), PARTNER.get(net) if equal else None)
    row_top[0] = max(row_top[0], bar + 0.38)
    return x + right_edge + 1.3


row_top = [0.0]


def resistor(x, width, length, ends):
    # The stripes and bends add up to the schematic's l along the centre line, as Magic measures it.
    stripe = (length - (2 * width + 0.18) * RZ_BENDS) / (RZ_BENDS + 1)
    cell = pcell("rppd", x, 0.8, w=um(width), l=f"{stripe:.2f}u", b=RZ_BENDS)
    pads = shapes_of(cell, "m1")
    for net, (left, bottom, right, top_edge) in zip(ends, pads):
        up(net, x + (left + right) / 2, 0.8 + (bottom + top_edge) / 2)
    return x + cell.dbbox().right + 1.5


def tap_row(kind, x1, x2, net):
    rect("activ", x1, -1.6, x2, -1.1)
    rect("m1", x1 - 1.0, -1.6, x2, -1.1)
    for n in range(int((x2 - x1 - 0.3) / 0.6)):
        square("cont", x1 + 0.3 + 0.6 * n, -1.35, 0.08)
    if kind == "p":
        rect("psd", x1 - 0.3, -1.9, x2 + 0.3, -0.8)
    up(net, x1 - 0.7, -1.35)


def placed_rows():
    """SECTIONS with names resolved: (kind, [(row, mirrored)])."""
    named = {entry.rstrip("<") for _, _, entries in SECTIONS for entry in entries} - {"*", "dummy"}
    for name in sorted(named - set(BY_NAME)):
        print(f"warning: SECTIONS names {name}, which the schematic does not hold")
    rows = {row[0]: row for row in TRANSISTORS}
    pair = rows[PAIR]
    rail = "VDD" if pair[1] == "p" else "VSS"
    dummy = ("dummy", pair[1], rail, rail, rail, pair[5] / pair[7], pair[6], 1)
    sections, placed = [], set()
    for kind, pool, entries in SECTIONS:
        drawn = []
        for entry in entries:
            name, mirrored = entry.rstrip("<"), entry.endswith("<")
            if entry == "*":
                drawn += [(row, False) for row in TRANSISTORS if row[1] == kind and
                          BY_NAME[row[0]]["pool"] == pool and row[0] not in named]
            elif entry == "dummy":
                drawn.append((dummy, False))
            elif name in rows:
                assert rows[name][1] == kind, f"{name} is not {kind}MOS"
                drawn.append((rows[name], mirrored))
        placed |= {row[0] for row, _ in drawn}
        sections.append((kind, drawn))
    missing = [row[0] for row in TRANSISTORS if row[0] not in placed]
    assert not missing, f"no place for {missing}"
    return sections


def section(x, kind, rows):
    start = x
    for number, (row, mirrored) in enumerate(rows):
        if mirrored and number > 0 and not rows[number - 1][1]:
            x += 0.4  # the turn of a mirrored run: its implant keeps off the neighbour's
        x = mos(kind, x, *row[2:], mirrored=mirrored, equal=row[0].startswith(CHOPPERS))
    if kind == "p":
        rect("nwell", start - 1.5, -2.0, x - 0.5, max(6.5, row_top[0] + 0.7))
    return start, x


x = 2.0
SECTIONS_PLACED = placed_rows()
devices = [row for _, rows in SECTIONS_PLACED for row, _ in rows]
for number, (kind, rows) in enumerate(SECTIONS_PLACED):
    start, x = section(x, kind, rows)
    if number == len(SECTIONS_PLACED) - 1:
        x += 1.0
        for _, width, length, ends in RESISTORS:
            x = resistor(x, width, length, ends)
    tap_row("n" if kind == "p" else "p", start - 0.5, x - 1.0, "VDD" if kind == "p" else "VSS")
    x += 3.0

# capacitors
CHANNEL = max(9.0, row_top[0] + 3.0)  # bottom track


def cap(x, y, size, top_net, bottom_net, stubs):
    """A MIM (w, l) with its plates brought to two stubs in the gap to its left."""
    plate = shapes_of(pcell("cmim", x, y, w=um(size[0]), l=um(size[1])), "tm1")[0]
    top_stub, bottom_stub = stubs
    tab = y + 1.0
    rect("m5", bottom_stub - 0.145, tab - 0.25, x - 0.5, tab + 0.25)
    down(bottom_net, bottom_stub, tab)
    pad = y + plate[3] - 0.82
    rect("tm1", top_stub - 0.82, pad - 0.82, x + 0.8, pad + 0.82)
    square("topvia1", top_stub, pad, 0.21)
    square("m5", top_stub, pad, 0.31)
    down(top_net, top_stub, pad)


def dummy_mim(x, y, w, h, side=1):
    """A MIM with both plates on VSS, beside the array. The joint sits to its right, or left for side -1."""
    pcell("cmim", x, y, w=um(w), l=um(h))
    edge = x + w if side > 0 else x
    rect("m5", edge, y - 0.6, edge + 2.45 * side, y + h + 0.6)
    rect("tm1", edge - 1.0 * side, y + h / 2 - 0.82, edge + 2.35 * side, y + h / 2 + 0.82)
    square("topvia1", edge + 1.7 * side, y + h / 2, 0.21)
    down("VSS", edge + 1.7 * side, y + h / 2 - 1.2)


GAP = 5.0
MAIN_PITCH = (UNIT[0] + 1.2 + GAP, UNIT[1] + 2.0)


def main_array(x0, y0):
    px, py = MAIN_PITCH
    rows = len(MAIN)
    for r, line in enumerate(reversed(MAIN)):
        for c in range(len(line) // 2):
            top_net, bottom_net = MAIN_NETS[line[2 * c:2 * c + 2]]
            gap = x0 + c * px - 0.6 - GAP
            cap(x0 + c * px, y0 + r * py, UNIT, top_net, bottom_net, (gap + 1.8 + 1.0 * r, gap + 2.3 + 1.0 * r))
    columns = len(MAIN[0]) // 2
    for c in range(-1, columns + 1):
        left = x0 + c * px if 0 <= c < columns else (x0 - 11.2 if c < 0 else x0 + columns * px)
        width = UNIT[0] if 0 <= c < columns else 4.0
        dummy_mim(left, y0 - 6.0, width, 4.0)
        dummy_mim(left, y0 + rows * py, width, 4.0)
        if not 0 <= c < columns:
            for r in range(rows):
                dummy_mim(left, y0 + r * py, width, UNIT[1], 1 if c > 0 else -1)
    return x0 + columns * px + 8.0


def other_caps(x, y):
    # One micron more than the main array's gap: with GAP alone, a top-plate pad stood 1.28 um from
    # the plate of a neighbour of its own height (TM1.b asks 1.64 um).
    for name in OTA_CAPS:
        device = BY_NAME[name]
        top_net, bottom_net = device["nodes"]
        cap(x, y, (device["w"], device["l"]), top_net, bottom_net, (x - 0.6 - GAP + 1.8, x - 0.6 - GAP + 2.3))
        x += device["w"] + 2.2 + GAP
    return x


TRIM_PITCH = 2.6


def trim_array(x0, y0, side):
    """Units on one TopMetal1 sheet; each bottom plate drops to its bit's Metal4 line under the column."""
    groups = TRIM_GROUPS[side]
    top_net = {group["nets"][0] for group in groups.values()}
    assert len(top_net) == 1, f"trim side {side}: top plates {top_net}"
    top_net = top_net.pop()
    grid = ["d" * (len(TRIM[0]) + 2)] + ["d" + line + "d" for line in TRIM] + ["d" * (len(TRIM[0]) + 2)]
    lines, last = {}, len(grid) - 1
    for r, line in enumerate(reversed(grid)):
        for c, bit in enumerate(line):
            x, y = x0 + c * TRIM_PITCH, y0 + r * TRIM_PITCH
            middle = (x + TRIM_UNIT / 2, y + TRIM_UNIT / 2)
            if bit != "d":
                pcell("cmim", x, y, w=um(TRIM_UNIT), l=um(TRIM_UNIT))
                column = middle[0] + 0.45 * (int(bit) - 2)
                square("via4", column, y - 0.4, 0.095)
                net = groups[int(bit)]["nets"][1]
                lines[net, column] = max(lines.get((net, column), y - 0.4), y - 0.4)
            elif r in (0, last) or c in (0, last):
                # Ring dummies: the bottom plate reaches out from under the array to the sheet.
                pcell("cmim", x, y, w=um(TRIM_UNIT), l=um(TRIM_UNIT))
                dx, dy = (0, -1) if r == 0 else (0, 1) if r == last else (-1, 0) if c == 0 else (1, 0)
                joint = (middle[0] + 1.675 * dx, middle[1] + 1.675 * dy)
                rect("m5", middle[0] - 1.175 * (dx == 0) + 1.175 * dx, middle[1] - 1.175 * (dy == 0) + 1.175 * dy,
                     joint[0] + 0.5 * dx + 1.175 * (dx == 0), joint[1] + 0.5 * dy + 1.175 * (dy == 0))
                square("topvia1", *joint, 0.21)
            else:
                # The one spare site keeps its bottom plate, joined to the sheet, but no MIM.
                square("m5", *middle, 1.175)
                square("topvia1", *middle, 0.21)
    size = len(grid[0]) * TRIM_PITCH
    rect("tm1", x0 - 3.0, y0 - 3.5, x0 + size - 0.45 + 1.0, y0 + len(grid) * TRIM_PITCH - 0.45 + 1.0)
    square("topvia1", x0 - 2.0, y0 - 2.6, 0.21)
    square("m5", x0 - 2.0, y0 - 2.6, 0.31)
    for (net, column), y in lines.items():
        rect("m4", column - 0.1, y + 0.145, column + 0.1, y0 - 1.0)
        above.append((net, column, y0 - 1.0))
    down(top_net, x0 - 2.0, y0 - 2.6)
    return x0 + size + 6.0


# tracks, one for each net, then the caps above them
# The trim plates take the top tracks, so that their Metal4 lines cross no other track.
trim_nets = list(dict.fromkeys([TRIM_GROUPS[side][0]["nets"][0] for side in "pn"] +
                               [TRIM_GROUPS[side][bit]["nets"][1] for side in "pn" for bit in range(5)]))
nets = list(dict.fromkeys(PORTS + NEXT_NETS + [net for row in devices for net in row[2:5]] +
                          [net for _, _, _, ends in RESISTORS for net in ends] +
                          [net for name in OTA_CAPS for net in BY_NAME[name]["nodes"]] +
                          [net for group in MAIN_GROUPS.values() for net in group["nets"]]))
nets = [net for net in nets if net not in trim_nets] + trim_nets
track = {net: CHANNEL + TRACK * n for n, net in enumerate(nets)}
caps_y = CHANNEL + TRACK * len(nets) + 4.0

x = trim_array(3.0, caps_y + 1.0, "p")
x = trim_array(x, caps_y + 1.0, "n")
x = main_array(x + 12.0, caps_y + 8.0)
other_caps(x + GAP, caps_y + 1.0)

# VSS shields between the tracks, tied at the left edge
edge = -2.0
channel_end = max(x for _, x, _ in below + above) + 0.3
for n in range(len(nets) - 1):
    y = CHANNEL + TRACK * (n + 0.5)
    rect("m3", edge - 1.1, y - 0.1, channel_end, y + 0.1)
    square("via2", edge - 0.9, y, 0.095)
rect("m2", edge - 1.0, CHANNEL + TRACK / 2 - 0.145, edge - 0.8, CHANNEL + TRACK * (len(nets) - 1.5) + 0.145)
square("via2", edge - 0.9, track["VSS"], 0.095)

# tracks, port labels at the left edge, then the stubs
for net in nets:
    # partners' tracks span the same length
    xs = [x for name, x, _ in below + above if name in (net, PARTNER.get(net))]
    y = track[net]
    left = edge - (1.1 if net == "VSS" else 0) if net in PORTS else min(xs) - 0.2
    right = max(xs + [edge + 2.0]) + 0.2
    rect("m3", left, y - 0.1, right, y + 0.1)
    if net in PORTS:
        top.shapes(layout.layer(30, 25)).insert(db.DText(net, edge + 0.2, y))
reach = {(net, x, y): partner for net, partner, x, y in reaches}
for net, x, y in below:
    height = max(track[net], track.get(reach.get((net, x, y)), track[net]))
    rect("m2", x - 0.1, y - 0.145, x + 0.1, height + 0.145)
    square("via2", x, track[net], 0.095)
for net, x, y in above:
    rect("m4", x - 0.1, track[net] - 0.145, x + 0.1, y + 0.145)
    square("via3", x, track[net], 0.095)

top.flatten(True)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"integrator1: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
