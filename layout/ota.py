import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "ota.spice")
PORTS = ["VREFS", "VFB", "VG", "ENI", "RUN", "VDD", "VSS", "BIASOK"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1_pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3_pin": (30, 2), "m3_text": (30, 25), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}

# PLACEMENT
# Rows from the bottom up. An item is a device, one of N units of a device ("XMI1/4"),
# a dummy (w, l, every terminal on the row's supply), a well tap, or the start of an
# n-well of another net. Every terminal is wired up into the channel above its row.
ROWS = [
    ("n", ["XRZ", "XRB", "XRS", "XRSR", "XRAS"]),
    ("n", ["tap", "dummy 2u 10u", "XMN3/2", "XMN4/2", "tap", "XMN5/2", "XMN7/2", "tap",
           "XMN7/2", "XMN5/2", "tap", "XMN4/2", "XMN3/2", "dummy 2u 10u", "tap"]),
    ("n", ["tap", "XMN1", "XMN2", "XMSN", "XMSU", "tap", "XMSE3", "XMNB2", "XMNB1", "tap",
           "XMN6", "XMN8", "XMG", "XMGR", "XMAG", "XMAN", "tap", "XMNS", "XMGS", "XMHZ1", "XMHC1", "tap",
           "XMLE1", "XMLR1", "XMLH1", "XMLH2", "XMLH5", "XMSD", "XMCN", "XMCC", "XMCL1", "XMCL2", "tap",
           "XMRG1", "XMBG1", "XBS1N", "XBS2N", "XBS3N", "XMSE4", "XBI1N", "tap",
           "XBN1N", "XBN2N", "XBA1N", "XBA2N", "XBA3N", "XBO1N", "XMCD", "XMAP", "tap"]),
    ("p", ["tap", "XMHD", "XMCP", "XMBP", "XMT", "XMPB", "tap", "XMPS", "XMPR", "XMAC", "XMAS",
           "well degen", "tap", "XMP2/4", "XMP2/4", "well VDD", "tap", "XMP1",
           "well degen", "XMP2/4", "XMP2/4", "tap", "well VDD", "tap", "XMSP", "tap",
           "well aw_ref", "tap", "XMAD", "well zero", "tap", "XMAW"]),
    ("p", ["tap", "dummy 5u 1u", "XMI1/4", "XMI2/4", "XMI1/4", "XMI2/4", "tap",
           "XMI2/4", "XMI1/4", "XMI2/4", "XMI1/4", "dummy 5u 1u", "tap",
           "XMP3/2", "XMP4/2", "XMP4/2", "XMP3/2", "tap", "XMD", "XMPD", "XMPB2", "XMBH", "tap"]),
    ("p", ["tap", "XMLE2", "XMLR2", "XMLH3", "XMLH4", "XMLH6", "XMRG2", "XMRG3", "XMBG2", "XMBG3", "tap",
           "XBS1P", "XBS2P", "XBS3P", "XMHZ2", "XMHC2", "XMSE1", "XMSE2", "XMSEP", "tap",
           "XBI1P", "XBN1P", "XBN2P", "XBA1P", "XBA2P", "XBA3P", "XBO1P", "tap"]),
]

# rppd drawn as straight segments joined on Metal1. A bend would simulate 0.9 um shorter than
# the extraction counts it, 3.8 % of Rz with 31 bends; each joint adds only two heads (70 Ohm).
SEGMENTS = {"XRZ": 16, "XRB": 4, "XRS": 2, "XRSR": 2, "XRAS": 8}

# Each plate lands on a track of its net through a stack at its own x in the gap
# between Cc and Cs. Plates: top is TopMetal1, bottom is Metal5.
GAP_CAPS = 6.0
CAP_TABS = [  # device, plate, x in the gap, tab height within the capacitor
    ("XCC", "top", 0.6, 0.35), ("XCC", "bottom", 1.8, 0.2),
    ("XCS", "bottom", 4.2, 0.2), ("XCS", "top", 5.4, 0.35),
    ("XCVG", "bottom", 2.6, 0.3), ("XCVG", "top", 3.4, 0.7),
]

GATE_ROOM = 0.6   # left of a MOS active: the gate contact
GAP = 0.5         # between items, at least the salicide block's 0.42 um
WELL_GAP = 4.2    # items in n-wells of two nets: 1.8 um between the wells
PITCH = 0.5       # tracks and spines
WIRE = 0.21       # M1 risers


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def microns(text):
    return float(text.rstrip("u"))


def read_schematic():
    devices = {}
    for line in open(SCHEMATIC):
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nets": plain[:-1], "model": plain[-1], **params}
    return devices


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def boxes(cell, pair, trans):
    found = set()
    for it in cell.begin_shapes_rec(layout.layer(*pair)):
        found.add(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
    return sorted(found, key=lambda b: (b.left, b.bottom))


def bbox(cell, pair):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*pair))).bbox().to_dtype(layout.dbu)


