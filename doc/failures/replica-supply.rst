Testbench replicas on the macro's supply
========================================

Seen in the first run of ``make supply-table`` (commit 8679025, 2026-12-25, tt, extracted core).
The blocks' currents from VDD added up to 99.50 uA with no load and 306.07 uA at 100 uA, while the
VDD source of the testbench delivered 101.47 and 308.04 uA, the figures that ``regulation`` printed
as ``analog_iin_ua`` in the CI run of commit 6ce5ef7.

Cause
-----

The threshold replicas of ``regulation`` (``tb_thresholds``, which give the four switches' device
thresholds for the break-before-make gaps) sat on the same VDD node as the macro. Their NMOS
replica's 3.08 uA source is drawn from VDD, and 1.11 uA of the hv replica's current flows back into
it, so the macro's input current read 1.97 uA high. The efficiency at tt read 0.27 points low and
the no-load current 1.97 uA high.

Fix
---

The replicas have a supply of their own in ``benches/regulation.sp``, from the same source value
through the same 0.5 Ohm. They sit about 0.17 mV above the macro's VDD at 100 uA, which is nothing
against their thresholds. The same change took the shaper's current from its routed block (31.81 uA
against 27.14 uA unrouted, design review finding G5).

``signoff sim signoff/enkshapedpump.toml regulation --corner tt`` on 2026-12-25 with both changes
(commit 5473b7f, extracted core):

.. list-table::
   :header-rows: 1

   * - Load
     - ``analog_iin_ua``
     - ``iin_ua``
     - Efficiency
   * - 0
     - 99.50 uA (101.47 before)
     - 131.31 uA (128.61 before)
     -
   * - 100 uA
     - 306.07 uA (308.04 before)
     - 337.88 uA (335.18 before)
     - 45.20 % (45.57 % before)

The analog currents now equal the supply table's sums. VOUT's mean (1.80181 V) and ripple
(26.02 mV) at 100 uA are unchanged, and the drift of the hold means moved by 0.6 uV.

The supply table left behind
----------------------------

Seen on 2026-12-26: ``benches/supply_table.sp`` still kept the replicas on the macro's VDD behind an
ammeter of their own, and its table labelled the source's current, replicas included (96.26 and
299.37 uA, run of commit a762ad8), as regulation's ``analog_iin_ua``. Regulation's figures were then
94.29 and 297.40 uA.

Cause: the fix above changed ``regulation`` alone; the supply table's deck retypes regulation's
stimulus instead of deriving it.

Fix: the supply table's replicas have the same supply of their own (commit fa5c05c, which did not
land; its work is in commit 40e7217), its rows "Testbench threshold references" and the source with
them are gone, and ``make supply-table`` (runs of commit 40e7217, tt, extracted core) gives 94.29 and 297.40 uA from the VDD source, and 126.10
and 329.20 uA with the shaper, which are regulation's figures in the CI run of commit 3344ce4.

Since commit b23b198 the two decks no longer retype it: regulation and the supply table include one
file for the circuit around the macro (``benches/regulation_circuit.spice``: supply, inputs, the
macro, its load and the threshold replicas), and the probed top keeps the top's name, so that the
same lines place it. ``make supply-table`` on that commit gave the same table, and regulation at tt
(``signoff sim signoff/enkshapedpump.toml regulation --corner tt``) printed every figure as in the
CI run of 4ad5578.
