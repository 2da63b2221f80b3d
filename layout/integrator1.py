# integrator1 layout: one transistor row, one net track each, capacitor arrays above
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: F401  (the kit's PCells need it loaded first)
import sg13g2_pycell_lib  # noqa: F401
import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

# device sizes: name, type, drain, gate, source, w (um), l (um), fingers
OTA = [
    ("Mref", "p", "IREF", "IREF", "VDD", 2, 2, 1),
    ("Mtail", "p", "tail", "IREF", "VDD", 6, 2, 3),
    ("Mcmt", "p", "cmtail", "IREF", "VDD", 4, 2, 2),
    ("Mip1", "p", "gb1", "IREF", "VDD", 2, 2, 1),
    ("Mip2", "p", "gb2", "IREF", "VDD", 2, 2, 1),
    ("Mstn", "p", "vbnab", "IREF", "stn", 2, 2, 1),
    ("Mstn2", "p", "stn", "IREF", "VDD", 2, 2, 1),
    ("M1a", "p", "ga1", "GN", "tail", 10, 4, 2),
    ("M1b", "p", "ga1", "GN", "tail", 10, 4, 2),
    ("M2a", "p", "ga2", "GP", "tail", 10, 4, 2),
    ("M2b", "p", "ga2", "GP", "tail", 10, 4, 2),
    ("Ma", "p", "VSS", "CMG", "cmtail", 4, 2, 1),
    ("Mb1", "p", "ga1", "VCMI", "cmtail", 2, 2, 1),
    ("Mb2", "p", "ga2", "VCMI", "cmtail", 2, 2, 1),
    ("Mnabr", "n", "vbnab", "vbnab", "xn", 1, 2, 1),
    ("Mnoutr", "n", "xn", "xn", "VSS", 1, 10, 1),
    ("Msink", "n", "vbpab", "xn", "VSS", 1, 10, 1),
    ("Mpabr", "p", "vbpab", "vbpab", "yp", 2, 2, 1),
    ("Mpoutr", "p", "yp", "yp", "VDD", 2.5, 1, 1),
    ("Mn1", "n", "ga1", "xn", "VSS", 6, 10, 6),
    ("Mn2", "n", "ga2", "xn", "VSS", 6, 10, 6),
    ("Mnab1", "n", "gb1", "vbnab", "ga1", 1, 2, 1),
    ("Mpab1", "p", "ga1", "vbpab", "gb1", 2, 2, 1),
    ("Mnab2", "n", "gb2", "vbnab", "ga2", 1, 2, 1),
    ("Mpab2", "p", "ga2", "vbpab", "gb2", 2, 2, 1),
    ("Mpo1", "p", "OUTP", "gb1", "VDD", 10, 1, 4),
    ("Mno1", "n", "OUTP", "ga1", "VSS", 2, 5, 2),
    ("Mpo2", "p", "OUTN", "gb2", "VDD", 10, 1, 4),
    ("Mno2", "n", "OUTN", "ga2", "VSS", 2, 5, 2),
    ("Sa1n", "n", "OUTP", "P2", "ra1", 0.3, 0.13, 1),
    ("Sa1p", "p", "OUTP", "P2B", "ra1", 0.3, 0.13, 1),
    ("Sb1", "n", "CMS", "P2", "rb1", 0.3, 0.13, 1),
    ("Sc1n", "n", "VCM", "P1", "ra1", 0.3, 0.13, 1),
    ("Sc1p", "p", "VCM", "P1B", "ra1", 0.3, 0.13, 1),
    ("Sd1", "n", "VCMI", "P1", "rb1", 0.3, 0.13, 1),
    ("Sa2n", "n", "OUTN", "P2", "ra2", 0.3, 0.13, 1),
    ("Sa2p", "p", "OUTN", "P2B", "ra2", 0.3, 0.13, 1),
    ("Sb2", "n", "CMS", "P2", "rb2", 0.3, 0.13, 1),
    ("Sc2n", "n", "VCM", "P1", "ra2", 0.3, 0.13, 1),
    ("Sc2p", "p", "VCM", "P1B", "ra2", 0.3, 0.13, 1),
    ("Sd2", "n", "VCMI", "P1", "rb2", 0.3, 0.13, 1),
    ("Srst", "n", "CMS", "RST", "VCMI", 0.3, 0.13, 1),
    ("Sga1", "n", "ga1", "RST", "xn", 0.3, 0.5, 1),
    ("Sga2", "n", "ga2", "RST", "xn", 0.3, 0.5, 1),
]
SWITCHES = [
    ("Mtpk_p", "n", "tpp", "P1A", "VCMI", 0.3, 0.13, 1),
    ("Mtpk_n", "n", "tpn", "P1A", "VCMI", 0.3, 0.13, 1),
    ("Mtsum_p", "n", "tpp", "P2A", "SP", 0.3, 0.13, 1),
    ("Mtsum_n", "n", "tpn", "P2A", "SN", 0.3, 0.13, 1),
    ("Minp_n", "n", "bsp", "P1", "INP", 0.5, 0.13, 1),
    ("Minp_p", "p", "bsp", "P1B", "INP", 1, 0.13, 1),
    ("Minn_n", "n", "bsn", "P1", "INN", 0.5, 0.13, 1),
    ("Minn_p", "p", "bsn", "P1B", "INN", 1, 0.13, 1),
    ("Mscm_pn", "n", "bsp", "P2", "VCM", 0.5, 0.13, 1),
    ("Mscm_pp", "p", "bsp", "P2B", "VCM", 1, 0.13, 1),
    ("Mscm_nn", "n", "bsn", "P2", "VCM", 0.5, 0.13, 1),
    ("Mscm_np", "p", "bsn", "P2B", "VCM", 1, 0.13, 1),
    ("Mdcm_pn", "n", "bdp", "P1", "VCM", 0.5, 0.13, 1),
    ("Mdcm_pp", "p", "bdp", "P1B", "VCM", 1, 0.13, 1),
    ("Mdcm_nn", "n", "bdn", "P1", "VCM", 0.5, 0.13, 1),
    ("Mdcm_np", "p", "bdn", "P1B", "VCM", 1, 0.13, 1),
    ("Mdrp_pn", "n", "bdp", "DP", "REFP", 0.5, 0.13, 1),
    ("Mdrp_pp", "p", "bdp", "DPB", "REFP", 1, 0.13, 1),
    ("Mdrn_pn", "n", "bdp", "DN", "REFN", 0.5, 0.13, 1),
    ("Mdrn_pp", "p", "bdp", "DNB", "REFN", 1, 0.13, 1),
    ("Mdrp_nn", "n", "bdn", "DN", "REFP", 0.5, 0.13, 1),
    ("Mdrp_np", "p", "bdn", "DNB", "REFP", 1, 0.13, 1),
    ("Mdrn_nn", "n", "bdn", "DP", "REFN", 0.5, 0.13, 1),
    ("Mdrn_np", "p", "bdn", "DPB", "REFN", 1, 0.13, 1),
    ("Mclr_sp", "n", "SP", "RST", "VCMI", 0.3, 0.13, 1),
    ("Mclr_sn", "n", "SN", "RST", "VCMI", 0.3, 0.13, 1),
    ("Mclr_opn", "n", "OUTP", "RST", "VCM", 1, 0.13, 1),
    ("Mclr_opp", "p", "OUTP", "RSTB", "VCM", 2, 0.13, 1),
    ("Mclr_onn", "n", "OUTN", "RST", "VCM", 1, 0.13, 1),
    ("Mclr_onp", "p", "OUTN", "RSTB", "VCM", 2, 0.13, 1),
    ("Mtn_rn", "n", "trefn", "P2", "REFN", 0.5, 0.13, 1),
    ("Mtn_rp", "p", "trefn", "P2B", "REFN", 1, 0.13, 1),
    ("Mtn_cn", "n", "trefn", "P1", "VCM", 0.5, 0.13, 1),
    ("Mtn_cp", "p", "trefn", "P1B", "VCM", 1, 0.13, 1),
    ("Mtp_rn", "n", "trefp", "P2", "REFP", 0.5, 0.13, 1),
    ("Mtp_rp", "p", "trefp", "P2B", "REFP", 1, 0.13, 1),
    ("Mtp_cn", "n", "trefp", "P1", "VCM", 0.5, 0.13, 1),
    ("Mtp_cp", "p", "trefp", "P1B", "VCM", 1, 0.13, 1),
]
INVERTER = {"n": (0.3, 0.5), "p": (0.6, 0.5)}
TRIM_SWITCH = {"dn": ("n", "T", "DRIVE", 0.3), "dp": ("p", "TB", "DRIVE", 0.6),
               "cn": ("n", "TB", "VCM", 0.3), "cp": ("p", "T", "VCM", 0.6)}
# trim bit switches: plate, driver (the 16-unit takes the other reference)
TRIM_DRIVE = {"p": ["trefn"] * 4 + ["trefp"], "n": ["trefp"] * 4 + ["trefn"]}

RZ = (0.5, 400.0, 9)  # rppd w, l, bends
# capacitors: top plate, bottom plate, w = l (um)
UNIT = 35.6
OTA_CAPS = [("z1", "ga1", 36.0), ("z2", "ga2", 36.0), ("gb1", "ga1", 36.0), ("gb2", "ga2", 36.0),
            ("OUTP", "CMS", 8.0), ("OUTN", "CMS", 8.0), ("ra1", "rb1", 5.6), ("ra2", "rb2", 5.6)]
TRIM_UNIT = 1.15

# main array, top row first: Ip/In integrating, Sp/Sn sampling, Dp/Dn DAC
MAIN = ["InIpInIpInIp",
        "IpDpSpSnDnIn",
        "InIpInIpInIp"]
MAIN_NETS = {"Ip": ("SP", "OUTP"), "In": ("SN", "OUTN"), "Sp": ("tpp", "bsp"), "Sn": ("tpn", "bsn"),
             "Dp": ("tpp", "bdp"), "Dn": ("tpn", "bdn")}
# trim array, top row first: the bit of each unit, d for the spare site
TRIM = ["43424343",
        "43410424",
        "424d1434",
        "34342434"]

# port order along the left edge; each pair that the level above joins sits side by side
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "REFP", "REFN", "VCM", "VCMI", "IREF", "P1", "P1B",
         "P1A", "P1AB", "P2", "P2B", "P2A", "P2AB", "DP", "DPB", "DN", "DNB", "RST", "RSTB",
         "T0", "T1", "T2", "T3", "T4", "SP", "GP", "SN", "GN", "CMS", "CMG"]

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


