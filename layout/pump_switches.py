import math
import os
import sys

import pya

if pya.Library.library_by_name("SG13_dev") is None:
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
NWELL, PSD, THICKOX = (31, 0), (14, 0), (44, 0)

# CUTS
# size, space, enclosure by the metal below and above, with a little margin on the kit's rules
CUT = {
    VIA1: (0.19, 0.29, 0.06), VIA2: (0.19, 0.29, 0.06), VIA3: (0.19, 0.29, 0.06), VIA4: (0.19, 0.29, 0.06),
    TOPVIA1: (0.42, 0.42, 0.45), TOPVIA2: (0.9, 1.06, 0.55),
}
BELOW = {VIA1: METAL1, VIA2: METAL2, VIA3: METAL3, VIA4: METAL4, TOPVIA1: METAL5, TOPVIA2: TOPMETAL1}
ABOVE = {VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5, TOPVIA1: TOPMETAL1, TOPVIA2: TOPMETAL2}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pump_switches")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    return (x0, y0, x1, y1)


def overlap(first, second):
    x0, y0 = max(first[0], second[0]), max(first[1], second[1])
    x1, y1 = min(first[2], second[2]), min(first[3], second[3])
    return (x0, y0, x1, y1) if x1 > x0 and y1 > y0 else None


def count(extent, size, space, margin):
    # A thin band takes one row of cuts with the side enclosure only; its ends give the endcap.
    if extent - 2 * margin < size:
        margin = (extent - size) / 2
    if margin < 0.02:
        raise ValueError(f"no room for a cut in {extent:.3f} um")
    return math.floor((extent - 2 * margin + space) / (size + space) + 1e-6)


def cuts(via, area, margin=None):
    """Fill an area with an array of cuts, centred on it."""
    size, space, enclosure = CUT[via]
    margin = enclosure if margin is None else margin
    x0, y0, x1, y1 = area
    pitch = size + space
    columns, rows = count(x1 - x0, size, space, margin), count(y1 - y0, size, space, margin)
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(via, x, y, x + size, y + size)


def join(via, lower, upper):
    """Cuts where a shape on the metal below a via layer crosses one on the metal above."""
    cuts(via, overlap(lower, upper))


def stack(first, last, area):
    """The same area on every metal from first to last, with cuts between them."""
    vias = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
    metals = [BELOW[via] for via in vias] + [TOPMETAL2]
    for metal in metals[metals.index(first):metals.index(last) + 1]:
        box(metal, *area)
    for via in vias[metals.index(first):metals.index(last)]:
        cuts(via, area)


def label(layer, name, x, y):
    box((layer[0], 2), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(name, x, y))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# TRANSISTORS
