Warm start from a saved state
=============================

Tried on 2026-12-26, to shorten the CI run: every deck that measures regulation (accuracy, loop,
regulation, recovery events 1 to 3) first wakes the macro from power-down and waits for the loop's
slow tail, 5 to 8 us of its record. The trial started a deck from the state that a cold start reaches.

Run: a copy of the accuracy deck at tt, 100 uA, mismatch sample 1 (CI run of commit 5edf4e7), run to
7.1 us, wrote every node voltage at its end. A second copy of the same sample started from those 313
node voltages (``.ic``, with the nodes inside the kit's devices left to the operating point), EN high
from the start, and ran 4.2 us.

Seen: VOUT fell from 1.8014 V to about 1.66 V within 0.4 us and came back along the slow tail: the
mean over the first level hold (0.05 to 2.05 us) was 1.7256 V and over the second 1.7918 V, against
1.8023 V in the cold run's window. The run took 432 CPU s, as much per us as the cold one.

Cause: the shaper's co-simulated model starts in its reset state, as every flop resets to zero; the
saved state cannot include it. Its RUN output is low until its reset is released two CLK edges in and
its first period has run, so the start-up block saw SRUN low, dropped RUN and preset the integrator, as
on an EN pulse. A warm start is therefore a restart, with the same tail as a cold one.

Result: not adopted. The decks keep their cold start. Shortening them needs a faster tail (the loop's
next design pass), and even then the wake-up itself and the measuring windows remain (pending item
``ci_time``).
