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
# Bottom to top: the VOUT-well hv PMOS, the hv NMOS, then two lv strips (NMOS under PMOS, and PMOS
# under NMOS) that share one VDD well with the two hv sense PMOS. The transfer half and G2 sit on the
# left, the charge half, the boot shifter and G1 on the right, so that each chain runs along its rows
# and the sense inverters that cross between the halves meet in the middle. A number is a gap in um,
# used to line a stage up with its partner in the next row.
ROWS = [
    ("pmos", "VOUT", ["XG2BP", "@XS2N", "XS2P", "@XG2AN", "XG2AP", "@XL2NA", "XL2PA", "@XL2NB", "XL2PB",
                      "@XLBNB", "XLBPB", "@XLBNA", "XLBPA", "@XGXN", "XGXP", "@XGBN", "XGBP"]),
    ("nmos", "VSS", ["XG2BN", "@XS2P", "XS2N", "@XG2AP", "XG2AN", "@XL2PA", "XL2NA", "@XL2PB", "XL2NB", "XS2BN",
                     "@XLBPB", "XLBNB", "@XLBPA", "XLBNA", "@XGXP", "XGXN", "@XGBP", "XGBN", "XS1N", "XMG1", "XMA",
                     "XMB", "XMG2"]),
    ("nmos", "VSS", ["XP2N", "@XP2IP", "XP2IN", "@XP2AP", "XP2AN", "@XP2BP", "XP2BN", "XP2K", "@XM2SP", "XM2SN",
                     "@XT4P", "XT4N", "@XT7P", "XT7N", "@XS4P", "XS4N", "XS4R", "@XS4BP", "XS4BN", "@XS3P", "XS3N",
                     "@XP1P", "XP1N", "@XC7P", "XC7N", "@XC5P", "XC5N", "@XC6P", "XC6N", "@XIE1P", "XIE1N",
                     "@XC4P", "XC4N", "@XC9P", "XC9N"]),
    ("pmos", "VDD", ["XP2P", "@XP2IN", "XP2IP", "@XP2AN", "XP2AP", "@XP2BN", "XP2BP", "@XM2SN", "XM2SP",
                     "@XT4N", "XT4P", "@XT7N", "XT7P", "@XS4N", "XS4P", "@XS4BN", "XS4BP", "XS2BP", "XS1P",
                     "@XS3N", "XS3P", "XS3R", "@XP1N", "XP1P", "@XC7N", "XC7P", "@XC5N", "XC5P", "@XC6N", "XC6P",
                     "@XIE1N", "XIE1P", "@XC4N", "XC4P", "@XC9N", "XC9P"]),
    ("pmos", "VDD", ["@XT7P", "XT6Q", "@XT6N", "XT6P", "@XT1N", "XT1P", "@XT2N", "XT2P", "@XT3N", "XT3P",
                     "@XT5N", "XT5P", "@XIC2N", "XIC2P", "@XIC1N", "XIC1P", "@XC3N", "XC3P", "@XC2N", "XC2P",
                     "@XC1N", "XC1P", "@XC8N", "XC8P", "XC8Q"]),
    ("nmos", "VSS", ["@XT6Q", "XT6R", "@XT6P", "XT6N", "@XT1P", "XT1N", "XTKA", "@XT2P", "XT2N", "XTKB",
                     "@XT3P", "XT3N", "@XT5P", "XT5N", "@XIC2P", "XIC2N", "@XIC1P", "XIC1N", "@XC3P", "XC3N",
                     "XCKB", "@XC2P", "XC2N", "XCKA", "@XC1P", "XC1N", "@XC8P", "XC8N", "XC8R"]),
]

# CAPACITORS
# Slot -1 is left of the rows, slots 0 and 1 right of them. Each capacitor's bottom edge, and with it
# its bottom plate strap, sits on the named band, and its top plate strap 1.58 um above. XCB1's straps
# pass under XCB2, so XCB2 must sit above them.
CAPS = [
    ("XCB1", 1, 1),
    ("XCB2", 0, 3),
    ("XC8C", 0, 7),
    ("XT6C", -1, 8),
]
STRAP_RISE = 1.58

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


