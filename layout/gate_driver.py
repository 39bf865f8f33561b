import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/gate_driver.spice"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PORTS = ["PCLK", "ENI", "RUN", "VOUT", "VDD", "VSS", "P1", "P2B", "G1", "G2"]

# FLOORPLAN
# Bottom to top: the VOUT-well hv PMOS with the G2 and GB drivers by the port edge, the hv NMOS,
# then the lv logic. The two lv PMOS rows share the VDD well with the two hv sense PMOS.
ROWS = [
    ("pmos", "VOUT", ["XGBP", "XGXP", "XLBPA", "XLBPB", "XS2P", "XL2PA", "XL2PB", "XG2AP", "XG2BP"]),
    ("nmos", "VSS", ["XMG1", "XMA", "XMB", "XMG2", "XGBN", "XGXN", "XLBNA", "XLBNB", "XS1N", "XS2N",
                     "XS2BN", "XL2NA", "XL2NB", "XG2AN", "XG2BN"]),
    ("nmos", "VSS", ["XP1N", "XP2N", "XP2IN", "XP2AN", "XP2BN", "XP2K", "XM2SN", "XC7N", "XC5N", "XC6N",
                     "XC4N", "XC9N", "XC8N", "XC8R", "XIE1N", "XT4N", "XT7N", "XT6N", "XT6R"]),
    ("pmos", "VDD", ["XP1P", "XP2P", "XP2IP", "XP2AP", "XP2BP", "XM2SP", "XC7P", "XC5P", "XC6P", "XC4P",
                     "XC9P", "XC8P", "XC8Q", "XIE1P", "XT4P", "XT7P", "XT6P", "XT6Q"]),
    ("pmos", "VDD", ["XS1P", "XS2BP", "XS3P", "XS3R", "XS4P", "XS4BP", "XIC1P", "XIC2P", "XT5P", "XT1P",
                     "XT2P", "XT3P", "XC1P", "XC2P", "XC3P"]),
    ("nmos", "VSS", ["XS3N", "XS4N", "XS4R", "XS4BN", "XIC1N", "XIC2N", "XT1N", "XT2N", "XT3N", "XT5N",
                     "XTKA", "XTKB", "XC1N", "XC2N", "XC3N", "XCKA", "XCKB"]),
]
# Boot capacitors right of the rows, bottom up; each plate is fed by a Metal5 strap from its net's column
CAPS = ["XCB1", "XT6C", "XC8C", "XCB2"]

GAP = 0.6           # Activ to Activ in a row
TAP_GAP = 1.5       # tap to the row's end device
TRACK = 0.42        # Metal3 track pitch
COLUMN = 0.5        # Metal4 column pitch
WIDE = 0.2          # Metal2 to Metal4 wire width


def um(value):
    return int(round(value * 200)) * 5


def load_kit():
    if db.Library.library_by_name("SG13_dev") is None:
        sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401


