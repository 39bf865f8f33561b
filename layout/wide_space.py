"""The kit's space rules for wide metal lines, checked between separate shapes.

    python3 layout/wide_space.py build/gds/pump_switches.gds [more.gds ...]

Rules M1.e, M1.f, Mn.e and Mn.f (Metal2 to Metal5) and TM2.bR set a larger space beside a line wider
than W over a parallel run of more than L. The kit's deck checks each as the separation of the layer
from its own wide part (the layer shrunk and grown by W/2), with shielding; there the wide part's own
edges, which lie on the layer's, shield it, and a pair of separate shapes is not reported. This is the
same separation without shielding, with W, L and the space read from the kit's rule table.

Prints one line per rule and cell, and one per marker; exits 1 on a marker, 2 on an unreadable input.
"""
import json
import os
import sys

import klayout.db as db

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
IND = (27, 0)
# rule: (layer, key in the kit's table, excluded layer)
RULES = {
    "M1.e": ((8, 0), "M1_e", None),
    "M1.f": ((8, 0), "M1_f", None),
    **{f"M{n}.{r}": ((layer, 0), f"Mn_{r}", None)
       for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)) for r in "ef"},
    "TM2.bR": ((134, 0), "TM2_bR", IND),
}


class CheckError(Exception):
    pass


def rule_values(table_path):
    """(space, width, run) in um for each rule, from the kit's table."""
    try:
        with open(table_path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"rule table {table_path}: {error}") from error
    values = {}
    for rule, (_, key, _) in RULES.items():
        try:
            values[rule] = tuple(float(table[name]) for name in (key, key + "_w", key + "_cr"))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"rule table {table_path}: no readable {key}, {key}_w, {key}_cr") from error
    return values


def read_top(gds_path):
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds_path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def markers(layout, cell, rule, values):
    """Edge pairs closer than the space, where one edge is a wide line's and the run is over L."""
    layer, _, excluded = RULES[rule]
    space, width, run = values
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    sized = metal if excluded is None else metal - region(layout, cell, excluded)
    half = round(width / 2 / dbu)
    wide = sized.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                   shielded=False)
    # each pair of two wide lines is found from both sides; a marker is the box that the pair spans
    found = {pair.bbox() for pair in pairs.each()}
    return sorted(found, key=lambda b: (b.left, b.bottom, b.right, b.top)), dbu


def check(gds_paths, table_path):
    values = rule_values(table_path)
    total = 0
    lines = []
    for gds_path in gds_paths:
        layout, cell = read_top(gds_path)
        if all(region(layout, cell, layer).is_empty() for layer, _, _ in RULES.values()):
            raise CheckError(f"{gds_path}: no shape on any checked metal layer")
        for rule in RULES:
            boxes, dbu = markers(layout, cell, rule, values[rule])
            space, width, run = values[rule]
            lines.append(f"{cell.name} {rule}: {len(boxes)} (space {space} um beside a line wider than "
                         f"{width} um over a run of more than {run} um)")
            for box in boxes:
                centre = box.center()
                lines.append(f"  {cell.name} {rule} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), "
                             f"box {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} "
                             f"{box.top * dbu:.3f}")
            total += len(boxes)
    return total, lines


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("wide_space: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        total, lines = check(argv[1:], os.path.join(kit, TABLE))
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"wide_space: {total} marker(s)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
