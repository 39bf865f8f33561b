Shaper rail droop at clock edges
================================

Seen: in the first runs of the switched shaper on transistors (scratch copies of ``shaper_wake``,
schematic, 5 pF on VDDS), VDDS fell by 85 mV (8 %) at ss_cold and by 150 mV (11 %) at ff_hot at some
CLK edges, and recovered within about 5 ns. The edges still matched the RTL's.

Cause: at an edge where the period, pair and level clocks switch together the cells take about
0.7 pC at once, mostly from the decoupling capacitor. The header's mean current is 19 uA at ss_cold
and 35 uA at ff_hot (with the two buffers on VDD), close to OpenSTA's 27 uA at typical.

Fix: 10 pF on VDDS (0.007 mm2). ``signoff sim signoff/enkshapedpump.toml shaper_wake`` (schematic):
the lowest VDDS after the reset is released is 1.019 V at ss_cold (5.6 % down) and 1.216 V at ff_hot
(7.9 % down). A wider header would take more of the peak, at the cost of leakage in power-down; the
droop is left at that, since the cells' edges stay within 0.81 ns of the RTL's.
