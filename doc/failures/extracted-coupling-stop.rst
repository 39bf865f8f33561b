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

The CI run on a clean clone of 8c6a234 (2026-12-24) stopped the same ff_hot sample at the same
instant. Its other stop, at ss_cold, is design failure "Second operating point in power-down".

Fix: the accuracy deck sets ``chgtol=3e-14 xtrtol=7`` over the project's ``chgtol=1e-12``. The
charge tolerance of 1 pC is far above the charge on a gate driver node, so only the 200 ps step
limit bounds the step across a transfer start. With 30 fC these nodes limit the step by their own
truncation error. ``xtrtol=7`` restores the default ``trtol`` that ngspice lowers to 1 for XSPICE
devices, and this keeps the CPU time near its old value. The pair also ran through the schematic
copy at ss and 125 C in "Cost of the 200 ps step limit". It is set for the accuracy deck alone.

Runs of the CI decks by hand, one ngspice thread each, in ``/work/runs/accstop``. CPU is ngspice's
own analysis time. The ``chg14`` runs shared the machine with another job's three ngspice processes,
so their times are high. ``tt8_base`` and ``tt8_chg3e14`` ran side by side, as did the ``ss6`` pair.

=================  ====================  ==============================  ===========  ========
Folder             Run                   Deck                            Value (V)    CPU (s)
=================  ====================  ==============================  ===========  ========
``ff8_base``       ff_hot, 0, sample 8   as in CI                        stops        26 [1]_
``ff8_chg14``      ff_hot, 0, sample 8   ``chgtol=1e-14 xtrtol=7``       1.805719     325
``ff8_chg3e14``    ff_hot, 0, sample 8   ``chgtol=3e-14 xtrtol=7``       1.805731     274
``tt8_base``       tt, 0, sample 8       as in CI                        1.805815     246
``tt8_chg14``      tt, 0, sample 8       ``chgtol=1e-14 xtrtol=7``       1.805798     345
``tt8_chg3e14``    tt, 0, sample 8       ``chgtol=3e-14 xtrtol=7``       1.805780     274
``ss6_base``       ss_cold, 0, sample 6  as in CI                        1.806183     245     
``ss6_chg3e14``    ss_cold, 0, sample 6  ``chgtol=3e-14 xtrtol=7``       1.806132     278     
=================  ====================  ==============================  ===========  ========

.. [1] up to the stop at 0.956 us

Every changed deck also holds the nodeset of design failure "Second operating point in power-down".
In CI tt, no load, sample 8 read 1.805815 V in 209 s and ss_cold, no load, sample 6 1.806183 V in
212 s. The remaining 43 runs have not been rerun with the new options. Because the stop depends on
the trajectory, a new stop at another sample is possible, and the next CI run settles it.

A rerun of a stopped sample with ``reltol=1e-4`` from inside the deck was considered and dropped.
Signoff reads the log of the whole session, and the first transient's "Timestep too small" would
still fault the run.
