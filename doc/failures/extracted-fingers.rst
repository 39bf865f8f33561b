Extracted core simulated finger by finger
=========================================

Seen in the first whole-macro run on the drawn core (``signoff sim signoff/enkshapedpump.toml
regulation --corner tt`` at 100 uA, 2026-12-24, on a machine shared with a CI run): 1347 CPU s,
against 790 to 870 s for the schematic's regulation runs at the same time.

Cause: Magic extracts every finger of a multi-finger MOS as a device of its own. The pass device
MPP became 40 devices, M1, M2 and M4 twenty each, and the OTA's split units their fingers, so the
three drawn blocks held 409 instances against 218 in their schematics. Device evaluation takes most
of the time in these decks (design failure "Cost of the 200 ps step limit").

Fix: ``make netlists`` runs ``signoff extract`` on each drawn block and merges the fingers back
(``layout/merge_fingers.py``): MOS with the same model, gate, bulk, length and pair of source and
drain become one device with ``ng`` fingers and the sum of their widths, areas and perimeters, as
LVS merges them. Wiring capacitances and every other element are kept as extracted. The
macro's configuration signs off on these netlists (``extracted``), which signoff checks against
the schematic and against Magic's capacitance. The same run on them took 980 CPU s with the
machine equally loaded.
