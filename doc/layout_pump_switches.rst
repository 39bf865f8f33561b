pump_switches layout
====================

.. image:: layout_pump_switches.png

``layout/pump_switches.py`` places the kit's PCells and draws every wire as a plain box. It writes
``build/gds/pump_switches.gds`` (top cell ``pump_switches``) under ``make gds``, and ``make pictures``
draws the picture above from it with ``layout/png.py``.

Floorplan
---------

The block is 443.4 um wide and 306.8 um tall. Cfly takes the right 265 um and the VDRV reservoir
XCD the left 172 um, both with their bottom edge 42 um above the block's. Every transistor sits in
one row under the two capacitors, with the pins and the supply rails below it:

- Bottom edge: the gate straps and VOUT end on Metal3, where their pins are.
- Metal4 rails across the block: VSS (y 3 to 9 um) and VDD (y 11 to 17 um), labelled at their left end.
- Device row (actives from y = 21 um), left to right: MPP and M4 in one n-well on VDD with a tie on
  each side of MPP, M3, M1, then M2, MW1 and MW2 in well NW with a tie on each side, and MD.
  Substrate ties stand between M3 and M1, between M1 and well NW, and beside MD.
- Via stacks (y 28 to 36 um): VDRV climbs to TopMetal2 under XCD, CT to TopMetal2 under Cfly, and
  CB stops on Metal5, whose strap runs up into Cfly's bottom plate.

Each MOS has its source and drain strips sorted onto two Metal2 bands over the fingers, the net
that leaves upwards on the upper band, and a poly bar with a Metal1/Metal2 strip on the side of
its gate pin. Metal3 straps take each band up to the stacks or down to the rails and pins. MW2's
gate is CT, so its poly bar is on top. The two bands of a device are 0.4 um apart, and so are the
straps on them. Where both are wider than 10 um, as MPP's VDD and VDRV straps and M1's VDD and CT
straps are, they face each other over at most 9.5 um: each VDD strap ends 9.5 um past its
device's left edge (M3.f allows 0.4 um there only over a run of 10 um or less).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Where (um)
   * - VDD, VSS
     - Metal4 rails
     - left end, x = 4
   * - VG, P2B, P1, G1, G2
     - Metal3
     - bottom edge, x = 143-146, 159.5-170, 176-178.4, 195.6-200.9, 208-214
   * - VOUT
     - Metal3
     - bottom edge, x = 214.6-237.6
   * - ENB
     - Metal3
     - bottom edge, x = 252.5-254.5

Capacitors
----------

The kit's deck allows at most 5625 um2 for one MIM (MIM.g), so the schematic now repeats
identical units of exactly the old area:

- Cfly: sixteen units of 64.55 um square (258.2 um square in all), 2 um apart, XCF1 to XCF16.
- XCD: five units of 32.6 um by 163 um (163 um square in all), XCD1 to XCD5.

The bottom plates of each array are one Metal5 sheet. TopMetal1 must keep 0.6 um from any MIM edge
(MIM.e), so the top plates cannot be joined on TopMetal1. They meet on TopMetal2 instead, through
TopVia2 arrays: one 20 um strip over each column of Cfly and a 20 um bar across the bottom row,
and one 16 um strip over each XCD unit. Every TopMetal2 and Metal5 strap stays under 30 um wide, so
that no slit is needed (Slt.c). The model's sidewall term adds about 0.12 pF to Cfly for the
longer edge of sixteen units.

Currents and straps
-------------------

The charge and transfer currents peak at a few mA. They run on 2.2 um Metal2 bands over the
fingers, on Metal3 straps 5 to 17 um wide, and on 8 um tall Metal4, Metal5 and TopMetal1 bars
with full via arrays, up to TopMetal2 strips of 16 and 20 um. The extraction is for capacitance
only, so none of these widths shows in a simulation.

MPP is one PCell of 40 identical 1 um fingers in a single row, as the OTA's diode is one such finger.

Verification
------------

``signoff/pump_switches.toml`` is of kind analog, with the corners and SPICE options of the
project's configuration. Its one row, ``charge_shortfall``, is CT short of VDD just before G1
falls, in the last two of twelve periods of ``benches/pump_switches_tb.sp``. That testbench drives
the four gates with 1 ns edges through 200 Ohm at 16 MHz (1 ns between one half's gates and the
next), holds VOUT at 1.8 V through 10 Ohm with 300 pF, feeds VDD through 0.5 Ohm, and biases VG
from a diode finger at a fortieth of 115 uA. The limit is the 40 mV that the headroom budget gives
M1 and M3.

The kit's deck writes its space rules beside wide metal lines (M1.e, M1.f, M2 to M5 .e and .f,
TM2.bR) as the separation of a layer from its own wide part, with shielding, and so does not report
them between separate shapes. ``make wide-space`` checks those rules between separate shapes with
``layout/wide_space.py``, without shielding and with the values of the kit's rule table, on all three
drawn blocks; it runs in ``make test``, and a marker fails CI.

Results of ``signoff run signoff/pump_switches.toml`` and ``make wide-space`` on 2026-12-28 (SIGNOFF
PASS; 0 markers), on the layout as drawn now and its extracted netlist:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit deck, main and maximal rules)
     - no violation
   * - Space beside wide metal lines (``make wide-space``)
     - 0 markers
   * - LVS (Magic and netgen)
     - circuits match uniquely
   * - Area
     - ``pump_switches.area_um2`` = 136035
   * - Wiring capacitance
     - ``pump_switches.wiring_fF`` = 1048.3
   * - ``charge_shortfall``, extracted
     - 0.072 mV (tt), 0.021 mV (ss_cold), 0.182 mV (ff_hot)

The extracted wiring against the wire loads that the schematic carried before:

.. list-table::
   :header-rows: 1

   * - Net to VSS
     - Extracted
     - Old estimate
   * - CB (Cfly's Metal5 plate)
     - 542 fF
     - 500 fF
   * - CT
     - 34 fF
     - 60 fF
   * - VDRV
     - 81 fF
     - 30 fF
   * - NW
     - 1.3 fF
     - 20 fF

CB also couples 148 fF to CT, beside Cfly.

``signoff sim signoff/pump_switches.toml pump_switches_tb --corner C`` with and without
``--schematic`` gives the current into VOUT over the last two periods at the fixed VG bias:
111.8 uA on the schematic and 104.9 uA extracted at tt (94.6 and 86.9 uA at ss_cold, 123.6 and
117.6 uA at ff_hot). Most of the difference is CB's plate capacitance, which is charged from VDRV
each transfer half. In the macro the loop raises the pass current to make up for it. The
schematic now carries no wire load, so its figures are a little better than before the layout.