def read_schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or not line.startswith("X") or "cparasitic" in fields:
            continue
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        if "cap_cmim" in fields:
            devices[fields[0]] = {"model": "cap_cmim", "nets": fields[1:3], **params}
        else:
            devices[fields[0]] = {"model": fields[5], "nets": fields[1:5], **params}
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gate_driver")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text, half=0.1):
        number = LAYERS[layer][0]
        for datatype in (2, 25):
            self.top.shapes(self.layout.layer(number, datatype)).insert(db.Text(text, um(x), um(y)))
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def shapes_of(self, cell, layer):
        found = {(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in cell.shapes(self.index[layer]).each())}
        return sorted(db.Box(*b) for b in found)

    # VIAS
    def via12(self, x, y):
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square("Via1", x, y, 0.095)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via23(self, x, y):
        self.square("Via2", x, y, 0.095)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box("Metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via34(self, x, y):
        self.square("Via3", x, y, 0.095)
        self.box("Metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box("Metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via45(self, x, y):
        self.square("Via4", x, y, 0.095)
        self.box("Metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box("Metal5", x - 0.145, y - 0.2, x + 0.145, y + 0.2)


def mos_cell(drawing, device):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    return drawing.pcell(kind[device["model"]], w=device["w"], l=device["l"], ng=device["ng"])


def route(rows, terminals, cap_nets, reach):
    # COLUMNS
    # One Metal4 column per net that spans bands. Ports run to the bottom edge (band -1); a
    # capacitor's net reaches the band beside its strap.
    bands = 2 * len(rows)
    array_right = max(row["right"] for row in rows)
    spans = {}
    for band, net in terminals:
        low, high = spans.get(net, (band, band))
        spans[net] = (min(low, band), max(high, band))
    for net in list(spans):
        low, high = spans[net]
        if net in PORTS:
            low = -1
        for band in reach.get(net, []):
            low, high = min(low, band), max(high, band)
        spans[net] = (low, high)
    columns = {}
    for net in sorted(spans, key=lambda n: -(spans[n][1] - spans[n][0])):
        low, high = spans[net]
        if low == high:
            continue
        xs = [x for (band, n), found in terminals.items() if n == net for x in found]
        want = sum(xs) / len(xs)
        for step in range(400):
            x = round((want + (step + 1) // 2 * COLUMN * (1 if step % 2 else -1)) * 200) / 200
            if not 0.5 <= x <= array_right - 0.5:
                continue
            clash = any(abs(x - cx) < COLUMN - 1e-6 and low <= chigh + 1 and clow <= high + 1
                        for cx, clow, chigh in columns.values())
            if not clash:
                columns[net] = (x, low, high)
                break
        else:
            raise RuntimeError(f"no column for {net}")

    # TRACKS
    # Left-edge packing of each band's nets onto Metal3 tracks
    tracks = {}
    depth = [0] * bands
    for band in range(bands):
        spans_here = []
        for (b, net), xs in terminals.items():
            if b != band:
                continue
            xs = list(xs)
            if net in columns:
                xs.append(columns[net][0])
            spans_here.append((min(xs), max(xs), net))
        ends = []
        for low, high, net in sorted(spans_here):
            for k, end in enumerate(ends):
                if end + 0.7 <= low:
                    ends[k] = high
                    tracks[(band, net)] = (k, low, high)
                    break
            else:
                ends.append(high)
                tracks[(band, net)] = (len(ends) - 1, low, high)
        depth[band] = len(ends)

    # HEIGHTS
    # band 2k under row k, row k, band 2k+1 over it
    y = 2.0
    band_y, row_y = [0.0] * bands, [0.0] * len(ROWS)
    for number, row in enumerate(rows):
        band_y[2 * number] = y + 0.3
        y += depth[2 * number] * TRACK + 1.2
        row_y[number] = y
        y += row["height"] + 0.6
        band_y[2 * number + 1] = y + 0.3
        y += depth[2 * number + 1] * TRACK + 0.6
        if number + 1 < len(rows) and rows[number + 1]["kind"] != row["kind"]:
            y += 1.0
    array_top = y + 1.0
    return columns, tracks, band_y, row_y, array_top


def cap_places(devices, bottom):
    """Each capacitor's corner and the heights of its bottom and top plate straps, stacked from the bottom row."""
    places, y = [], bottom
    for name in CAPS:
        side = float(devices[name]["w"].rstrip("u"))
        middle = y + side / 2
        places.append((name, y, middle - min(2.0, side / 2), middle))
        y += side + 1.2 + 3.0
    return places


def build(path):
    load_kit()
    devices = read_schematic()
    drawing = Drawing()

    # DEVICES IN ROWS
    # terminals[(band, net)] holds the x of every pin that lands on that band's tracks: band 2k is the
    # gate band under row k, band 2k+1 the source and drain band over it
    rows, terminals = [], {}
    for number, (kind, well, names) in enumerate(ROWS):
        x, placed, pins = TAP_GAP + 1.0, [], []
        height, previous = 0.0, None
        for name in names:
            device = devices[name]
            hv = device["model"].startswith("sg13_hv")
            if previous is not None and hv != previous:
                x += 2.0
            previous = hv
            cell = mos_cell(drawing, device)
            strips = [b for b in drawing.shapes_of(cell, "Metal1") if b.bottom == 0]
            gates = drawing.shapes_of(cell, "GatPoly")
            activ = cell.bbox_per_layer(drawing.index["Activ"])
            drain, gate, source = device["nets"][:3]
            placed.append((name, cell, x, strips, gates, activ))
            for k, strip in enumerate(strips):
                pins.append((2 * number + 1, source if k % 2 == 0 else drain, x + strip.center().x / 1000, activ.top / 1000))
            for poly in gates:
                pins.append((2 * number, gate, x + poly.center().x / 1000, None))
            height = max(height, activ.top / 1000)
            x += activ.width() / 1000 + GAP
        right = x - GAP + TAP_GAP
        taps = [0.0, right]
        for tap in taps:
            pins.append((2 * number + 1, well, tap + 0.5, 1.0))
        rows.append({"kind": kind, "well": well, "placed": placed, "taps": taps, "height": max(height, 1.0),
                     "right": right + 1.0, "hv": any(devices[n]["model"].startswith("sg13_hv") for n in names)})
        for band, net, px, _ in pins:
            terminals.setdefault((band, net), []).append(px)

    # Two passes: the first finds the heights, and so the bands beside each capacitor's straps
    cap_nets = {net for name in CAPS for net in devices[name]["nets"]}
    reach = {}
    for attempt in range(2):
        columns, tracks, band_y, row_y, array_top = route(rows, terminals, cap_nets, reach)
        reach = {}
        for name, cap_y, strap_bottom, strap_top in cap_places(devices, row_y[0]):
            for net, strap in zip(devices[name]["nets"], (strap_top, strap_bottom)):
                band = min(range(len(band_y)), key=lambda b: abs(band_y[b] - strap))
                reach.setdefault(net, []).append(band)
    array_right = max(row["right"] for row in rows)

    def track_y(band, net):
        return band_y[band] + tracks[(band, net)][0] * TRACK

    # DRAW ROWS
    for number, row in enumerate(rows):
        y0 = row_y[number]
        for name, cell, x, strips, gates, activ in row["placed"]:
            drawing.place(cell, x, y0)
            drain, gate, source = devices[name]["nets"][:3]
            top = activ.top / 1000
            for k, strip in enumerate(strips):
                sx = x + strip.center().x / 1000
                net = source if k % 2 == 0 else drain
                vy = y0 + top + 0.095
                drawing.via12(sx, vy)
                drawing.box("Metal1", sx - 0.08, y0 + top - 0.1, sx + 0.08, vy)
                ty = track_y(2 * number + 1, net)
                drawing.box("Metal2", sx - WIDE / 2, vy - 0.145, sx + WIDE / 2, ty + 0.145)
                drawing.via23(sx, ty)
            for poly in gates:
                gx = x + poly.center().x / 1000
                half = max(poly.width() / 2000, 0.15)
                drawing.box("GatPoly", gx - poly.width() / 2000, y0 - 0.3, gx + poly.width() / 2000, y0 - 0.1)
                drawing.box("GatPoly", gx - half, y0 - 0.62, gx + half, y0 - 0.3)
                drawing.square("Cont", gx, y0 - 0.46, 0.08)
                drawing.via12(gx, y0 - 0.46)
                drawing.box("Metal1", gx - 0.15, y0 - 0.62, gx + 0.15, y0 - 0.3)
                ty = track_y(2 * number, gate)
                drawing.box("Metal2", gx - WIDE / 2, ty - 0.145, gx + WIDE / 2, y0 - 0.46 + 0.145)
                drawing.via23(gx, ty)
        for tap in row["taps"]:
            if row["kind"] == "nmos":
                drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), tap, y0)
            else:
                drawing.place(drawing.pcell("ntap1", w="1u", l="1u"), tap, y0)
            drawing.via12(tap + 0.5, y0 + 0.5)
            ty = track_y(2 * number + 1, row["well"])
            drawing.box("Metal2", tap + 0.4, y0 + 0.355, tap + 0.6, ty + 0.145)
            drawing.via23(tap + 0.5, ty)

        # WELLS AND IMPLANTS
        low, high = y0 - 1.0, y0 + row["height"] + 1.0
        first = row["placed"][0][2]
        last = row["placed"][-1][2] + row["placed"][-1][5].width() / 1000
        if row["kind"] == "pmos":
            drawing.box("pSD", first - 0.4, y0 - 0.7, last + 0.4, y0 + row["height"] + 0.45)
        if row["hv"]:
            hv = [(x, x + a.width() / 1000) for n, c, x, s, g, a in row["placed"] if devices[n]["model"].startswith("sg13_hv")]
            if len(hv) == len(row["placed"]):
                drawing.box("TGO", -0.8, low, row["right"] + 0.8, high)
            else:
                drawing.box("TGO", min(h[0] for h in hv) - 0.8, low, max(h[1] for h in hv) + 0.8, high)
        row["well_box"] = (-0.8, low, row["right"] + 0.8, high)

    # One NWell over rows of one well net, channels between them included
    wells = {}
    for row in rows:
        if row["kind"] == "pmos":
            x0, y0, x1, y1 = row["well_box"]
            old = wells.get(row["well"], (x0, y0, x1, y1))
            wells[row["well"]] = (min(old[0], x0), min(old[1], y0), max(old[2], x1), max(old[3], y1))
    for box in wells.values():
        drawing.box("NWell", *box)

    # TRACKS AND COLUMNS
    for (band, net), (k, low, high) in tracks.items():
        ty = track_y(band, net)
        stretch = max(0.0, 0.4 - (high - low) / 2 - 0.145)
        drawing.box("Metal3", low - 0.145 - stretch, ty - 0.1, high + 0.145 + stretch, ty + 0.1)
    column_extent = {}
    for net, (cx, low, high) in columns.items():
        ys = [track_y(b, net) for b in range(low, high + 1) if (b, net) in tracks]
        for b in range(max(low, 0), high + 1):
            if (b, net) in tracks:
                drawing.via34(cx, track_y(b, net))
        bottom = 0.0 if low < 0 else min(ys)
        column_extent[net] = [cx, bottom, max(ys)]

    # CAPACITORS
    cap_x = array_right + 4.0
    for name, cap_y, strap_bottom, strap_top in cap_places(devices, row_y[0]):
        device = devices[name]
        top_net, bottom_net = device["nets"]
        drawing.place(drawing.pcell("cmim", w=device["w"], l=device["l"]), cap_x, cap_y)

        # bottom plate: the strap runs into the Metal5 margin
        cx = columns[bottom_net][0]
        drawing.via45(cx, strap_bottom)
        drawing.box("Metal5", cx - 0.145, strap_bottom - 0.2, cap_x, strap_bottom + 0.2)
        column_extent[bottom_net][1] = min(column_extent[bottom_net][1], strap_bottom - 0.145)
        column_extent[bottom_net][2] = max(column_extent[bottom_net][2], strap_bottom + 0.145)

        # top plate: strap to a TopVia1 landing left of the plate, TopMetal1 into the capacitor
        cx = columns[top_net][0]
        land = cap_x - 0.6 - 0.6 - 0.31
        drawing.via45(cx, strap_top)
        drawing.box("Metal5", cx - 0.145, strap_top - 0.2, land + 0.31, strap_top + 0.2)
        drawing.square("Metal5", land, strap_top, 0.31)
        drawing.square("TopVia1", land, strap_top, 0.21)
        drawing.box("TopMetal1", land - 0.82, strap_top - 0.82, cap_x + 1.6, strap_top + 0.82)
        column_extent[top_net][1] = min(column_extent[top_net][1], strap_top - 0.145)
        column_extent[top_net][2] = max(column_extent[top_net][2], strap_top + 0.145)

    for net, (cx, bottom, top) in column_extent.items():
        drawing.box("Metal4", cx - WIDE / 2, bottom, cx + WIDE / 2, top)

    # PORTS
    for net in PORTS:
        cx, bottom, top = column_extent[net]
        drawing.label("Metal4", cx, bottom + 0.3, net)

    print(f"gate_driver: rows {array_right:.1f} x {array_top:.1f} um, {len(tracks)} track pieces, {len(columns)} columns")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gate_driver.gds")
