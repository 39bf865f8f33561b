Efficiency lost to the drawn gate driver's wiring
=================================================

Seen in ``signoff sim signoff/enkshapedpump.toml regulation --corner tt`` at 100 uA on the extracted
core (2026-12-24): efficiency 44.69 % against the row's 45 % (46.63 % on the schematic with its
estimated wire loads). The same run gives 341.8 uA from the supply for 101.7 uA delivered, of which
27.1 uA is the shaper's.

Cause, from the extracted netlists against the wire loads that the schematics carried:

- The gate driver has 471 fF of wiring against 75 fF estimated. Each of its switching nodes carries
  about 20 fF, since each net runs on Metal3 tracks from its first pin to its last in every channel
  it reaches, and on a Metal4 column between the channels, at 0.42 and 0.5 um pitch. At 16 MHz and 1.2 V that is about 8 uA, or 1 % of efficiency.
- The pump's CB plate has 542 fF to the substrate against 500 fF estimated, and VDRV 81 fF against
  30 fF. Both cost well under 1 uA.
- The shaper draws 27.1 uA by OpenSTA against the 15 uA budgeted, which was already known before
  the layout (design review F8) and left the row 1.6 % of margin on the schematic.

Fix: the gate driver was placed again with each stage's devices side by side (doc "gate_driver
layout"), which brought its wiring from 471 to 357 fF. ``signoff sim signoff/enkshapedpump.toml
regulation --corner tt,ss_cold --at iload=1e-4`` on the extracted core (2026-12-24) then gave
46.04 % at tt, with 331.8 uA from the supply for 101.7 uA delivered. The shaper's 27.1 uA is
unchanged and leaves the row about 1 % of margin.
