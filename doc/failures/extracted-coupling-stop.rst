Timestep too small with the extracted gate driver
=================================================

Seen in the accuracy mismatch runs at ff_hot with no load on the extracted core: with the first
gate driver layout, sample 7 stopped at 1.657 us (CI, 2026-12-24). With the second layout, sample
8 stopped at 0.956 us and sample 7 ran through (``signoff sim signoff/enkshapedpump.toml accuracy
--corner ff_hot --at iload=0``, 2026-12-24). The schematic's 48 runs all ran.

Cause, from the stopped run's deck rerun by hand with every node saved: the stop comes at the
transfer start, while G2 falls, M2ON rises from 0 to 1.46 V in four steps of 150 to 200 ps, M2OFF
falls and M2SEEN begins to rise. Newton then fails at every smaller step. The same deck ran through
to 1.3 us in each of these changes:

- the gate driver from its schematic
- the extracted gate driver with every capacitor between two signal nets moved to VSS on both nets
- any one sixth of those 327 coupling capacitors moved to VSS (six runs, each a different sixth)
- ``reltol = 1e-4``, ``method = trap``, the default charge tolerance, or a 100 ps step limit

``itl4 = 100`` stopped at the same instant. That any sixth of the coupling removes the stop shows
that it is no single coupled pair but the trajectory that the coupling gives. The step limit note
(design failure "Timestep too small in long runs") found the same kind of stop on the schematic.

Fix: not made yet. ``reltol = 1e-4`` in the accuracy deck ran the eight ff_hot no-load samples in
about 370 CPU s each against about 200 s, which would put CI near 110 minutes. The row
``vout_mean`` stays on the pending list with the stopped run.

The CI run on a clean clone of 8c6a234 (2026-12-24) stopped the same ff_hot sample at the same
instant, and also ss_cold, no load, sample 7, whose transient could not find its initial time
point ("Transient op failed"). That second stop has not been looked into.
