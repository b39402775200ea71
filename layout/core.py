# ============================================================================
# core.py : drawn OTA, integrator networks and trim array
# ============================================================================
import json
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
# These repeat cells/ota.spice and the switches of cells/integ*_sc.spice; LVS
# holds the two together. Terminals are drain, gate, source, body.
OTA_DEVICES = {
    "xmb":  ("pmos", "IB IB VDD VDD",         2.0,  2.0, 1),
    "xm5":  ("pmos", "TAIL IB VDD VDD",       6.0,  2.0, 3),
    "xm7":  ("pmos", "OUT IB VDD VDD",        16.0, 2.0, 8),
    "xm1":  ("pmos", "MIR INN TAIL TAIL",     20.0, 1.0, 4),
    "xm2":  ("pmos", "FIRST INP TAIL TAIL",   20.0, 1.0, 4),
    "xm3":  ("nmos", "MIR MIR VSS VSS",       4.0,  8.0, 1),
    "xm4":  ("nmos", "FIRST MIR VSS VSS",     4.0,  8.0, 1),
    "xm6":  ("nmos", "OUT FIRST VSS VSS",     8.0,  3.0, 2),
}
OTA_RZ = ("FIRST", "ZERO", 0.5, 25.0)          # rppd w, l
OTA_CC = ("ZERO", "OUT", 57.7, 57.7)           # cap_cmim top, bottom, w, l
OTA_CB = ("IB", "VDD", 54.0, 54.0)

NETWORKS = {
    "integ1_sc": {
        "devices": {
            "xtop1": ("nmos", "TOP P1 VCMI VSS",       2.0, 0.13, 1),
            "xtop2": ("nmos", "TOP P2 SUM VSS",        2.0, 0.13, 1),
            "xcalp": ("pmos", "CALB CAL VDD VDD",      1.0, 0.13, 1),
            "xcaln": ("nmos", "CALB CAL VSS VSS",      0.5, 0.13, 1),
        },
        "gates": {                             # tg A B EN ENB, 8u halves
            "xbin2":  "BIN VINS P2D P2DB",
            "xb122":  "B12 V2 P2D P2DB",
            "xbd2":   "BD OUT P2D P2DB",
            "xbin1":  "BIN VCM P1D P1DB",
            "xb121":  "B12 VCM P1D P1DB",
            "xbd1":   "BD VCM P1D P1DB",
            "xpass":  "VIN VINS CALB CAL",
            "xshort": "VINS VCM CAL CALB",
        },
        "caps": {"c1i": ("SUM", "OUT"), "c1in": ("TOP", "BIN"),
                 "c12": ("TOP", "B12"), "c1d": ("TOP", "BD")},
    },
    "integ2_sc": {
        "devices": {
            "xtop2": ("nmos", "TOP P2 VCMI VSS",       2.0, 0.13, 1),
            "xtop1": ("nmos", "TOP P1 SUM VSS",        2.0, 0.13, 1),
        },
        "gates": {
            "xb212":  "B21 V1 P2D P2DB",
            "xb232":  "B23 V3 P2D P2DB",
            "xb211":  "B21 VCM P1D P1DB",
            "xb231":  "B23 VCM P1D P1DB",
        },
        "caps": {"c2i": ("SUM", "OUT"), "c21": ("TOP", "B21"), "c23": ("TOP", "B23")},
    },
    "integ3_sc": {
        "devices": {
            "xtop1": ("nmos", "TOP P1 VCMI VSS",       2.0, 0.13, 1),
            "xtop2": ("nmos", "TOP P2 SUM VSS",        2.0, 0.13, 1),
        },
        "gates": {
            "xb322":  "B32 V2 P2D P2DB",
            "xbd2":   "BD OUT P2D P2DB",
            "xb321":  "B32 VCM P1D P1DB",
            "xbd1":   "BD VCM P1D P1DB",
        },
        "caps": {"c3i": ("SUM", "OUT"), "c32": ("TOP", "B32"), "c3d": ("TOP", "BD")},
    },
}
TG_WIDTH = 8.0

PORTS = {
    "ota": "INP INN OUT IB VDD VSS",
    "integ1_sc": "VIN V2 OUT SUM CAL VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS",
    "integ2_sc": "V1 V3 OUT SUM VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS",
    "integ3_sc": "V2 OUT SUM VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS",
    "trim": "SUM VCMI VTRIM SGN B4 B3 B2 B1 B0 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS",
    "comp": "INP INN CLK Q QB VDD VSS",
}

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: (19, 0.19), 2: (29, 0.19), 3: (49, 0.19), 4: (66, 0.19), 5: (125, 0.42)}
PAD = {2: 0.4, 3: 0.4, 4: 0.4, 5: 0.62, 6: 1.64}
CONT, POLY, NWELL = 6, 5, 31
GRID = 0.005
PITCH = 0.8                                    # track and spine pitch
WIRE = 0.3                                     # track and spine width
DROP = 0.2                                     # Metal2 drop width


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Kit PCells, drawn one at a time in KLayout
# ----------------------------------------------------------------------------
def kit_cells(requests, path):
    """Runs under $PYTHON_EXE, which has the klayout module."""
    import pya
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    output = pya.Layout()
    output.dbu = 0.001
    for name, pcell, params in requests:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"core.py: the kit has no PCell {pcell}")
        output.create_cell(name).copy_tree(variant)
    output.write(path)


def device_name(kind, params):
    text = "_".join(f"{key}{params[key]}" for key in sorted(params))
    return kind + "_" + re.sub(r"[^A-Za-z0-9]", "p", text)


