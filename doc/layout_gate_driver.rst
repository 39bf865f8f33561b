gate_driver layout
==================

.. image:: layout_gate_driver.png

``layout/gate_driver.py`` reads the devices and their sizes from ``cells/gate_driver.spice``, places
each as one of the kit's PCells in six fixed rows, and draws the wires as plain boxes. ``make gds``
writes ``build/gds/gate_driver.gds`` (top cell ``gate_driver``), and ``make pictures`` draws the
picture above from it.

Floorplan
---------

The rows hold about 42.7 um by 65.4 um of devices, bottom up:

- the hv PMOS in the VOUT well (the G2 and boot drivers and the level shifters' loads), next to the
  port edge
- the hv NMOS of the same stages, each under its PMOS, then XS2BN, XS1N and the boot-refresh
  devices XMA, XMB, XMG1 and XMG2
- an lv NMOS row and an lv PMOS row with the outputs of both halves: P2B, P1, the delay's second
  and third inverters, the boot enable and the sense inverters, with XS2BP and XS1P in the middle
- a second lv PMOS row and an lv NMOS row with the two NAND stacks, their keepers, the first
  delay inverters and the PCLK inverters

The transfer half and G2 sit on the left, the charge half, the boot shifter and G1 on the right, so
each chain runs along its rows, and the sense outputs that cross between the halves meet in the
middle. In the order lists an entry ``@NAME`` moves the next device up to the x of NAME in another
row, which stacks each NMOS under its PMOS. The rows are placed three times, so that a device can
refer to one in a row above it.

Each row has a substrate or well tap at both ends. Sources and drains rise on Metal2 to Metal3
tracks in the channel above their row, gates to the channel below, and a track runs only over its
pins and its net's column. A net that spans channels runs on one Metal4 column near the middle of
its pins, where possible with a free pitch on either side, and every port's column runs down to the
bottom edge, where it is labelled on Metal4.

The capacitors are placed beside the rows of their nets. XCB1 (36.5 um square) stands furthest
right with its straps at the hv rows, and XCB2 stands between it and the rows, above those straps
and level with the first lv rows. XC8C sits above XCB2, and XT6C left of the rows, both level with
their delay stage. A bottom plate is fed by a Metal5 strap at the capacitor's lower edge, the top
plate by a strap 1.58 um higher to a TopVia1 landing beside the plate.

Verification
------------

``signoff/gate_driver.toml`` is of kind analog, with the project's corners and SPICE options. Its
row ``driver_bbm`` is the smallest gap between one half's switches turning off and the other half's
turning on, with the driver alone driving the switches' gate loads (``benches/gate_driver_tb.sp``,
post-processed by ``benches/gate_driver_post.py``), at least 1 ns.

The run ``signoff run signoff/gate_driver.toml`` of 2026-12-24 passed: DRC clean, LVS matched, area
7140.7 um2 (5825.5 um2 before the placement was redone, the difference being XCB2 beside XCB1
rather than above it). ``make wide-space`` (the kit's space rules beside wide metal lines, between
separate shapes, which the kit's deck does not report there) gave 0 markers on 2026-12-28, on
the layout as drawn now. ``driver_bbm`` on the extracted netlist:

======== ===========
Corner   driver_bbm
======== ===========
tt       3.53 ns
ss_cold  6.36 ns
ff_hot   2.59 ns
======== ===========

The extracted wiring is 357.0 fF in all (471.1 fF before), of which 144.8 fF lies between signal
nets (248.4 fF). The nets with the most wiring before, in fF, summed over every capacitor on the
net:

======= ====== =====
Net     Before After
======= ====== =====
gb      37.8   29.0
gbx     30.0   19.9
m2off   27.4   18.4
xt      22.9   12.1
xce     22.1   12.0
xen     21.7   10.2
xtn     21.2   10.2
VOUT    20.6   19.1
PCLK    20.5   10.5
m1off   20.4   12.0
enb     20.3    9.7
g1x     19.8   11.5
G1      19.1   18.3
m2on    18.7   11.5
xbn     18.4   18.1
======= ====== =====

The median internal node went from 13.8 fF to 8.2 fF, short of the aim of about a third of the
total. About 17 fF of gb is XCB1's bottom plate to the substrate. Most of the rest comes from
crossing rows: an inverter's input and output each cross one row and its two channels (about 10 um
of Metal4), and the rows with the large drivers are 4 to 6 um high. The macro's efficiency row was
not rerun with this layout.
