Timestep too small in long runs
===============================

Seen: whole-macro transients on the schematic at tt stopped with "Timestep too small, cause
unrecorded" at random instants, at no load and at 100 uA: 2.0, 6.0 and 15.6 us into the three
regulation runs at tt (run of 2026-12-23, ``signoff sim ... regulation --corner tt``), and earlier
3.9 to 41.5 us into loop runs. Each stop was a few ns after a PCLK edge, while the gate driver's
sensing chain switched. A dump of the stopped run at 125 C showed the last accepted steps growing
to 0.8 to 1 ns while M2's off-sense chain (M2OFF, XCN, M2SEEN) went from rail to rail within two
steps; the next step then failed to converge and was cut by eight until it reached the least step.

Tried, on copies of the 100 uA and 125 C runs cut to 6 us or run whole:

- cshunt = 1e-15 alone (an earlier note called it the fix): the runs above stopped with it in place.
- A longer shaper model delay (1 ns, and 2.5 ns with a 2 ns step limit): still stopped (3.6, 3.2,
  17.5 and 21.0 us). The model's own step truncation is therefore not the cause.
- reltol = 1e-4: ran through, 1.3 times slower than the fix below.
- The default charge tolerance (no chgtol = 1e-12): ran through at 125 C, 1.8 times slower.
- A maximum step of 200 ps: all three tt regulation runs ran through 26.1 us (451 to 471 s each).

Fix: every whole-macro testbench limits the step to 200 ps (``tran 2n T 0 200p``), about the
bench clock's and the shaper bridge's edge time, so that no switching chain is crossed in one
step. The loose charge tolerance stays, as it is what keeps the runs within their minutes. Why
Newton failed at the least step after such a long step was not found.

Kept from the hunt: rshunt = 1e12 (1.8 pA a node at most), cshunt = 1e-15 (1 fF, under every
wired node's estimated load), the shaper model's 300 ps output delay and 200 ps bridge edges, as
a cell would have, and M4 turning on only once M2 is sensed on at the transfer start.

A new stop of this kind fails CI; it is never skipped.

Seen again in ``shaper_wake`` (the shaper's 201 cells on transistors, waking): with steps of at most
200 ps the run stopped at 0.26 us (ff_hot) and 0.33 us (ss_cold), and with 100 ps at 0.48 us (ff_hot),
each at a PCLK edge. That deck alone sets ``reltol=1e-4`` beside the 100 ps limit and runs through in
about 300 CPU s a corner; 50 ps steps also ran through, in 460 s.

Seen again in ``loop`` at ff_hot and 100 uA, in a CI run of 2026-12-27 on another machine (8 cores
of Xeon), after the pump_switches straps were shortened (note "Metal3 too close beside the wide VDD straps of
pump_switches"; the extracted netlist changed by under 0.6 fF a net pair): the run stopped 1.28 us
in, with 200 ps steps, as M2's sense chain (M2ON, M2OFF, M2SEEN) switched. On a copy cut to 1.29 us,
``trtol = 1`` stopped at the same instant, and ``reltol = 1e-4`` and a 150 ps step limit both ran
through. The loop deck now sets ``reltol = 1e-4`` too.

On 2026-12-28 (8 cores of AMD EPYC) the loop run at ff_hot and 100 uA without that tolerance stopped
at 1.282 us here too. Copies cut to 3 us with ``reltol = 3e-4``, ``2e-4`` or a 150 ps step limit ran
through. ``signoff sim`` of the whole loop bench with the 150 ps limit and the default tolerance ran
all six runs through, with a phase margin of 45.07 deg at ff_hot with no load (45.14 deg with
``reltol = 1e-4``) and crossovers within 1 kHz, but took 1,650 to 1,750 CPU s a run with twelve runs
on the eight cores, against 1,620 to 1,700 s for ``reltol = 1e-4`` in the CI run of 0e77993. So
``reltol = 1e-4`` stays. The same bench with ``reltol = 3e-4``, run beside it, had not finished when
the 150 ps runs had, and was stopped.
