Shaper leakage in power-down, hot and fast
==========================================

Seen: once the power-down testbench could finish (its shaper netlist now runs in a deck of its
own, ``powerdown_shaper.sp``), ``signoff sim ... powerdown --corner ff_hot`` on 2026-12-23
(schematic, shaper as the kit's standard-cell transistors) gave 7.76 uA: 0.97 uA for the analog
blocks and 6.78 uA for the shaper's 201 cells, held in reset with CLK running. The Liberty sum of
the same cells at the nearest library corner (fast, 1.32 V, -40 C) is 0.07 uA; the kit has no
fast library at 125 C.

Cause: the plan budgeted the shaper's power-down current at 0.3 uA from the clock gates alone. At
ff and 125 C the lv cells' subthreshold leakage, not the clock, is the current, and it grows about
a hundredfold from -40 C.

Fix: the shaper's cells sit on VDDS behind the header of ``shaper_supply`` (10 um, L = 0.2 um), which
opens in power-down while an NMOS pulls VDDS to VSS; PCLK and RUN are clamped low, and SHEN, ENI
delayed by about 50 ns, holds the reset until VDDS is back. ``powerdown_shaper.sp`` now puts the cells
behind ``shaper_supply``. ``signoff sim signoff/enkshapedpump.toml powerdown --corner ff_hot``
(schematic): 0.11 uA for the switched shaper, 1.24 uA in all.
