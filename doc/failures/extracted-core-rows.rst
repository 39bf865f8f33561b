Rows missed on the extracted core
=================================

Seen in the first signoff run with the drawn core extracted (CI on a clean clone, 2026-12-24). Five
rows that the schematic meets were missed, and one mismatch run stopped:

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, first layout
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

Cause
-----

We ran ``ramp_final`` (``bias_start`` at tt) and ``ct_shortfall_hot`` (``regulation`` at ss_cold,
125 C, 100 uA) with one drawn block extracted at a time and the other two from their schematics.
Only the extracted gate driver moved the rows:

.. list-table::
   :header-rows: 1

   * - Extracted block
     - ``ct_shortfall_hot``
     - ``vout_drift`` at ss 125 C
     - ``ramp_final`` at tt
   * - gate_driver
     - 42.1 mV
     - 8.80 mV
     - 0.681 V
   * - ota
     - 5.91 mV
     - 0.93 mV
     - 1.802 V
   * - pump_switches
     - 6.05 mV
     - 0.85 mV
     - 1.802 V

In the regulation run with the extracted gate driver, the gap from M1 off to M2 on was 7.5 ns and
the gap from M2 off to M3 on 12.5 ns, against 4 and 4.5 ns with its schematic. The charge half
shrank from about 19.5 to 9.5 ns of a 50 ns period, so CT ended the half 42 mV short of VDD. The
slow edges are those of the off-sensing inverters, whose weak sides (0.3 um devices, a 0.3/2 hv
NMOS under M2ON) see 12 to 27 fF of wiring where the schematic had a few fF.

The ramp at tt stopped in a state that the schematic never reached. The pump started at
VDD = 0.78 V, could not carry 100 uA and lost VOUT, which fell to 0.48 V and then settled at
0.68 V with VDD at 1.2 V. That is 0.52 V below VDD, short of the hv threshold at which the
start-up block declares VOUT lost. At VOUT = 0.68 V the G2 level shifter pulled L2 up to only
0.58 V within a clock half, so G2A never fell, G2 stayed low, M2 was never sensed off and the
charge half never began. PCLK kept running while the driver stayed in the transfer half.

Fix
---

The gate driver was placed again with each stage's devices side by side, every NMOS under its
PMOS and the capacitors beside their nets (doc "gate_driver layout"). Its wiring fell from 471 to
357 fF, and the sensing nodes from 18 to 27 fF to 10 to 18 fF. Runs on the new layout with all
three blocks extracted (``signoff sim signoff/enkshapedpump.toml``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Figure
   * - ``ct_shortfall_hot``
     - ``regulation --corner ss_cold --at iload=1e-4`` (125 C case)
     - 17.55 mV
   * - ``vout_drift``
     - ``regulation --corner tt,ss_cold,ff_hot --at iload=1e-4``
     - 0.74 mV (tt), 1.65 mV (ss_cold), 0.46 mV (ff_hot)
   * - ``efficiency``
     - the same run at tt
     - 46.04 %
   * - ``ramp_final``
     - ``bias_start --corner tt,ss_cold,ff_hot``
     - 1.802 V (tt), 1.802 V (ss_cold), 1.803 V (ff_hot)
   * - ``ramp_vout_peak``
     - the same run
     - 1.9783 V (tt), 1.869 V (ss_cold), 1.9835 V (ff_hot)

The CI run gives the figures of every row (README).

Left open
---------

- ``ramp_vout_peak`` was still 3.5 mV over its limit at ff_hot. It is met since the OTA's
  anti-windup clamp (design failure "VOUT overshoot after a slow supply ramp").
- ``vout_mean``: one mismatch run stopped. The accuracy deck's charge tolerance now lets the
  gate driver's small nodes limit the step (design failure "Timestep too small with the
  extracted gate driver").
- The stalled transfer half is avoided at the three corners, but not designed out. Below about
  0.7 V on VOUT the VOUT-domain gates cannot switch at tt, and the lost-VOUT detector trips only
  about 0.55 V below VDD, so a VOUT held between the two would stall the driver again. A detector
  that trips nearer VDD, or a charge half that need not wait for M2 to be sensed off while VOUT
  is below VDD, would close this. Neither is built yet.