# DEVICES
# Each returns its right edge, its top and its terminals (x, y where the riser starts, net).

def place_mos(kind, w, l, ng, nets, x, y):
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    active = bbox(cell, LAYERS["activ"])
    trans = pya.DTrans(x + GATE_ROOM - active.left, y - active.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    active = active.transformed(trans)
    drain, gate, source = nets[:3]
    stripes = {round(b.center().x, 3): b for b in boxes(cell, LAYERS["m1"], trans)}
    terminals = [(xs, stripes[xs].top - 0.2, source if i % 2 == 0 else drain)
                 for i, xs in enumerate(sorted(stripes))]

    # gate bar above the active, contact on its left end
    fingers = {(b.left, b.right): b for b in boxes(cell, LAYERS["poly"], trans)}.values()
    bar = active.top + 0.18
    xg = active.left - 0.3
    box("poly", xg - 0.15, bar, max(f.right for f in fingers), bar + 0.3)
    for f in fingers:
        if f.top < bar:
            box("poly", f.left, f.top - 0.01, f.right, bar + 0.01)
    square("cont", xg, bar + 0.15, 0.08)
    terminals.append((xg, bar + 0.02, gate))
    return active.right, bar + 0.3, terminals


def place_tap(kind, net, x, y):
    cell = pcell(kind, w="1u", l="1u")
    trans = pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return x + 1.0, y + 1.0, [(x + 0.5, y + 0.7, net)]


def place_rppd(name, device, x, y):
    # straight segments in series, joined bottom and top in turn, both ends on top
    count = SEGMENTS[name]
    cell = pcell("rppd", w=device["w"], l=f"{microns(device['l']) / count:.3f}u", b=0)
    outline = cell.dbbox()
    pins = []
    for k in range(count):
        trans = pya.DTrans(x - outline.left, y - outline.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pins.append(boxes(cell, LAYERS["m1_pin"], trans))
        x += outline.width() + GAP
    for k in range(count - 1):
        end = 0 if k % 2 == 0 else -1
        low, high = pins[k][end], pins[k + 1][end]
        box("m1", low.left, low.bottom, high.right, low.top)
    first, last = pins[0][-1], pins[-1][-1]
    terminals = [(first.center().x, first.top - 0.1, device["nets"][0]),
                 (last.center().x, last.top - 0.1, device["nets"][1])]
    return x - GAP, last.top, terminals


def place_row(kind, items, devices, y, placed):
    supply = "VDD" if kind == "p" else "VSS"
    x = 0.0
    tops, terminals, wells = [y + 1.0], [], []
    well_net, well_start = supply, x
    for item in items:
        words = item.split()
        if words[0] == "well":
            wells.append((well_net, well_start, x))
            x += WELL_GAP
            well_net, well_start = words[1], x
            continue
        if words[0] == "tap":
            right, height, found = place_tap("ntap1" if kind == "p" else "ptap1", well_net, x, y)
        elif words[0] == "dummy":
            nets = [supply] * 3
            right, height, found = place_mos(kind + "mos", microns(words[1]), microns(words[2]), 1, nets, x, y)
        else:
            name, _, parts = words[0].partition("/")
            device = devices[name]
            parts = int(parts or 1)
            placed[name] = placed.get(name, 0) + 1 / parts
            if device["model"] == "rppd":
                right, height, found = place_rppd(name, device, x, y)
            else:
                ng = int(device["ng"])
                right, height, found = place_mos(kind + "mos", microns(device["w"]) / parts,
                                                 microns(device["l"]), ng // parts, device["nets"], x, y)
        tops.append(height)
        terminals += found
        x = right + GAP
    wells.append((well_net, well_start, x))
    return x, max(tops), terminals, wells


# ROWS AND CHANNELS

devices = read_schematic()
placed = {}
rows, y = [], 0.0
for kind, items in ROWS:
    right, height, terminals, wells = place_row(kind, items, devices, y, placed)
    nets = list(dict.fromkeys(net for _, _, net in terminals))
    base = height + 0.5
    tracks = {net: base + 0.25 + i * PITCH for i, net in enumerate(nets)}
    if kind == "p":
        for net, x0, x1 in wells:
            box("nwell", x0 - 1.3, y - 1.4, x1 - GAP + 1.3, height - 0.1)
    rows.append({"right": right, "terminals": terminals, "tracks": tracks, "spans": {}})
    y = base + len(nets) * PITCH + 1.2

missing = [name for name, device in devices.items()
           if device["model"] != "cap_cmim" and abs(placed.get(name, 0) - 1) > 1e-6]
assert not missing, f"placed other than once: {missing}"


def reach(row, net, x):
    low, high = row["spans"].get(net, (x, x))
    row["spans"][net] = (min(low, x), max(high, x))


for row in rows:
    for x, y0, net in row["terminals"]:
        track = row["tracks"][net]
        box("m1", x - WIRE / 2, y0, x + WIRE / 2, track + 0.145)
        square("via1", x, track, 0.095)
        reach(row, net, x)

# CAPACITORS
# Cc on the left and Cs on the right over the rows, Cvg above Cs; each plate is
# tied through a stack to the nearest track of its net.

caps = {}
x_cc = 0.0
for name, x, y0 in [("XCC", x_cc, 0.0), ("XCS", None, 0.0), ("XCVG", None, None)]:
    device = devices[name]
    cell = pcell("cmim", w=device["w"], l=device["l"])
    outline = cell.dbbox()
    if name == "XCS":
        x = caps["XCC"]["m5"].right + GAP_CAPS
    if name == "XCVG":
        x, y0 = caps["XCS"]["m5"].left, caps["XCS"]["m5"].top + 3.0
    trans = pya.DTrans(x - outline.left, y0 - outline.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    caps[name] = {"m5": bbox(cell, LAYERS["m5"]).transformed(trans),
                  "tm1": bbox(cell, LAYERS["tm1"]).transformed(trans),
                  "nets": device["nets"]}

gap_left = caps["XCC"]["m5"].right


def via_stack_m5_to_m3(x, y):
    square("via4", x, y, 0.095)
    square("m4", x, y, 0.2)
    square("via3", x, y, 0.095)
    square("m3", x, y, 0.145)


drops = []
for name, plate, offset, share in CAP_TABS:
    cap = caps[name]
    net = cap["nets"][0 if plate == "top" else 1]
    x = gap_left + offset
    y_tab = cap["m5"].bottom + share * cap["m5"].height()
    row = min((r for r in rows if net in r["tracks"]), key=lambda r: abs(r["tracks"][net] - y_tab))
    left_side = cap["m5"].left > x
    if plate == "bottom":
        edge = cap["m5"].left if left_side else cap["m5"].right
        box("m5", edge, y_tab - 0.3, x + (-0.3 if left_side else 0.3), y_tab + 0.3)
    else:
        edge = cap["tm1"].left if left_side else cap["tm1"].right
        box("tm1", edge, y_tab - 0.82, x + (-0.63 if left_side else 0.63), y_tab + 0.82)
        square("topvia1", x, y_tab, 0.21)
        square("m5", x, y_tab, 0.31)
    via_stack_m5_to_m3(x, y_tab)
    track = row["tracks"][net]
    box("m3", x - 0.1, y_tab, x + 0.1, track)
    drops.append((x, min(y_tab, track) - 0.3, max(y_tab, track) + 0.3))
    square("via2", x, track, 0.095)
    square("m3", x, track, 0.145)
    reach(row, net, x)

# SPINES
# A net on more than one row rises on a Metal3 spine near the middle of its terminals; a port
# gets at least a stub for its label. Spines that share a height keep one pitch apart.

rows_of = {}
for index, row in enumerate(rows):
    for net in row["tracks"]:
        rows_of.setdefault(net, []).append(index)
spined = [net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS]
spines = []
for net in sorted(spined, key=lambda n: -len(rows_of[n])):
    xs = sorted(x for index in rows_of[net] for x, _, n in rows[index]["terminals"] if n == net)
    ys = [rows[index]["tracks"][net] for index in rows_of[net]]
    low, high = min(ys) - 0.145, max(ys) + (1.2 if len(ys) == 1 else 0.145)
    wanted = xs[len(xs) // 2]
    for step in range(400):
        x = wanted + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
        if all(abs(x - other) >= PITCH or high < bottom or low > ceiling
               for other, bottom, ceiling in spines + drops):
            break
    spines.append((x, low, high))
    for index in rows_of[net]:
        square("via2", x, rows[index]["tracks"][net], 0.095)
        reach(rows[index], net, x)
    box("m3", x - 0.1, low, x + 0.1, high)
    if net in PORTS:
        box("m3_pin", x - 0.1, high - 1.0, x + 0.1, high)
        top.shapes(layer["m3_text"]).insert(pya.DText(net, pya.DTrans(x, high - 0.5)))

for row in rows:
    for net, (low, high) in row["spans"].items():
        track = row["tracks"][net]
        extra = max(0.2, (0.8 - (high - low)) / 2)  # 0.144 um2 at least
        box("m2", low - extra, track - 0.1, high + extra, track + 0.1)


if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
