Rows missed on the extracted core
=================================

Seen in the first signoff run with the drawn core extracted (CI on a clean clone, 2026-12-24). Five
rows that the schematic meets are missed, and one mismatch run stops:

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted
     - Schematic
   * - ``ct_shortfall_hot`` (ss, 1.08 V, 125 C, 100 uA)
     - 42.1 mV
     - 6.15 mV
   * - ``vout_drift`` (ss_cold, 100 uA)
     - 3.62 mV
     - 0.87 mV
   * - ``ramp_vout_peak`` (ff_hot)
     - 2.015 V
     - 1.970 V
   * - ``ramp_final`` (tt)
     - 0.681 V, no start
     - 1.801 V
   * - ``vout_mean`` (ff_hot, no load, sample 7)
     - timestep too small at 1.657 us
     - ran

Cause: not found yet. What is known is what changed. The gate driver's nodes carry about 20 fF of
wiring each against the few fF that its schematic estimated (see "Efficiency lost to the drawn
gate driver's wiring"), which slows each stage most at slow and hot. The pump's CT shortfall at
ss_cold rose from 1.8 to 12.4 mV as well, which points at a shorter charge half, as the gate
driver's delays lengthen the gaps between the halves (the smallest gap at ff_hot grew from 1.65 to
2.85 ns). The start-up during a supply ramp depends on the same driver and on the OTA's start-up,
whose bias-good flag came 0.18 us later in its own testbench on the extracted netlist.

Fix: not made yet. The rows stay on the pending list. The next step is to rerun ``ramp_final`` at
tt and ``ct_shortfall_hot`` with each drawn block extracted alone, so that the block that moves
each row is known, and then to shorten the gate driver's wiring.
