gate_driver layout
==================

.. image:: layout_gate_driver.png

``layout/gate_driver.py`` reads the devices and their sizes from ``cells/gate_driver.spice``, places
each as one of the kit's PCells in six fixed rows, and draws the wires as plain boxes. ``make gds``
writes ``build/gds/gate_driver.gds`` (top cell ``gate_driver``), and ``make pictures`` draws the
picture above from it.

Floorplan
---------

The rows hold about 33.6 um by 73.8 um of devices, bottom up:

- the hv PMOS in the VOUT well (the G2 and boot-refresh drivers and the level shifters' loads),
  next to the port edge
- the hv NMOS of the level shifters, the sense inverters and the boot-refresh pair
- lv NMOS, then two rows of lv PMOS in one VDD well (the phase logic, the delay stages and the two
  hv sense PMOS), then the last lv NMOS row with the stack keepers

Each row has a substrate or well tap at both ends. Sources and drains rise on Metal2 to Metal3
tracks in the channel above their row, gates to the channel below. A net that spans channels runs
on one Metal4 column near the middle of its pins, and every port's column runs down to the bottom
edge, where it is labelled on Metal4. The tracks are packed from the left in each channel.

The four MIM capacitors stand right of the rows, bottom up: the boot capacitor XCB1 (36.5 um
square), the two delay capacitors XT6C and XC8C, and XCB2. The bottom plate (Metal5) and the top
plate (TopMetal1, through a TopVia1 landing) are fed by Metal5 straps from their nets' columns.

Verification
------------

``signoff/gate_driver.toml`` is of kind analog, with the project's corners and SPICE options. Its
row ``driver_bbm`` is the smallest gap between one half's switches turning off and the other half's
turning on, with the driver alone driving the switches' gate loads (``benches/gate_driver_tb.sp``,
post-processed by ``benches/gate_driver_post.py``), at least 1 ns.

The run ``signoff run signoff/gate_driver.toml`` of 2026-12-24 passed: DRC clean, LVS 97 devices
and 10 ports matched, area 5825.5 um2, and ``driver_bbm`` met at tt, ss_cold and ff_hot on the
extracted netlist.