class Mos:
    """A kit MOS with its strips sorted onto two Metal2 bands and its gates tied by a poly bar."""

    def __init__(self, name, x, y, nets, lower, gate_side="bottom", **params):
        cell = pcell(name, x, y, **params)
        active = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
        strips = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layout.layer(*METAL1)).each()})
        fingers = sorted({(round(shape.dbox.left, 3), round(shape.dbox.right, 3))
                          for shape in cell.shapes(layout.layer(*GATPOLY)).each()})
        self.x0, self.x1, self.y0 = x, x + active.right, y
        height = active.height()
        self.top = y + height
        upper = nets[1] if lower == nets[0] else nets[0]
        self.bands = {
            lower: (x + strips[0] - 0.15, y + 0.05, x + strips[-1] + 0.15, y + height / 2 - 0.2),
            upper: (x + strips[0] - 0.15, y + height / 2 + 0.2, x + strips[-1] + 0.15, y + height - 0.05),
        }

        # source and drain strips onto their bands
        for index, strip in enumerate(strips):
            _, y0, _, y1 = self.bands[nets[index % 2]]
            pad = box(METAL1, x + strip - 0.145, y0, x + strip + 0.145, y1)
            cuts(VIA1, pad, 0.05)
        for band in self.bands.values():
            box(METAL2, *band)

        # gate bar with its contacts
        if gate_side == "bottom":
            bar = (y - 0.78, y - 0.18)
        else:
            bar = (y + height + 0.18, y + height + 0.78)
        middle = (bar[0] + bar[1]) / 2
        box(GATPOLY, x + fingers[0][0] - 0.15, bar[0], x + fingers[-1][1] + 0.15, bar[1])
        centres = [x + (left + right) / 2 for left, right in fingers]
        for centre in centres:
            box(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
            box(VIA1, centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        box(METAL1, centres[0] - 0.18, middle - 0.18, centres[-1] + 0.18, middle + 0.18)
        self.gate = (centres[0] - 0.18, middle - 0.18, centres[-1] + 0.18, middle + 0.18)
        self.gate_top = bar[1]

    def gate_strip(self, left=0.0, right=0.0):
        x0, y0, x1, y1 = self.gate
        self.gate = box(METAL2, x0 - left, y0, x1 + right, y1)
        return self.gate

    def band(self, net, left=0.0, right=0.0):
        x0, y0, x1, y1 = self.bands[net]
        self.bands[net] = box(METAL2, x0 - left, y0, x1 + right, y1)
        return self.bands[net]


def tap(name, x, y, length, net=None):
    pcell(name, x, y, w="1u", l=f"{length}u")
    return (x + 0.08, y + 0.16, x + 0.92, y + length - 0.16)


def strap(net, x0, x1, y0, y1, *targets, layer=METAL3, via=VIA2):
    """A Metal3 strap, joined by cuts to the Metal2 shapes that it serves."""
    shape = box(layer, x0, y0, x1, y1)
    for target in targets:
        join(via, target, shape)
    return shape


# FLOORPLAN
# Pins and gate straps at the bottom edge, Metal4 rails, one row of devices, the via stacks to the
# capacitors, and the capacitors above: XCD to the left over MPP and M4, Cfly to the right over the switches.
Y_DEVICES = 21.0
Y_STACK = (28.0, 36.0)
Y_CAPS = 42.0
VSS_RAIL = box(METAL4, 2.0, 3.0, 256.0, 9.0)
VDD_RAIL = box(METAL4, 2.0, 11.0, 256.0, 17.0)
yd = Y_DEVICES

# PASS DEVICE AND M4 IN THE VDD WELL
mpp = Mos("pmos", 131.0, yd, ("VDD", "VDRV"), "VDD", w="40u", l="0.2u", ng="40")
m4 = Mos("pmos", 159.5, yd, ("VDRV", "CB"), "VDRV", w="100u", l="0.13u", ng="20")
tap_a = tap("ntap1", 128.0, yd, 5)
tap_b = tap("ntap1", 156.5, yd, 5)
box(NWELL, 127.5, yd - 0.4, 170.5, yd + 5.4)
for device in (mpp, m4):
    box(PSD, device.x0 - 0.18, device.gate[1] - 0.3, device.x1 + 0.18, device.top + 0.3)

# CHARGE SWITCHES
m3 = Mos("nmos", 173.0, yd, ("VSS", "CB"), "VSS", w="40u", l="0.13u", ng="10")
m1 = Mos("nmosHV", 184.0, yd, ("CT", "VDD"), "VDD", w="100u", l="0.45u", ng="20")
box(THICKOX, 183.73, yd - 1.2, 201.17, yd + 5.52)
ptaps = [tap("ptap1", x, yd, 5) for x in (180.0, 203.0, 247.0)]

# TRANSFER SWITCH AND ITS WELL SWITCHES IN WELL NW
m2 = Mos("pmosHV", 208.0, yd, ("CT", "VOUT"), "VOUT", w="100u", l="0.4u", ng="20")
mw1 = Mos("pmosHV", 228.0, yd, ("CT", "NW"), "NW", w="2u", l="0.4u", ng="1")
mw2 = Mos("pmosHV", 236.0, yd, ("VOUT", "NW"), "NW", gate_side="top", w="2u", l="0.4u", ng="1")
tap_left = tap("ntap1", 205.5, yd, 5)
tap_right = tap("ntap1", 243.0, yd, 5)
box(NWELL, 205.26, yd - 0.62, 244.24, yd + 5.62)
box(THICKOX, 207.38, yd - 1.2, 237.7, yd + 5.62)
for device in (m2, mw1, mw2):
    box(PSD, device.x0 - 0.4, device.y0 - 0.4, device.x1 + 0.4, device.top + 0.4)
    box(PSD, device.gate[0] - 0.2, device.gate[1] - 0.2, device.gate[2] + 0.2, device.gate[3] + 0.2)

# CT DISCHARGE
md = Mos("nmosHV", 250.0, yd, ("VSS", "CT"), "VSS", w="1u", l="0.45u", ng="1")
box(THICKOX, 249.73, yd - 1.2, 251.4, yd + 1.52)

# GATE STRAPS TO THE PINS
pins = {
    "VG": strap("VG", 143.0, 146.0, 0.0, yd - 0.3, mpp.gate_strip()),
    "P2B": strap("P2B", 159.5, 170.0, 0.0, yd - 0.3, m4.gate_strip()),
    "P1": strap("P1", 176.0, 178.4, 0.0, yd - 0.3, m3.gate_strip()),
    "G1": strap("G1", 195.6, 200.9, 0.0, yd - 0.3, m1.gate_strip()),
    "G2": strap("G2", 208.0, 214.0, 0.0, yd - 0.3, m2.gate_strip()),
    "ENB": strap("ENB", 252.5, 254.5, 0.0, yd - 0.3, md.gate_strip(right=3.2)),
}

# VOUT
# M2's drain band runs on to catch MW1's gate; MW2's source leaves by its own strap.
vout_m2 = strap("VOUT", 214.6, 226.5, 0.0, m2.bands["VOUT"][3], m2.band("VOUT", right=2.6), mw1.gate_strip(left=3.0))
vout_mw2 = strap("VOUT", 235.5, 237.6, 0.0, mw2.bands["VOUT"][3], mw2.bands["VOUT"])
pins["VOUT"] = box(METAL3, 214.6, 0.0, 237.6, 2.0)

# WELL NW
# MW1 and MW2 drains and the right tap share one band; the left tap joins it on Metal4.
nw_band = box(METAL2, mw1.bands["NW"][0], mw1.bands["NW"][1], tap_right[2], mw1.bands["NW"][3])
join(VIA1, tap_right, nw_band)
nw_bridge = box(METAL4, tap_left[0] - 0.2, yd + 2.5, tap_right[2] + 0.2, yd + 4.0)
for tie in (tap_left, tap_right):
    pad = (tie[0] - 0.2, yd + 2.4, tie[2] + 0.2, yd + 4.1)
    join(VIA1, tie, pad)
    stack(METAL2, METAL3, pad)
    join(VIA3, pad, nw_bridge)

# VSS
# MD's source band runs on to the tap beside it.
md.band("VSS", left=3.3)
vss = [strap("VSS", 173.0, 175.4, VSS_RAIL[1], m3.bands["VSS"][3], m3.bands["VSS"])]
for tie in ptaps:
    pad = box(METAL2, tie[0], tie[1], tie[2], tie[3])
    join(VIA1, tie, pad)
    vss.append(strap("VSS", tie[0] - 0.38, tie[2] + 0.38, VSS_RAIL[1], tie[3], pad))
for shape in vss:
    join(VIA3, shape, VSS_RAIL)

# VDD
# MPP's and M1's VDD straps are over 10 um wide and sit 0.4 um (the bands' gap) below their device's
# VDRV or CT strap, which is wide too; so each runs at most 9.5 um beside it (M3.f: 0.6 um space
# between wide lines over a run of more than 10 um).
vdd = [
    strap("VDD", 127.4, mpp.x0 + 9.5, VDD_RAIL[1], mpp.bands["VDD"][3], mpp.bands["VDD"]),
    strap("VDD", m1.x0, m1.x0 + 9.5, VDD_RAIL[1], m1.bands["VDD"][3], m1.bands["VDD"]),
]
for tie in (tap_a, tap_b):
    pad = box(METAL2, tie[0], tie[1], tie[2], tie[3])
    join(VIA1, tie, pad)
    # the left tap's strap lands on MPP's, which takes it to the rail
    bottom = VDD_RAIL[3] if tie is tap_a else VDD_RAIL[1]
    shape = strap("VDD", tie[0] - 0.48, tie[2] + 0.58, bottom, tie[3], pad)
    if tie is tap_b:
        vdd.append(shape)
for shape in vdd:
    join(VIA3, shape, VDD_RAIL)

# STACKS UP TO THE CAPACITORS
# VDRV and CT climb to TopMetal2, CB stops on the Metal5 plate of Cfly.
y0, y1 = Y_STACK
vdrv = [strap("VDRV", 131.0, 154.5, mpp.bands["VDRV"][1], y1, mpp.bands["VDRV"]),
        strap("VDRV", 159.5, 164.0, m4.bands["VDRV"][1], y1, m4.bands["VDRV"])]
cb = [strap("CB", 165.0, 170.0, m4.bands["CB"][1], y1, m4.bands["CB"]),
      strap("CB", 173.0, 178.4, m3.bands["CB"][1], y1, m3.bands["CB"])]
ct = [strap("CT", 184.0, 200.9, m1.bands["CT"][1], y1, m1.bands["CT"]),
      strap("CT", 208.0, 223.9, m2.bands["CT"][1], y1, m2.bands["CT"]),
      strap("CT", 227.5, 229.6, mw1.bands["CT"][1], y1, mw1.bands["CT"]),
      strap("CT", 235.5, 237.6, mw2.gate[1], y1, mw2.gate_strip(right=0.5)),
      strap("CT", 249.6, 251.6, md.bands["CT"][1], y1, md.band("CT", right=0.4))]
vdrv_bar = box(METAL4, 131.0, y0, 164.0, y1)
cb_bar = box(METAL4, 165.0, y0, 178.4, y1)
ct_bar = box(METAL4, 184.0, y0, 251.6, y1)
for shapes, bar in ((vdrv, vdrv_bar), (cb, cb_bar), (ct, ct_bar)):
    for shape in shapes:
        join(VIA3, shape, bar)
vdrv_top = (131.0, y0, 161.0, y1)
stack(METAL5, TOPMETAL1, vdrv_top)
join(VIA4, vdrv_bar, vdrv_top)
stack(METAL5, TOPMETAL1, ct_bar)
join(VIA4, ct_bar, ct_bar)
cb_plate = box(METAL5, 163.0, y0 - 1.0, 181.0, Y_CAPS - 1.5)
box(METAL5, 175.5, y0 - 1.0, 181.0, Y_CAPS)
join(VIA4, cb_bar, cb_plate)


# CAPACITORS
# Each kit MIM is at most 5625 um2, so XCD is five units of 32.6 x 163 um and Cfly sixteen of
# 64.55 um square, both of exactly the schematic's area. The top plates (TopMetal1) meet on TopMetal2.
def mim_array(x, y, width, height, columns, rows, gap, strip, bar, tail, down):
    plates = []
    for column in range(columns):
        for row in range(rows):
            x0, y0 = x + column * (width + gap), y + row * (height + gap)
            pcell("cmim", x0, y0, w=f"{width}u", l=f"{height}u")
            plates.append((x0 + 0.145, y0 + 0.145, x0 + width - 0.145, y0 + height - 0.145))
    right, upper = x + columns * width + (columns - 1) * gap, y + rows * height + (rows - 1) * gap
    box(METAL5, x - 0.6, y - 0.6, right + 0.6, upper + 0.6)
    strips = []
    for column in range(columns):
        centre = x + column * (width + gap) + width / 2
        strips.append(box(TOPMETAL2, centre - strip / 2, y + 2.0, centre + strip / 2, upper - 2.0))
    box(TOPMETAL2, strips[0][0], y + bar[0], strips[-1][2], y + bar[1])
    feed = box(TOPMETAL2, strips[down][0], tail, strips[down][2], y + bar[0])
    for shape in strips:
        for plate in plates:
            if overlap(shape, plate):
                join(TOPVIA2, plate, shape)
    return feed


mim_array(2.0, Y_CAPS, 32.6, 163.0, 5, 1, 2.0, 16.0, (4.0, 20.0), y0, 4)
join(TOPVIA2, vdrv_top, box(TOPMETAL2, 131.0, y0, 164.7, y1))
ct_tail = mim_array(180.0, Y_CAPS, 64.55, 64.55, 4, 4, 2.0, 20.0, (22.0, 42.0), y0, 0)
join(TOPVIA2, ct_bar, ct_tail)

# XCD bottom plate down to the VSS rail
xcd_vss = box(METAL5, 4.0, VSS_RAIL[1], 20.0, Y_CAPS)
join(VIA4, VSS_RAIL, xcd_vss)

# PINS
for name, shape in pins.items():
    label(METAL3, name, (shape[0] + shape[2]) / 2, 1.0)
label(METAL4, "VDD", 4.0, (VDD_RAIL[1] + VDD_RAIL[3]) / 2)
label(METAL4, "VSS", 4.0, (VSS_RAIL[1] + VSS_RAIL[3]) / 2)

layout.write(sys.argv[1])