def up(net, x, y):
    rect("m1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    square("via1", x, y, 0.095)
    below.append((net, x, y))


def down(net, x, y):
    square("via4", x, y, 0.095)
    square("m5", x, y, 0.145)
    above.append((net, x, y))


# transistors
def mos(kind, x, drain, gate, source, w, l, fingers):
    cell = pcell("nmos" if kind == "n" else "pmos", x, 0, w=um(w), l=um(l), ng=fingers)
    strips = shapes_of(cell, "m1")
    gates = [box for box in shapes_of(cell, "poly") if box[1] < 0]
    height = w / fingers
    bar = height + 0.4
    for left, _, right, top_edge in gates:
        rect("poly", x + left, top_edge, x + right, bar + 0.05)
    rect("poly", x - 0.63, bar, x + gates[-1][2], bar + 0.36)
    square("poly", x - 0.45, bar + 0.18, 0.18)
    square("cont", x - 0.45, bar + 0.18, 0.08)
    up(gate, x - 0.45, bar + 0.18)
    for n, (left, _, right, _) in enumerate(strips):
        up(source if n % 2 == 0 else drain, x + (left + right) / 2, max(0.15, height - 0.15))
    return x + strips[-1][2] + 0.07 + 1.3


def resistor(x, ends):
    width, length, bends = RZ
    # The stripes and bends add up to the schematic's l along the centre line, as Magic measures it.
    stripe = (length - (2 * width + 0.18) * bends) / (bends + 1)
    cell = pcell("rppd", x, 0.8, w=um(width), l=f"{stripe:.2f}u", b=bends)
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


def trim_devices():
    rows = []
    for bit in range(5):
        rows.append((f"Mti{bit}_n", "n", f"tb{bit}", f"T{bit}", "VSS", *INVERTER["n"], 1))
        rows.append((f"Mti{bit}_p", "p", f"tb{bit}", f"T{bit}", "VDD", *INVERTER["p"], 1))
        for side in "pn":
            nets = {"T": f"T{bit}", "TB": f"tb{bit}", "DRIVE": TRIM_DRIVE[side][bit], "VCM": "VCM"}
            for key, (kind, gate, source, w) in TRIM_SWITCH.items():
                rows.append((f"Xts{side}{bit}_{key}", kind, f"bt{side}{bit}", nets[gate], nets[source], w, 0.13, 1))
    return rows


switches = SWITCHES + trim_devices()
devices = OTA + switches
pair = {row[0]: row for row in OTA}
dummy = ("dummy", "p", "VDD", "VDD", "VDD", pair["M1a"][5] / pair["M1a"][7], pair["M1a"][6], 1)
# The OTA sits at the right end, under its own capacitors, so that its high-impedance nets stay short.
SECTIONS = [
    ("p", [row for row in switches if row[1] == "p"]),
    ("n", [row for row in switches if row[1] == "n"]),
    ("p", [dummy, pair["M1a"], pair["M2a"], pair["M2b"], pair["M1b"], dummy]
     + [row for row in OTA if row[1] == "p" and not row[0].startswith(("M1", "M2"))]),
    ("n", [row for row in OTA if row[1] == "n"]),
]


def section(x, kind, rows):
    start = x
    for row in rows:
        x = mos(kind, x, *row[2:])
    if kind == "p":
        rect("nwell", start - 1.5, -2.0, x - 0.5, 6.5)
    return start, x


x = 2.0
for number, (kind, rows) in enumerate(SECTIONS):
    start, x = section(x, kind, rows)
    if number == len(SECTIONS) - 1:
        x = resistor(x + 1.0, ["OUTP", "z1"])
        x = resistor(x, ["OUTN", "z2"])
    tap_row("n" if kind == "p" else "p", start - 0.5, x - 1.0, "VDD" if kind == "p" else "VSS")
    x += 3.0

# capacitors
CHANNEL = 9.0  # bottom track


def cap(x, y, w, top_net, bottom_net, stubs):
    """A MIM with its plates brought to two stubs in the gap to its left."""
    plate = shapes_of(pcell("cmim", x, y, w=um(w), l=um(w)), "tm1")[0]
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
MAIN_PITCH = (UNIT + 1.2 + GAP, UNIT + 2.0)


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
        width = UNIT if 0 <= c < columns else 4.0
        dummy_mim(left, y0 - 6.0, width, 4.0)
        dummy_mim(left, y0 + rows * py, width, 4.0)
        if not 0 <= c < columns:
            for r in range(rows):
                dummy_mim(left, y0 + r * py, width, UNIT, 1 if c > 0 else -1)
    return x0 + columns * px + 8.0


def other_caps(x, y):
    for top_net, bottom_net, w in OTA_CAPS:
        cap(x, y, w, top_net, bottom_net, (x - 0.6 - GAP + 1.8, x - 0.6 - GAP + 2.3))
        x += w + 1.2 + GAP
    return x


TRIM_PITCH = 2.6


def trim_array(x0, y0, side):
    """Units on one TopMetal1 sheet; each bottom plate drops to its bit's Metal4 line under the column."""
    top_net = "tp" + side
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
                lines[f"bt{side}{bit}", column] = max(lines.get((f"bt{side}{bit}", column), y - 0.4), y - 0.4)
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
trim_nets = ["tpp", "tpn"] + [f"bt{side}{bit}" for side in "pn" for bit in range(5)]
nets = list(dict.fromkeys(PORTS + [net for row in devices for net in row[2:5]] +
                          ["z1", "z2", "ga1", "ga2", "ra1", "rb1", "ra2", "rb2", "bsp", "bsn", "bdp", "bdn"]))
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
    xs = [x for name, x, _ in below + above if name == net]
    y = track[net]
    left = edge - (1.1 if net == "VSS" else 0) if net in PORTS else min(xs) - 0.2
    right = max(xs + [edge + 2.0]) + 0.2
    rect("m3", left, y - 0.1, right, y + 0.1)
    if net in PORTS:
        top.shapes(layout.layer(30, 25)).insert(db.DText(net, edge + 0.2, y))
for net, x, y in below:
    rect("m2", x - 0.1, y - 0.145, x + 0.1, track[net] + 0.145)
    square("via2", x, track[net], 0.095)
for net, x, y in above:
    rect("m4", x - 0.1, track[net] - 0.145, x + 0.1, y + 0.145)
    square("via3", x, track[net], 0.095)

top.flatten(True)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"integrator1: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