def load_kit_cells(requests, gdstk):
    python = os.environ.get("PYTHON_EXE")
    if not python or not os.environ.get("PDK_ROOT"):
        raise SystemExit("core.py: PYTHON_EXE and PDK_ROOT must be set")
    with tempfile.TemporaryDirectory() as folder:
        spec = os.path.join(folder, "devices.json")
        gds = os.path.join(folder, "devices.gds")
        with open(spec, "w") as handle:
            json.dump(requests, handle)
        subprocess.run([python, os.path.abspath(__file__), "--kit", spec, gds], check=True)
        library = gdstk.read_gds(gds)
    return {cell.name: cell for cell in library.cells}


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Sheet:
    """One cell: shapes, device pins, channel tracks and net spines."""

    def __init__(self, gdstk, name, kit):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.kit = kit
        self.pins = []                         # (channel, net, x, y, level)
        self.tracks = {}                       # channel -> [y of track 0, step]
        self.stubs = []                        # (net, y, x) M3 tracks built elsewhere
        self.spans = {}                        # channel -> (x0, x1) that its tracks cover
        self.spine_x = {}                      # net -> x of a spine placed by hand
        self.quiet = set()                     # nets left out of the spans

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        box = self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                   (snap(max(x0, x1)), snap(max(y0, y1))),
                                   layer=layer, datatype=datatype)
        self.cell.add(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high`, with landing pads."""
        for level in range(low, high):
            layer, size = VIA[level]
            self.square(layer, x, y, size)
        for level in range(low, high + 1):
            if level in PAD and (low < level < high or level >= 5):
                self.square(METAL[level], x, y, PAD[level])

    def place(self, name, x, y, rotation=0):
        self.cell.add(self.gdstk.Reference(self.kit[name], (snap(x), snap(y)), rotation=rotation))

    def label(self, net, x, y, level=4):
        self.rect(METAL[level], x - WIRE / 2, y - 0.5, x + WIRE / 2, y + 0.5, datatype=2)
        self.cell.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level], texttype=25))


def shapes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
# Source and drain strips are reached below the device, gates above it, each on
# its own Metal2 drop into the channel of the row.
def mos(sheet, kind, nets, width, length, fingers, x, y, below, above):
    params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
    name = device_name(kind, params)
    sheet.place(name, x, y)
    drain, gate, source, _ = nets.split()
    finger = width / fingers
    strips = shapes(sheet.kit[name], METAL[1])
    strips = sorted({(s[0], s[2]) for s in strips if s[3] - s[1] > finger / 2})
    for index, (x0, x1) in enumerate(strips):
        middle = x + (x0 + x1) / 2
        sheet.rect(METAL[1], middle - 0.105, y - 0.45, middle + 0.105, y + 0.1)
        sheet.pins.append((below, (source, drain)[index % 2], middle, y - 0.3, 1))
    gates = [s for s in shapes(sheet.kit[name], POLY) if s[3] > finger]
    for x0, _, x1, _ in sorted({(g[0], 0, g[2], 0) for g in gates}):
        middle = x + (x0 + x1) / 2
        top = y + finger
        sheet.rect(POLY, middle - 0.15, top + 0.1, middle + 0.15, top + 0.5)
        sheet.rect(POLY, x + x0, top, x + x1, top + 0.3)
        sheet.square(CONT, middle, top + 0.34, 0.16)
        sheet.rect(METAL[1], middle - 0.15, top + 0.2, middle + 0.15, top + 0.5)
        sheet.pins.append((above, gate, middle, top + 0.35, 1))
    return x + strips[-1][1] + 0.1


def tap(sheet, kind, net, height, x, y, channel):
    params = {"w": "1u" if kind == "ntap1" else "0.78u", "l": f"{height:g}u"}
    name = device_name(kind, params)
    sheet.place(name, x, y)
    width = 1.0 if kind == "ntap1" else 0.78
    sheet.pins.append((channel, net, x + width / 2, y + 0.3, 1))
    return x + width


# ----------------------------------------------------------------------------
# Rows of devices
# ----------------------------------------------------------------------------
def row_height(items):
    return max(item[3] / item[5] for item in items if item[0] == "mos")


def row_nets(items):
    below, above = [], []
    for item in items:
        if item[0] == "mos":
            drain, gate, source, _ = item[2].split()
            below += [drain, source]
            above += [gate]
        else:
            below += [item[2]]
    return sorted(set(below)), sorted(set(above))


def tap_height(item, height):
    """A tap item may carry its own height, for rows too short for its Via1."""
    return item[3] if len(item) > 3 else height


def row_requests(items):
    height = row_height(items)
    found = []
    for item in items:
        if item[0] == "mos":
            params = {"w": f"{item[3]:g}u", "l": f"{item[4]:g}u", "ng": item[5]}
            found.append((device_name(item[1], params), item[1], params))
        else:
            params = {"w": "1u" if item[1] == "ntap1" else "0.78u", "l": f"{tap_height(item, height):g}u"}
            found.append((device_name(item[1], params), item[1], params))
    return found


def rows(sheet, plan, y, starts=None, spare=None, pitches=None):
    """Stacks rows upwards from y; returns the top of the last channel.

    `starts` gives each row's left end, `spare` the tracks that a channel
    holds beyond its row's own nets, keyed as the channels are, and
    `pitches` a row's track pitch where it is not PITCH.
    """
    for number, (well, items) in enumerate(plan):
        below, above = row_nets(items)
        below = below + [None] * (spare or {}).get((number, "below"), 0)
        above = above + [None] * (spare or {}).get((number, "above"), 0)
        height = row_height(items)
        pitch = (pitches or {}).get(number, PITCH)
        y += 1.2 + pitch * (len(below) - 1) + 0.3
        channel(sheet, (number, "below"), y - 1.2, -pitch)
        channel(sheet, (number, "above"), y + height + 1.3, pitch)
        x = starts[number] if starts else 0.0
        for item in items:
            if item[0] == "mos":
                x = mos(sheet, item[1], item[2], item[3], item[4], item[5], x, y,
                        (number, "below"), (number, "above")) + 1.0
            else:
                x = tap(sheet, item[1], item[2], tap_height(item, height), x, y, (number, "below")) + 1.0
        if well:
            sheet.rect(NWELL, (starts[number] if starts else 0.0) - 0.6, y - 0.6, x - 0.4,
                       y + height + 0.6)
        y += height + 1.3 + pitch * (len(above) - 1) + 1.0
    return y


def single_fingers(name, table):
    kind, nets, width, length, count = table[name]
    return ("mos", kind, nets, width / count, length, 1)


# ----------------------------------------------------------------------------
# Channels and spines
# ----------------------------------------------------------------------------
def channel(sheet, key, y_first, step):
    sheet.tracks[key] = (y_first, step)


def wire(sheet, order, ports, x_start, pairs=()):
    """Each channel has one Metal3 track a net; a Metal4 spine a net joins them.

    Both nets of each pair in `pairs` get drops down to the further of their
    two tracks, tracks of the same span in every channel and spines of the
    same reach, so that their wiring loads match. In a channel listed in
    sheet.spans every track but a quiet net's covers the span and every such
    drop crosses the whole channel, so that mirrored drops cross the same
    tracks.
    """
    free = [net for net in order if net not in sheet.spine_x]
    x_spines = {net: x_start + PITCH * (index + len(order) - len(free)) for index, net in enumerate(free)}
    x_spines.update(sheet.spine_x)
    nets_in = {}
    for key, net, _, _, _ in sheet.pins:
        nets_in.setdefault(key, set()).add(net)
    nets_in = {key: sorted(nets, key=order.index) for key, nets in nets_in.items()}

    twins = {}
    for first, second in pairs:
        twins[first], twins[second] = second, first
    for key, nets in nets_in.items():
        lonely = [net for net in nets if net in twins and twins[net] not in nets]
        if lonely:
            raise SystemExit(f"core.py: {' '.join(lonely)} without a twin in channel {key}")

    spans = {}
    for key, net, x, y, level in sheet.pins:
        y_first, step = sheet.tracks[key]
        track = y_first + step * nets_in[key].index(net)
        far = track
        if net in twins:
            twin = y_first + step * nets_in[key].index(twins[net])
            far = max(track, twin, key=lambda end: abs(end - y))
        if key in sheet.spans and net not in sheet.quiet:
            far = y_first + step * (len(nets_in[key]) - 1)
        if level != 2:
            sheet.stack(x, y, min(level, 2), max(level, 2))
        sheet.rect(METAL[2], x - DROP / 2, min(y, far) - 0.145, x + DROP / 2, max(y, far) + 0.145)
        sheet.square(VIA[2][0], x, track, VIA[2][1])
        spans.setdefault((net, track), []).append(x)
        if key in sheet.spans and net not in sheet.quiet:
            spans[(net, track)] += list(sheet.spans[key])
    for net, track, x in sheet.stubs:
        spans.setdefault((net, track), []).append(x)

    for key, nets in nets_in.items():
        y_first, step = sheet.tracks[key]
        for net in nets:
            if net in twins and order.index(net) < order.index(twins[net]):
                track = y_first + step * nets.index(net)
                twin = y_first + step * nets.index(twins[net])
                xs = spans[(net, track)] + spans[(twins[net], twin)]
                xs += [x_spines[net], x_spines[twins[net]]]
                spans[(net, track)] = spans[(twins[net], twin)] = xs

    reach = {}
    for (net, track), xs in spans.items():
        x_spine = x_spines[net]
        sheet.rect(METAL[3], min(xs + [x_spine]) - 0.15, track - WIRE / 2,
                   max(xs + [x_spine]) + 0.15, track + WIRE / 2)
        sheet.square(VIA[3][0], x_spine, track, VIA[3][1])
        low, high = reach.get(net, (track, track))
        reach[net] = (min(low, track), max(high, track))
    for net, twin in twins.items():
        reach[net] = (min(reach[net][0], reach[twin][0]), max(reach[net][1], reach[twin][1]))
    middle = sum(sum(span) for span in reach.values()) / (2 * len(reach))
    for net, x_spine in x_spines.items():
        low, high = reach.get(net, (middle, middle))
        sheet.rect(METAL[4], x_spine - WIRE / 2, low - 0.6, x_spine + WIRE / 2, high + 0.6)
        if net in ports:
            sheet.label(net, x_spine, high)


# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
# The input pair is split into single fingers, placed A B B A in a well of its
# own tied to TAIL; the mirror halves sit side by side in one orientation.
def ota_plan():
    pair = OTA_DEVICES["xm1"][4]
    halves_1 = [single_fingers("xm1", OTA_DEVICES)] * pair
    halves_2 = [single_fingers("xm2", OTA_DEVICES)] * pair
    centroid = halves_1[:pair // 2] + halves_2 + halves_1[pair // 2:]
    return [
        (False, [("tap", "ptap1", "VSS"), ("mos",) + OTA_DEVICES["xm3"], ("mos",) + OTA_DEVICES["xm4"],
                 ("mos",) + OTA_DEVICES["xm6"], ("tap", "ptap1", "VSS")]),
        (True, [("tap", "ntap1", "TAIL")] + centroid + [("tap", "ntap1", "TAIL")]),
        (True, [("tap", "ntap1", "VDD"), ("mos",) + OTA_DEVICES["xmb"], ("mos",) + OTA_DEVICES["xm5"],
                ("mos",) + OTA_DEVICES["xm7"], ("tap", "ntap1", "VDD")]),
    ]


def ota_requests():
    found = [request for _, items in ota_plan() for request in row_requests(items)]
    found.append(rppd_request())
    found.append(cmim_request(OTA_CC[2], OTA_CC[3]))
    found.append(cmim_request(OTA_CB[2], OTA_CB[3]))
    return found


def rppd_request():
    params = {"w": f"{OTA_RZ[2]:g}u", "l": f"{OTA_RZ[3]:g}u"}
    return (device_name("rppd", params), "rppd", params)


def cmim_request(width, length):
    params = {"w": f"{width:g}u", "l": f"{length:g}u"}
    return (device_name("cmim", params), "cmim", params)


def draw_ota(sheet):
    y = rows(sheet, ota_plan(), 0.0)

    # nulling resistor, turned to lie along the rows
    # The PCell's contact heads lie 0.13 to 0.43 um beyond each end of the body.
    first, zero, _, length = OTA_RZ
    y += 2.5
    sheet.place(rppd_request()[0], length + 0.43, y, rotation=math.pi / 2)
    channel(sheet, "rz", y - 1.5, -PITCH)
    sheet.pins.append(("rz", first, 0.15, y + 0.25, 1))
    sheet.pins.append(("rz", zero, length + 0.71, y + 0.25, 1))

    # Miller capacitor and bias line filter, side by side
    y += 9.7
    channel(sheet, "cc", y - 5.0, -PITCH)
    mim(sheet, OTA_CC, 0.0, y)
    mim(sheet, OTA_CB, OTA_CC[2] + 4.0, y)


def mim(sheet, device, x, y):
    top, bottom, width, length = device
    sheet.place(cmim_request(width, length)[0], x, y)
    sheet.rect(METAL[5], x + 1.5, y - 1.6, x + 3.5, y - 0.6)
    sheet.pins.append(("cc", bottom, x + 2.5, y - 1.1, 5))
    sheet.rect(METAL[6], x + 6.0, y - 3.2, x + 7.64, y + 1.0)
    sheet.pins.append(("cc", top, x + 6.82, y - 2.4, 6))


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# These repeat cells/comp.spice. Every pair of the latch is placed mirrored
# about one centre line, the right-hand device with drain and source swapped.
# The two devices on that line are drawn as two fingers, source outside, so
# that they are symmetric too; LVS merges the fingers.
COMP_DEVICES = {
    "xd1n":  ("nmos", "d1 CLK VSS VSS",       0.3,  2.0,  1),
    "xd1p":  ("pmos", "d1 CLK VDD VDD",       0.6,  2.0,  1),
    "xd2n":  ("nmos", "d2 d1 VSS VSS",        0.3,  2.0,  1),
    "xd2p":  ("pmos", "d2 d1 VDD VDD",        0.6,  2.0,  1),
    "xd3n":  ("nmos", "d3 d2 VSS VSS",        0.3,  2.0,  1),
    "xd3p":  ("pmos", "d3 d2 VDD VDD",        0.6,  2.0,  1),
    "xd4n":  ("nmos", "clkd d3 VSS VSS",      0.3,  2.0,  1),
    "xd4p":  ("pmos", "clkd d3 VDD VDD",      0.6,  2.0,  1),
    "xt1p":  ("pmos", "t1 CLK VDD VDD",       0.6,  1.0,  1),
    "xt2p":  ("pmos", "track clkd t1 VDD",    0.6,  1.0,  1),
    "xt1n":  ("nmos", "track CLK VSS VSS",    0.15, 1.0,  1),
    "xt2n":  ("nmos", "track clkd VSS VSS",   0.15, 1.0,  1),
    "xhn":   ("nmos", "hold track VSS VSS",   0.15, 1.0,  1),
    "xhp":   ("pmos", "hold track VDD VDD",   0.3,  1.0,  1),
    "xe1n":  ("nmos", "e1 clkd VSS VSS",      0.15, 10.0, 1),
    "xe1p":  ("pmos", "e1 clkd VDD VDD",      0.3,  10.0, 1),
    "xe2n":  ("nmos", "e2 e1 VSS VSS",        0.15, 10.0, 1),
    "xe2p":  ("pmos", "e2 e1 VDD VDD",        0.3,  10.0, 1),
    "xe3n":  ("nmos", "e3 e2 VSS VSS",        0.15, 10.0, 1),
    "xe3p":  ("pmos", "e3 e2 VDD VDD",        0.3,  10.0, 1),
    "xe4n":  ("nmos", "e4 e3 VSS VSS",        0.15, 10.0, 1),
    "xe4p":  ("pmos", "e4 e3 VDD VDD",        0.3,  10.0, 1),
    "xe5n":  ("nmos", "e5 e4 VSS VSS",        0.15, 10.0, 1),
    "xe5p":  ("pmos", "e5 e4 VDD VDD",        0.3,  10.0, 1),
    "xe6n":  ("nmos", "e6 e5 VSS VSS",        0.15, 10.0, 1),
    "xe6p":  ("pmos", "e6 e5 VDD VDD",        0.3,  10.0, 1),
    "xe7n":  ("nmos", "endb e6 VSS VSS",      0.15, 10.0, 1),
    "xe7p":  ("pmos", "endb e6 VDD VDD",      0.3,  10.0, 1),
    "xf1p":  ("pmos", "fireb CLK VDD VDD",    1.0,  0.13, 1),
    "xf2p":  ("pmos", "fireb clkd VDD VDD",   1.0,  0.13, 1),
    "xf3p":  ("pmos", "fireb endb VDD VDD",   1.0,  0.13, 1),
    "xf1n":  ("nmos", "fireb CLK f1 VSS",     1.5,  0.13, 1),
    "xf2n":  ("nmos", "f1 clkd f2 VSS",       1.5,  0.13, 1),
    "xf3n":  ("nmos", "f2 endb VSS VSS",      1.5,  0.13, 1),
    "xg1p":  ("pmos", "rstb CLK VDD VDD",     1.0,  0.13, 1),
    "xg2p":  ("pmos", "rstb endb VDD VDD",    1.0,  0.13, 1),
    "xg1n":  ("nmos", "rstb CLK g1 VSS",      1.0,  0.13, 1),
    "xg2n":  ("nmos", "g1 endb VSS VSS",      1.0,  0.13, 1),
    "xsnp":  ("nmos", "INP track gp VSS",     0.3,  0.13, 1),
    "xspp":  ("pmos", "INP hold gp VDD",      0.5,  0.13, 1),
    "xsnn":  ("nmos", "INN track gn VSS",     0.3,  0.13, 1),
    "xspn":  ("pmos", "INN hold gn VDD",      0.5,  0.13, 1),
    "xtail": ("pmos", "tail fireb VDD VDD",   0.5,  2.0,  2),
    "xinp":  ("pmos", "dp gp tail VDD",       32.0, 1.0,  8),
    "xinn":  ("pmos", "dn gn tail VDD",       32.0, 1.0,  8),
    "xlpp":  ("pmos", "xp xn dp VDD",         4.0,  1.0,  1),
    "xlpn":  ("pmos", "xn xp dn VDD",         4.0,  1.0,  1),
    "xlnp":  ("nmos", "xp xn VSS VSS",        1.0,  4.0,  1),
    "xlnn":  ("nmos", "xn xp VSS VSS",        1.0,  4.0,  1),
    "xrt":   ("nmos", "tail fireb VSS VSS",   1.0,  0.13, 2),
    "xrdp":  ("nmos", "dp rstb VSS VSS",      0.5,  0.13, 1),
    "xrdn":  ("nmos", "dn rstb VSS VSS",      0.5,  0.13, 1),
    "xrxp":  ("nmos", "xp rstb VSS VSS",      0.5,  0.13, 1),
    "xrxn":  ("nmos", "xn rstb VSS VSS",      0.5,  0.13, 1),
    "xsn":   ("nmos", "sb xn VSS VSS",        0.5,  0.13, 1),
    "xsp":   ("pmos", "sb xn VDD VDD",        1.0,  0.13, 1),
    "xrn":   ("nmos", "rb xp VSS VSS",        0.5,  0.13, 1),
    "xrp":   ("pmos", "rb xp VDD VDD",        1.0,  0.13, 1),
    "xq1p":  ("pmos", "Q sb VDD VDD",         1.0,  0.13, 1),
    "xq2p":  ("pmos", "Q QB VDD VDD",         1.0,  0.13, 1),
    "xq1n":  ("nmos", "Q sb q1 VSS",          1.0,  0.13, 1),
    "xq2n":  ("nmos", "q1 QB VSS VSS",        1.0,  0.13, 1),
    "xqb1p": ("pmos", "QB rb VDD VDD",        1.0,  0.13, 1),
    "xqb2p": ("pmos", "QB Q VDD VDD",         1.0,  0.13, 1),
    "xqb1n": ("nmos", "QB rb qb1 VSS",        1.0,  0.13, 1),
    "xqb2n": ("nmos", "qb1 Q VSS VSS",        1.0,  0.13, 1),
}
COMP_CAPS = {"xcp": ("gp", "VSS"), "xcn": ("gn", "VSS")}
COMP_CAP_SIZE = 16.0
COMP_DUMMY = ("mos", "pmos", "VDD VDD VDD VDD", 4.0, 1.0, 1)
TAP_HEIGHT = 1.0                               # least tap beside rows of narrow devices

# Each pair is (left, right) about the centre line; the centre device has no twin.
COMP_LATCH_N = (["xsnp", "xqb2n", "xqb1n", "xrn", "xrdp", "xrxp", "xlnp"], "xrt",
                ["xlnn", "xrxn", "xrdn", "xsn", "xq1n", "xq2n", "xsnn"])
COMP_LATCH_P = (["xspp", "xqb2p", "xqb1p", "xrp", "xlpp"], "xtail",
                ["xlpn", "xsp", "xq1p", "xq2p", "xspn"])
# A tie (None) follows every second 10 um device, to keep every diffusion
# within the 20 um of rules LU.a and LU.b.
COMP_TIMING = [
    ["xd1n", "xd2n", "xd3n", "xd4n", "xe1n", "xe2n", None, "xe3n", "xe4n", None,
     "xe5n", "xe6n", None, "xe7n"],
    ["xd1p", "xd2p", "xd3p", "xd4p", "xe1p", "xe2p", None, "xe3p", "xe4p", None,
     "xe5p", "xe6p", None, "xe7p"],
    ["xt1n", "xt2n", "xhn", "xf1n", "xf2n", "xf3n", "xg1n", "xg2n"],
    ["xt1p", "xt2p", "xhp", "xf1p", "xf2p", "xf3p", "xg1p", "xg2p"],
]
COMP_PAIRS = [("gp", "gn"), ("dp", "dn"), ("xp", "xn"), ("rb", "sb"), ("qb1", "q1"), ("QB", "Q")]
COMP_QUIET = ("INP", "INN")                    # kept short, off every swinging net


def comp_item(name, mirrored=False):
    kind, nets, width, length, count = COMP_DEVICES[name]
    if mirrored:
        drain, gate, source, body = nets.split()
        nets = f"{source} {gate} {drain} {body}"
    return ("mos", kind, nets, width, length, count)


def comp_pair():
    """Fingers of xinp (A) and xinn (B), A B B A B A A B repeated.

    The row is in common centroid, and its mirror image about the centre
    line swaps A and B, so that dp and dn see mirrored surroundings.
    """
    count = COMP_DEVICES["xinp"][4]
    return [("xinp", "xinn")[bin(index % 8).count("1") % 2] for index in range(2 * count)]


def comp_finger(name, mirrored):
    kind, nets, width, length, count = comp_item(name, mirrored)[1:]
    return ("mos", kind, nets, width / count, length, 1)


def comp_row(left, centre, right):
    items = [comp_item(name) for name in left]
    items += [comp_item(centre)] if centre else []
    return items + [comp_item(name, True) for name in right]


def with_taps(items, well):
    kind, net = ("ntap1", "VDD") if well else ("ptap1", "VSS")
    height = None if row_height([item for item in items if item]) >= TAP_HEIGHT else TAP_HEIGHT
    tap_item = ("tap", kind, net) + ((height,) if height else ())
    return (well, [item or tap_item for item in [None] + items + [None]])


def comp_plan():
    fingers = comp_pair()
    half = len(fingers) // 2
    pair = [comp_finger(name, index >= half) for index, name in enumerate(fingers)]
    pair = [COMP_DUMMY] + pair[:half] + [None] + pair[half:]
    plan = [with_taps([name and comp_item(name) for name in names], kind_well)
            for names, kind_well in zip(COMP_TIMING, (False, True, False, True))]
    plan.append(with_taps(comp_row(*COMP_LATCH_N), False))
    plan.append(with_taps(comp_row(*COMP_LATCH_P), True))
    plan.append(with_taps(pair + [COMP_DUMMY], True))   # a tie in the middle, for LU.a
    return plan


def comp_requests():
    found = [request for _, items in comp_plan() for request in row_requests(items)]
    found.append(cmim_request(COMP_CAP_SIZE, COMP_CAP_SIZE))
    return found


def row_width(sheet, items):
    """Width of a row as `rows` draws it, from the kit cells' strips."""
    x = 0.0
    for item in items:
        if item[0] == "mos":
            params = {"w": f"{item[3]:g}u", "l": f"{item[4]:g}u", "ng": item[5]}
            strips = shapes(sheet.kit[device_name(item[1], params)], METAL[1])
            x += max(s[2] for s in strips if s[3] - s[1] > item[3] / item[5] / 2) + 0.1 + 1.0
        else:
            x += (1.0 if item[1] == "ntap1" else 0.78) + 1.0
    return x - 1.0


# The capacitors sit in one row between two rows of dummies, a dummy at each
# side, with every plate of a dummy on VSS.
COMP_CAP_GRID = [["VSS", "VSS", "VSS", "VSS"], ["VSS", "gp", "gn", "VSS"], ["VSS", "VSS", "VSS", "VSS"]]
MATCHED_PITCH = 1.6                            # tracks of the latch and pair rows
CAP_PITCH_X = 19.0
CAP_PITCH_Y = 25.0


def comp_mim(sheet, top, x, y, key, mirrored):
    """A unit with its Metal5 and TopMetal1 pins dropped into the channel below."""
    size = COMP_CAP_SIZE
    sheet.place(cmim_request(size, size)[0], x, y)

    def across(offset):
        return x + size - offset if mirrored else x + offset

    sheet.rect(METAL[5], across(1.5), y - 1.6, across(3.5), y - 0.6)
    sheet.pins.append((key, "VSS", across(2.5), y - 1.1, 5))
    sheet.rect(METAL[6], across(6.0), y - 3.2, across(7.64), y + 1.0)
    sheet.pins.append((key, top, across(6.82), y - 2.4, 6))


def draw_comp(sheet):
    plan = comp_plan()
    widths = [row_width(sheet, items) for _, items in plan]
    centre = snap(max(widths) / 2)
    matched = range(len(plan) - 3, len(plan))
    guards = {}
    for number in matched:
        for side, nets in zip(("below", "above"), row_nets(plan[number][1])):
            guards[(number, side)] = [net for net in ("VSS", "VDD") if net not in nets]
    # The timing rows start at the left, next to their spines.
    starts = [0.0 if number < matched[0] else snap(centre - width / 2)
              for number, width in enumerate(widths)]
    y = rows(sheet, plan, 0.0, starts=starts,
             spare={key: len(nets) for key, nets in guards.items()},
             pitches={number: MATCHED_PITCH for number in matched})

    columns = len(COMP_CAP_GRID[0])
    for number, nets in enumerate(COMP_CAP_GRID):
        y_cap = y + 8.0 + number * CAP_PITCH_Y
        channel(sheet, ("caps", number), y_cap - 5.0, -PITCH)
        for column, net in enumerate(nets):
            x_cap = centre + (column - columns / 2) * CAP_PITCH_X + (CAP_PITCH_X - COMP_CAP_SIZE) / 2
            comp_mim(sheet, net, x_cap, y_cap, ("caps", number), 2 * column >= columns)

    # spines of the twins, mirrored just beyond the widest matched row
    # The twins nest outwards from gp and gn. The inputs get spines of their
    # own further out, since a spine beside QB or Q kicked the input by more
    # than 1 mV at each decision, and an input track across the other half
    # loaded its drops.
    reach = max(widths[number] for number in matched) / 2 + 1.0
    nested = COMP_PAIRS
    for depth, (left, right) in enumerate(nested):
        sheet.spine_x[left] = snap(centre - reach - PITCH * depth)
        sheet.spine_x[right] = snap(centre + reach + PITCH * depth)
    outside = reach + PITCH * len(nested) + 10.0
    sheet.spine_x[COMP_QUIET[0]] = snap(centre - outside)
    sheet.spine_x[COMP_QUIET[1]] = snap(centre + outside)
    sheet.quiet = set(COMP_QUIET)

    # supply guards and spans
    # Every matched channel gets a VSS and a VDD track, first and last of the
    # nested twins, so that the outer twins see a quiet track on either side.
    # Its tracks all cover one span about the centre line, past the outermost
    # spines, so that the twins' spines cross the same tracks.
    for number in range(len(COMP_CAP_GRID)):
        guards[("caps", number)] = [net for net in ("VSS", "VDD") if net not in COMP_CAP_GRID[number]]
    keys = [(number, side) for number in matched for side in ("below", "above")]
    keys += [("caps", number) for number in range(len(COMP_CAP_GRID))]
    for key in keys:
        for net in guards.get(key, []):
            offset = reach - 0.5 - PITCH * ("VSS", "VDD").index(net)
            for x in (centre - offset, centre + offset):
                sheet.pins.append((key, net, x, sheet.tracks[key][0], 2))
        extent = max([reach + PITCH * len(nested)] + [abs(pin[2] - centre) for pin in sheet.pins if pin[0] == key])
        sheet.spans[key] = (centre - extent, centre + extent)


# ----------------------------------------------------------------------------
# Switched-capacitor networks
# ----------------------------------------------------------------------------
def read_caps(network):
    """Unit sizes of each capacitor, from the generated cells/caps.spice."""
    units, name = {}, None
    with open(os.path.join(ROOT, "cells", "caps.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                name = words[1]
                units[name] = []
            elif name and words and words[0].startswith("x"):
                size = dict(word.split("=") for word in words[4:])
                units[name].append((float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))))
    missing = [name for name in network["caps"] if not units.get(name)]
    if missing:
        raise SystemExit(f"core.py: cells/caps.spice has no {' '.join(missing)}")
    return {name: units[name] for name in network["caps"]}


def integrating(network):
    return next(name for name, nets in network["caps"].items() if nets == ("SUM", "OUT"))


def sc_plan(network):
    nmos, pmos = [("tap", "ptap1", "VSS")], [("tap", "ntap1", "VDD")]
    for device in network["devices"].values():
        (nmos if device[0] == "nmos" else pmos).append(("mos",) + device)
    for nets in network["gates"].values():
        a, b, enable, enable_bar = nets.split()
        nmos.append(("mos", "nmos", f"{a} {enable} {b} VSS", TG_WIDTH, 0.13, 1))
        pmos.append(("mos", "pmos", f"{a} {enable_bar} {b} VDD", TG_WIDTH, 0.13, 1))
    return [(False, nmos + [("tap", "ptap1", "VSS")]), (True, pmos + [("tap", "ntap1", "VDD")])]


ARRAY_ROWS = 9                                 # rows inside the dummy ring
UNIT_GAP = 1.74                                # beyond the widest unit, for the bottom plates
ARRAY_TRACK = 1.1                              # bottom-plate track pitch under a row
OUT_OFFSET = 2.0                               # integrating capacitor's Metal4 column beside the top-plate drop


def unit_pitch(caps):
    widest = max(max(size) for units in caps.values() for size in units)
    return math.ceil(round((widest + UNIT_GAP) * 10, 6)) / 10


def array_plan(caps, network):
    """Slots of a common-centroid array: (row, column) -> (capacitor, (w, l)).

    Columns carry one top plate each, SUM or TOP, placed in mirrored pairs.
    Units are dealt in pairs of slots mirrored through the centre, from the
    centre outwards, so that spare slots join the ring of dummies.
    """
    held = integrating(network)
    top_caps = [name for name in network["caps"] if name != held]
    sum_columns = -(-len(caps[held]) // ARRAY_ROWS)
    top_columns = -(-sum(len(caps[name]) for name in top_caps) // ARRAY_ROWS)
    columns = sum_columns + top_columns
    if columns % 2 == 0:
        top_columns += 1
        columns += 1
    half = columns // 2
    picks = [round((k + 1) * half / (sum_columns // 2 + 1)) - 1 for k in range(sum_columns // 2)]
    sum_set = set(picks) | {columns - 1 - c for c in picks}
    if sum_columns % 2:
        sum_set.add(half)

    def mirror(slot):
        return (ARRAY_ROWS - 1 - slot[0], columns - 1 - slot[1])

    def pairs(cols):
        slots = [(r, c) for r in range(ARRAY_ROWS) for c in range(columns) if c in cols]
        seen, found, centre = set(), [], None
        for slot in slots:
            if slot in seen:
                continue
            seen |= {slot, mirror(slot)}
            if slot == mirror(slot):
                centre = slot
            else:
                found.append((slot, mirror(slot)))
        found.sort(key=lambda pair: (abs(2 * pair[0][0] + 1 - ARRAY_ROWS), abs(2 * pair[0][1] + 1 - columns)))
        return found, centre

    def deal(groups, found, centre):
        """Deals pairs in turn to the group furthest behind its share."""
        slots = {}
        queue = {name: list(units) for name, units in groups.items()}
        if centre is not None:
            odd = [name for name in queue if len(queue[name]) % 2]
            name = odd[0] if odd else "dummy"
            slots[centre] = (name, queue[name].pop() if odd else None)
        total = {name: max(len(units) // 2, 1) for name, units in queue.items()}
        for pair in found:
            live = [name for name in queue if queue[name]]
            name = max(live, key=lambda n: len(queue[n]) / total[n]) if live else None
            for slot in pair:
                slots[slot] = (name, queue[name].pop(0)) if name and queue[name] else ("dummy", None)
        return slots

    slots = {}
    found, centre = pairs(sum_set)
    slots.update(deal({held: caps[held]}, found, centre))
    found, centre = pairs(set(range(columns)) - sum_set)
    slots.update(deal({name: caps[name] for name in top_caps}, found, centre))
    placed = {name: sum(1 for value in slots.values() if value[0] == name) for name in network["caps"]}
    for name in network["caps"]:
        if placed[name] != len(caps[name]):
            raise SystemExit(f"core.py: {name} has {len(caps[name])} units and {placed[name]} were placed")
    return slots, columns, sum_set


def draw_array(sheet, caps, network, y0):
    slots, columns, sum_set = array_plan(caps, network)
    held = integrating(network)
    unit = caps[held][0]
    pitch = unit_pitch(caps)
    column_net = ["VSS"] + ["SUM" if c in sum_set else "TOP" for c in range(columns)] + ["VSS"]
    grid_rows, grid_columns = ARRAY_ROWS + 2, columns + 2
    y_base = y0 + 5.0
    top = y_base + grid_rows * pitch

    for row in range(grid_rows):
        y_centre = y_base + (row + 0.5) * pitch
        cells = []
        for column in range(grid_columns):
            inner = (row - 1, column - 1)
            name, size = slots.get(inner, ("dummy", None))
            bottom = network["caps"][name][1] if name in network["caps"] else column_net[column]
            cells.append((column, name, size or unit, bottom))
        nets = sorted({cell[3] for cell in cells if cell[1] != held})
        for column, name, (width, length), bottom in cells:
            x_centre = (column + 0.5) * pitch
            sheet.place(cmim_request(width, length)[0], x_centre - width / 2, y_centre - length / 2)
            if name == held:
                sheet.stack(x_centre + OUT_OFFSET, y_centre, 4, 5)
                continue
            track = y_centre + ARRAY_TRACK * (nets.index(bottom) - (len(nets) - 1) / 2)
            sheet.stack(x_centre, track, 3, 5)
            sheet.stubs.append((bottom, track, x_centre))

    # top-plate straps, one net a column, down to Metal2 beyond the array
    channel(sheet, "array_below", y0 + 1.0, -PITCH)
    channel(sheet, "array_above", top + 3.5, PITCH)
    for column in range(grid_columns):
        x_centre = (column + 0.5) * pitch
        net = column_net[column]
        if net == "SUM":
            sheet.rect(METAL[6], x_centre - 0.82, y_base + 1.0, x_centre + 0.82, top + 2.0)
            sheet.pins.append(("array_above", net, x_centre, top + 1.6, 6))
            x_out = x_centre + OUT_OFFSET
            sheet.rect(METAL[4], x_out - WIRE / 2, y_base + pitch, x_out + WIRE / 2, top + 1.8)
            sheet.pins.append(("array_above", "OUT", x_out, top + 1.6, 4))
        else:
            sheet.rect(METAL[6], x_centre - 0.82, y_base - 2.0, x_centre + 0.82, top - 1.0)
            sheet.pins.append(("array_below", net, x_centre, y_base - 1.6, 6))


def sc_requests(caps, network):
    found = [request for _, items in sc_plan(network) for request in row_requests(items)]
    sizes = {size for units in caps.values() for size in units}
    found += [cmim_request(*size) for size in sorted(sizes)]
    return found


def draw_sc(sheet, caps, network):
    y = rows(sheet, sc_plan(network), 0.0)
    draw_array(sheet, caps, network, y + 1.5)


# ----------------------------------------------------------------------------
# Trim array
# ----------------------------------------------------------------------------
# These repeat the devices of cells/trim.spice; LVS holds the two together.
TRIM_DEVICES = {
    "xtop1": ("nmos", "TOP P1 VCMI VSS",       0.5,  0.13, 1),
    "xtop2": ("nmos", "TOP P2 SUM VSS",        0.5,  0.13, 1),
    "xupp":  ("pmos", "UP P2DB VTRIM VDD",     1.0,  0.13, 1),
    "xupn":  ("nmos", "UP P1D VSS VSS",        0.5,  0.13, 1),
    "xdnp":  ("pmos", "DN P1DB VTRIM VDD",     1.0,  0.13, 1),
    "xdnn":  ("nmos", "DN P2D VSS VSS",        0.5,  0.13, 1),
    "xsgnp": ("pmos", "SGNB SGN VDD VDD",      0.75, 0.13, 1),
    "xsgnn": ("nmos", "SGNB SGN VSS VSS",      0.5,  0.13, 1),
    "xsupn": ("nmos", "LINE SGNB UP VSS",      1.0,  0.13, 1),
    "xsupp": ("pmos", "LINE SGN UP VDD",       1.0,  0.13, 1),
    "xsdnn": ("nmos", "LINE SGN DN VSS",       1.0,  0.13, 1),
    "xsdnp": ("pmos", "LINE SGNB DN VDD",      1.0,  0.13, 1),
}
TRIM_BITS = {"B4": 16, "B3": 8, "B2": 4, "B1": 2, "B0": 1}
for _bit in TRIM_BITS:
    TRIM_DEVICES.update({
        f"xn{_bit.lower()}p": ("pmos", f"N{_bit} {_bit} VDD VDD",         0.75, 0.13, 1),
        f"xn{_bit.lower()}n": ("nmos", f"N{_bit} {_bit} VSS VSS",         0.5,  0.13, 1),
        f"xl{_bit.lower()}n": ("nmos", f"BOT{_bit} {_bit} LINE VSS",      0.5,  0.13, 1),
        f"xl{_bit.lower()}p": ("pmos", f"BOT{_bit} N{_bit} LINE VDD",     0.5,  0.13, 1),
        f"xz{_bit.lower()}":  ("nmos", f"BOT{_bit} N{_bit} VSS VSS",      0.5,  0.13, 1),
    })
TRIM_UNIT = (1.145, 1.145)
TRIM_ROWS, TRIM_COLUMNS = 5, 7                 # inside the dummy ring
TRIM_PITCH = 4.8                               # 2.4 um between bottom plates, against their coupling to TOP
TRIM_TRACK = 0.6                               # bottom-plate track pitch under a row


def trim_pairs():
    """Slot pairs mirrored through the centre slot, nearest the centre first."""
    def mirror(slot):
        return (TRIM_ROWS - 1 - slot[0], TRIM_COLUMNS - 1 - slot[1])

    centre = (TRIM_ROWS // 2, TRIM_COLUMNS // 2)
    seen, pairs = {centre}, []
    for slot in [(r, c) for r in range(TRIM_ROWS) for c in range(TRIM_COLUMNS)]:
        if slot not in seen:
            seen |= {slot, mirror(slot)}
            pairs.append((slot, mirror(slot)))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2,
                                 abs(pair[0][0] - centre[0]), pair[0]))
    return centre, pairs


def trim_exposure(slot, spares):
    """Sides of a slot that face a dummy whose plates are both on TOP."""
    row, column = slot
    count = 0
    for near in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
        if near[0] in (-1, TRIM_ROWS) or near in spares:
            count += 1
    return count


def trim_plan():
    """Slots of the trim array: (row, column) -> bit or "dummy".

    Every bit takes whole pairs of slots mirrored through the centre, so its
    centroid is the centre slot, which holds B0's single unit. The spare
    pairs are the corners. A unit beside the ring's top or bottom row or a
    spare faces a plate on TOP and gains coupling from its bottom plate, so
    the pairs are dealt by how many such sides they have: each bit's count
    of those sides is kept close to the sum of the bits below it, which
    keeps that coupling out of the steps at the major carries. Within a
    count, the nearer pairs go to the lower bits.
    """
    centre, pairs = trim_pairs()
    bits = sorted(TRIM_BITS, key=TRIM_BITS.get)
    if TRIM_BITS[bits[0]] != 1 or any(TRIM_BITS[bit] % 2 for bit in bits[1:]):
        raise SystemExit("core.py: the trim array needs one odd unit, for its centre")
    needed = sum(TRIM_BITS[bit] // 2 for bit in bits[1:])
    if needed > len(pairs):
        raise SystemExit("core.py: the trim array has too few slots")
    spare = pairs[needed:]
    spares = {slot for pair in spare for slot in pair}
    classes = {}
    for pair in pairs[:needed]:
        classes.setdefault(sum(trim_exposure(slot, spares) for slot in pair), []).append(pair)
    levels = sorted(classes)

    def splits(total, room):
        """Ways to take `total` pairs from the classes with `room` left in each."""
        if len(room) == 1:
            return [(total,)] if total <= room[0] else []
        return [(n,) + rest for n in range(min(total, room[0]) + 1) for rest in splits(total - n, room[1:])]

    best = None
    room = tuple(len(classes[level]) for level in levels)

    def search(index, room, taken):
        nonlocal best
        if index == len(bits):
            exposure = [trim_exposure(centre, spares)] + [sum(n * level for n, level in zip(split, levels))
                                                          for split in taken]
            steps = [abs(exposure[k] - sum(exposure[:k])) for k in range(1, len(exposure))]
            score = (max(steps), sum(steps))
            if best is None or score < best[0]:
                best = (score, taken)
            return
        for split in splits(TRIM_BITS[bits[index]] // 2, room):
            search(index + 1, tuple(r - n for r, n in zip(room, split)), taken + [split])

    search(1, room, [])
    slots = {centre: bits[0]}
    queues = {level: iter(classes[level]) for level in levels}
    for bit, split in zip(bits[1:], best[1]):
        for level, count in zip(levels, split):
            for _ in range(count):
                for slot in next(queues[level]):
                    slots[slot] = bit
    for slot in spares:
        slots[slot] = "dummy"
    return slots


def trim_row_plan():
    nmos = [("tap", "ptap1", "VSS")]
    pmos = [("tap", "ntap1", "VDD")]
    for name, device in TRIM_DEVICES.items():
        if name.startswith("xtop"):
            continue
        (nmos if device[0] == "nmos" else pmos).append(("mos",) + device)
    # The switches' row is too short for the tap's Via1 ends.
    switches = [("tap", "ptap1", "VSS", 1.0), ("mos",) + TRIM_DEVICES["xtop1"], ("mos",) + TRIM_DEVICES["xtop2"],
                ("tap", "ptap1", "VSS", 1.0)]
    return [(False, nmos + [("tap", "ptap1", "VSS")]), (True, pmos + [("tap", "ntap1", "VDD")]), (False, switches)]


def trim_requests():
    found = [request for _, items in trim_row_plan() for request in row_requests(items)]
    found.append(cmim_request(*TRIM_UNIT))
    return found


def draw_trim_array(sheet, y0):
    """Units inside a ring of dummies; TOP straps on the columns, bottom plates on Metal3 tracks.

    The ring's side columns have both plates on VSS. Its top and bottom
    rows, and the spare slots, sit under the TOP straps, so both of their
    plates are on TOP. Every dummy is tied on Metal5, to the strap's via at
    the end of its column or to the ring beside it, so that only the bits
    have tracks and TOP runs on no track under the array.
    """
    slots = trim_plan()
    width, length = TRIM_UNIT
    grid_rows, grid_columns = TRIM_ROWS + 2, TRIM_COLUMNS + 2
    y_base = y0 + 5.0
    top = y_base + grid_rows * TRIM_PITCH
    column_net = ["VSS"] + ["TOP"] * TRIM_COLUMNS + ["VSS"]
    y_low, y_high = y_base - 1.6, top + 1.6

    def centre(row, column):
        return (column + 0.5) * TRIM_PITCH, y_base + (row + 0.5) * TRIM_PITCH

    # units and bottom plates
    for row in range(grid_rows):
        names = [slots.get((row - 1, column - 1), "dummy") for column in range(grid_columns)]
        nets = sorted({"BOT" + name for name in names if name in TRIM_BITS})
        for column, name in enumerate(names):
            x_centre, y_centre = centre(row, column)
            sheet.place(cmim_request(width, length)[0], x_centre - width / 2, y_centre - length / 2)
            if name in TRIM_BITS:
                track = y_centre + TRIM_TRACK * (nets.index("BOT" + name) - (len(nets) - 1) / 2)
                sheet.stack(x_centre, track, 3, 5)
                sheet.stubs.append(("BOT" + name, track, x_centre))
            elif column in (0, grid_columns - 1) or row in (0, grid_rows - 1):
                y_end = y_low if 2 * row < grid_rows else y_high
                sheet.rect(METAL[5], x_centre - 0.31, min(y_centre, y_end), x_centre + 0.31, max(y_centre, y_end))
            else:
                y_ring = centre(0 if 2 * row < grid_rows else grid_rows - 1, column)[1]
                sheet.rect(METAL[5], x_centre - 0.31, min(y_centre, y_ring), x_centre + 0.31, max(y_centre, y_ring))

                # The row's tracks pass under a spare, whose bottom plate is
                # on TOP, so a Metal4 sheet on VSS is laid between them.
                x_side = centre(row, 0 if 2 * column < grid_columns else grid_columns - 1)[0]
                sheet.rect(METAL[4], min(x_side - 0.31, x_centre - 1.2), y_centre - 1.2,
                           max(x_side + 0.31, x_centre + 1.2), y_centre + 1.2)
                sheet.stack(x_side, y_centre, 4, 5)

    # top-plate straps, one net a column, down to Metal2 below the array
    channel(sheet, "array_below", y0 + 1.0, -PITCH)
    for column in range(grid_columns):
        x_centre = (column + 0.5) * TRIM_PITCH
        sheet.rect(METAL[6], x_centre - 0.82, y_low - 0.4, x_centre + 0.82, y_high + 0.4)
        sheet.stack(x_centre, y_high, 5, 6)
        sheet.pins.append(("array_below", column_net[column], x_centre, y_low, 6))


def draw_trim(sheet):
    y = rows(sheet, trim_row_plan(), 0.0)
    draw_trim_array(sheet, y + 1.5)


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
SPINES = {
    "ota": "ZERO OUT FIRST MIR TAIL INP INN IB VDD VSS",
    "integ1_sc": "SUM VSS OUT TOP BIN B12 BD VINS VCM V2 VIN CALB CAL VCMI "
                 "P1 P2 P1D P1DB P2D P2DB VDD P1B P2B",
    "integ2_sc": "SUM VSS OUT TOP B21 B23 VCM V1 V3 VCMI P1 P2 P1D P1DB P2D P2DB VDD P1B P2B",
    "integ3_sc": "SUM VSS OUT TOP B32 BD VCM V2 VCMI P1 P2 P1D P1DB P2D P2DB VDD P1B P2B",
    "trim": "BOTB4 BOTB3 BOTB2 BOTB1 BOTB0 LINE UP DN NB4 NB3 NB2 NB1 NB0 SGNB B4 B3 B2 B1 B0 SGN "
            "VTRIM P1D P2D P1DB P2DB VDD P1B P2B P1 P2 SUM VCMI VSS TOP",
    "comp": "INP INN VSS QB qb1 rb xp dp gp tail fireb gn dn xn sb q1 Q VDD rstb track hold "
            "CLK clkd d1 d2 d3 t1 e1 e2 e3 e4 e5 e6 endb f1 f2 g1",
}
# The comparator's twins are nested about gp and gn, so that every net of a
# pair has its twin's neighbours on the tracks beside it.
PAIRS = {"comp": COMP_PAIRS}
PICTURE = [(31, "#d8d8a0"), (1, "#40a040"), (5, "#d04040"), (8, "#4060d0"), (10, "#a060c0"),
           (30, "#40b0b0"), (50, "#c08040"), (67, "#909090"), (36, "#f0c0c0"), (126, "#e0a020")]


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=(5, 5), dpi=120)
    for layer, colour in PICTURE:
        polygons = [p.points for p in cell.get_polygons(layer=layer, datatype=0)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name} (layout/core.py)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    import gdstk

    caps = {name: read_caps(network) for name, network in NETWORKS.items()}
    requests = {request[0]: request for request in ota_requests() + comp_requests()}
    for name, network in NETWORKS.items():
        requests.update({request[0]: request for request in sc_requests(caps[name], network)})
    requests.update({request[0]: request for request in trim_requests()})
    kit = load_kit_cells(list(requests.values()), gdstk)

    draws = [("ota", draw_ota), ("comp", draw_comp)]
    for name, network in NETWORKS.items():
        draws.append((name, lambda sheet, name=name, network=network: draw_sc(sheet, caps[name], network)))
    draws.append(("trim", draw_trim))

    os.makedirs(os.path.join(ROOT, "build", "layout"), exist_ok=True)
    for name, draw in draws:
        sheet = Sheet(gdstk, name, kit)
        draw(sheet)
        order = SPINES[name].split()
        wire(sheet, order, PORTS[name].split(), -2.0 - PITCH * len(order), PAIRS.get(name, ()))
        library = gdstk.Library(name)
        library.add(sheet.cell, *sheet.cell.dependencies(True))
        library.write_gds(os.path.join(ROOT, "build", "layout", f"{name}.gds"))
        picture(sheet.cell, os.path.join(ROOT, "doc", f"layout_{name}.png"))
        print(f"core.py: wrote build/layout/{name}.gds and doc/layout_{name}.png")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--kit":
        with open(sys.argv[2]) as handle:
            kit_cells(json.load(handle), sys.argv[3])
    else:
        main()
