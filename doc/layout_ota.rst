OTA layout
==========

.. image:: layout_ota.png

``layout/ota.py`` reads the devices and their sizes from ``cells/ota.spice``, places the kit's
PCells in six rows and draws the wires as plain boxes. ``make gds`` writes ``build/gds/ota.gds``
(top cell ``ota``), and ``make pictures`` draws the picture above from it.

Floorplan
---------

Rows from the bottom up:

- the rppd resistors Rz, RB, the two source resistors and the anti-windup replica's RAS, each drawn as straight segments joined
  on Metal1 (a bend would be counted 0.9 um shorter by the extraction than it simulates)
- the NMOS mirrors XMN3 to XMN7, each split into two units and placed mirror-symmetric about the
  row's middle, with a dummy at each end
- the other NMOS: reference, transconductor, anti-windup replica, start-up, bias-good flag and
  preset logic
- the reference's PMOS pair: XMP1 in the middle and the four units of XMP2 two on each side, a
  common centroid for the 1 : 4 ratio, in wells of their own source nets; at the row's end the
  anti-windup clamp's MAD and MAW, each in a well on its own source
- the input pair, four units each of XMI1 and XMI2 interdigitated as ABAB BABA with a dummy at
  each end, and the PMOS mirror XMP3, XMP4 as ABBA
- the remaining lv PMOS: level logic, bias-good flag and preset

Every terminal rises into the channel above its row. A net on more than one row runs on a Metal3
spine near the middle of its terminals, and every port has at least a stub for its label on
Metal3. The MIM capacitors Cc (70 um square) and Cs (65 um square) sit side by side at the bottom,
Cc over the resistor row, and Cvg (16 um square) above Cs. Each plate is tied to the nearest track
of its net through a via stack in the gap between Cc and Cs.

Verification
------------

``signoff/ota.toml`` is of kind analog, with the project's corners and SPICE options. Its row
``offset`` is the input offset at the preset level, open loop into the pass device
(``benches/ota_block.sp``), within 3.33 mV: the systematic share of the output accuracy budget,
20 mV, referred to VFB through the divider's 1/6.

The run ``signoff run signoff/ota.toml`` of 2026-12-24 with the anti-windup clamp passed: DRC
clean, LVS 100 devices and 8 ports matched, area 19909 um2, and ``offset`` met at tt, ss_cold and
ff_hot on the extracted netlist (0.16 to 0.57 mV). ``make wide-space`` (the kit's space rules beside
wide metal lines, between separate shapes, which the kit's deck does not report there) gave 0 markers
on 2026-12-28, on the layout as drawn now.
The same testbench at tt gives a larger VG kick at RUN on the extracted netlist than on the
schematic (16.0 mV against 7.4 mV), and the bias-good flag 0.18 us later (0.67 us against
0.49 us); both figures are the block's alone.