def free_column(columns, want, low, high, spacing, steps, array_right):
    for step in range(steps):
        x = round((want + (step + 1) // 2 * COLUMN * (1 if step % 2 else -1)) * 200) / 200
        if not 0.5 <= x <= array_right - 0.5:
            continue
        if not any(abs(x - cx) < spacing - 1e-6 and low <= chigh + 1 and clow <= high + 1
                   for cx, clow, chigh in columns.values()):
            return x
    return None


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
        # a free pitch on either side first, within 3 um of the pins, since neighbouring columns couple
        # more than the extra track length costs
        for spacing, steps in ((2 * COLUMN, 13), (COLUMN, 400)):
            x = free_column(columns, want, low, high, spacing, steps, array_right)
            if x is not None:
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


def cap_places(devices, band_y, array_right):
    """Each capacitor's corner and the heights of its bottom and top plate straps."""
    side = {name: float(devices[name]["w"].rstrip("u")) for name, slot, band in CAPS}
    width = {}
    for name, slot, band in CAPS:
        width[slot] = max(width.get(slot, 0.0), side[name])
    places, taken = [], {}
    for name, slot, band in CAPS:
        y = band_y[band]
        if slot < 0:
            x = -4.0 - side[name]
        else:
            x = array_right + 4.0 + sum(width[s] + 4.0 for s in width if 0 <= s < slot)
        for low, high in taken.get(slot, []):
            if y < high + 1.2 and low < y + side[name] + 1.2:
                raise RuntimeError(f"{name} overlaps another capacitor in slot {slot}")
        taken.setdefault(slot, []).append((y, y + side[name]))
        places.append((name, x, y, y, y + STRAP_RISE))
    return places


def place_rows(drawing, devices, where):
    """terminals[(band, net)] holds the x of every pin that lands on that band's tracks: band 2k is the
    gate band under row k, band 2k+1 the source and drain band over it."""
    rows, terminals, found = [], {}, {}
    for number, (kind, well, names) in enumerate(ROWS):
        x, placed, pins = TAP_GAP + 1.0, [], []
        height, previous = 0.0, None
        for name in names:
            if not isinstance(name, str):
                x += name
                continue
            if name.startswith("@"):
                x = max(x, where.get(name[1:], x))
                continue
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
            found[name] = x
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
                     "right": right + 1.0, "hv": any(devices[p[0]]["model"].startswith("sg13_hv") for p in placed)})
        for band, net, px, _ in pins:
            terminals.setdefault((band, net), []).append(px)
    return rows, terminals, found


def build(path):
    load_kit()
    devices = read_schematic()
    drawing = Drawing()

    # DEVICES IN ROWS
    # Three passes, so that a device can line up with one in a later row
    where = {}
    for attempt in range(3):
        rows, terminals, where = place_rows(drawing, devices, where)

    # Two passes: the first finds the heights, and so the bands beside each capacitor's straps
    placed = [p[0] for row in rows for p in row["placed"]] + [name for name, slot, band in CAPS]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise RuntimeError(f"devices not placed exactly once: {sorted(missing)}")
    cap_nets = {net for name, slot, band in CAPS for net in devices[name]["nets"]}
    reach = {}
    for attempt in range(2):
        columns, tracks, band_y, row_y, array_top = route(rows, terminals, cap_nets, reach)
        reach = {}
        array_right = max(row["right"] for row in rows)
        for name, cap_x, cap_y, strap_bottom, strap_top in cap_places(devices, band_y, array_right):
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
    for name, cap_x, cap_y, strap_bottom, strap_top in cap_places(devices, band_y, array_right):
        device = devices[name]
        side = float(device["w"].rstrip("u"))
        top_net, bottom_net = device["nets"]
        drawing.place(drawing.pcell("cmim", w=device["w"], l=device["l"]), cap_x, cap_y)
        left = cap_x < 0
        near = cap_x + side if left else cap_x

        # bottom plate: the strap runs into the Metal5 margin
        cx = columns[bottom_net][0]
        drawing.via45(cx, strap_bottom)
        drawing.box("Metal5", cx, strap_bottom - 0.2, near, strap_bottom + 0.2)
        column_extent[bottom_net][1] = min(column_extent[bottom_net][1], strap_bottom - 0.145)
        column_extent[bottom_net][2] = max(column_extent[bottom_net][2], strap_bottom + 0.145)

        # top plate: strap to a TopVia1 landing beside the plate, TopMetal1 into the capacitor
        cx = columns[top_net][0]
        land = near + 1.51 if left else near - 1.51
        inner = near - 1.6 if left else near + 1.6
        drawing.via45(cx, strap_top)
        drawing.box("Metal5", cx, strap_top - 0.2, land, strap_top + 0.2)
        drawing.square("Metal5", land, strap_top, 0.31)
        drawing.square("TopVia1", land, strap_top, 0.21)
        drawing.box("TopMetal1", land + (0.82 if left else -0.82), strap_top - 0.82, inner, strap_top + 0.82)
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
