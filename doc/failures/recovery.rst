Lost output with EN high and precharge left on after an aborted wake-up
=======================================================================

Seen in the ``recovery`` testbench, which runs the design review's findings G1 and G2 on the
circuit of commit b8a0f54 with the drawn core extracted (pump switches, gate driver and OTA from
their extracted netlists, the other blocks from their schematics). Each case is one run of
``signoff sim signoff/enkshapedpump.toml recovery --corner C --at event=N`` on 2026-12-25, with EN
rising at 0.1 us and a 100 uA load:

- Events 1 and 2: CLK is held low for exactly 8 us from the first CLK falling edge after 6.1 us at
  which PCLK is low (1) or high (2).
- Event 3: 200 uA more for 4 us from 6.1 us, 300 uA in all.
- Events 4 and 5: EN falls again at 0.6 us (during the precharge) or at 1.2 us.

The first runs at tt saved fewer inner nodes. Event 2 at tt was run again with the OTA's and the
pump's nodes saved, as the testbench now has them, and gave the same figures.

VOUT settling is taken from the end of the event into 2 % of VOUT's mean over the record's last
1 us, and the power-down current is the mean over the last 1 us of a 7 us record, without the
shaper's cells.

.. list-table::
   :header-rows: 1

   * - Event
     - Corner
     - Lowest VOUT during
     - Highest VOUT after
     - Settling
     - Final VOUT
   * - 1, PCLK low
     - tt
     - 0.682 V
     - 2.051 V
     - 4.11 us
     - 1.802 V
   * - 1, PCLK low
     - ss_cold
     - 0.203 V
     - 1.818 V
     - 2.17 us
     - 1.795 V
   * - 2, PCLK high
     - tt
     - 0.682 V
     - 0.682 V
     - never
     - 0.681 V
   * - 2, PCLK high
     - ss_cold
     - 0.202 V
     - 1.818 V
     - 2.17 us
     - 1.795 V
   * - 3, 300 uA
     - tt
     - 1.611 V
     - 1.942 V
     - 2.59 us
     - 1.802 V
   * - 3, 300 uA
     - ss_cold
     - 1.452 V
     - 1.885 V
     - 3.20 us
     - 1.795 V

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - 4, EN low at 0.6 us
     - 215.1 uA, VOUT 1.175 V
     - 167.0 uA, VOUT 1.057 V
     - 1.37 uA, VOUT 0.3 mV
   * - 5, EN low at 1.2 us
     - 0.0128 uA, VOUT 8 uV
     - 167.0 uA, VOUT 1.057 V
     - 1.42 uA, VOUT 0.3 mV

For comparison, ``signoff sim signoff/enkshapedpump.toml powerdown`` on the same day gave 0.013 uA
(tt) and 1.41 uA (ff_hot) from the analog blocks in a clean power-down. The rows allow a VOUT peak
of 1.98 V, 8 us of settling and 2 uA, so we miss ``recovery_clock_low_peak`` (tt),
``recovery_clock_high_settle`` (tt), ``recovery_abort_precharge`` (tt, ss_cold) and
``recovery_abort_hold`` (ss_cold). The overload rows are met.

In the event 2 runs PCLK was high through the stop at tt (1.200 V on average) and at the stop's
start at ss_cold (1.080 V over its first 1 us). At ss_cold it fell at 11.76 us, when the restarted
wake-up reset the shaper.

Cause
-----

The waveforms of the same runs show the following.

CLK stopped at tt. RUN stays high and POR low through the stop. VOUT falls with the load and comes
to rest at 0.68 V, 0.52 V below VDD, where VDD still supplies 139 uA. The lost-output detector's
VLD reaches only 10 mV there, so the wake-up is never restarted. Meanwhile the loop winds up: VFB
falls to 0.114 V against VREFS at 0.300 V and VG from 0.688 to 0.512 V. In the event 2 run, where
the OTA's nodes were saved, ``zero`` rose from 0.466 to 0.883 V and ``ctl`` from 0.461 to 1.136 V.

- With PCLK low the pump is left in the charge half. When CLK returns it starts at once, VOUT
  climbs with the pass device fully driven, passes 2.0 V 1.2 us later and peaks 1.6 us after
  CLK's return, while the integrator unwinds.
- With PCLK high the pump is left in the transfer half, with CT at VOUT (0.682 V), CB at VDD and
  G2 low. When CLK returns PCLK runs again (16 rising edges a microsecond), but G2 swings only up
  to 0.59 V, short of the 0.68 V on VOUT that would turn M2 off. M2 is never sensed off, the
  charge half never begins, CB stays at VDD and G1 at 1.2 V. This is the stall of design failure
  "Rows missed on the extracted core", which noted that a VOUT held between about 0.7 V and the
  detector's trip would stall the driver again.

At ss_cold VOUT falls to 0.20 V, VLD trips (at 10.4 us with PCLK low, 11.8 us with PCLK high),
RUN falls and the precharge starts while CLK is still stopped. RUN rises again 0.5 us after CLK
returns, and the wake-up completes cleanly from either PCLK state.

Overload. VOUT falls to 1.611 V (tt) and ``zero`` winds from 0.465 to 0.656 V. The peak of
1.942 V after the overload stays below the limit at both corners.

Aborted wake-up. EN falling clears PRE through ENB, and PCG, the gate of the precharge switch MPC,
is then left undriven near VSS (0.04 V at 0.8 us, rising about 10 mV a microsecond at tt). MPC
stays on and holds VOUT at 1.175 V against the discharge switch XMDV, the bleeder and the load.
At tt, RUN rises at 0.93 us, so EN falling at 1.2 us comes after the hold and that power-down is
clean. At ss_cold RUN rises only at 1.61 us, so both events fall inside the precharge and both leave
MPC on. At ff_hot both power-downs are clean and draw what a
clean power-down draws.

Fix
---

The start-up block now judges a lost output by two comparators, which pull the power-on reset and
so restart the wake-up with EN high (design failure "Lost-output comparators and the soft start"):

- VOUT below VDD by 0.12 to 0.16 V (VB6 against VD6) also sets the precharge latch, so VOUT is
  precharged to VDD while CLK is still stopped, the shaper's reset takes PCLK low and the pump
  starts again from the charge half with G1's boot capacitor charged.
- VOUT below its target (VFB 54 to 89 mV below VREFS delayed by 0.3 us) restarts the wake-up from
  wherever VOUT is, without the precharge.

The restart takes RUN low, so the OTA returns to its presets and its integrator's wind-up ends with
the reset. An hv keeper, XPCK, ties PCG to PNW whenever ENI is low, so MPC is off from the first
instant of power-down.

The same runs on the redesigned block (2026-12-25, extracted core), events 1 to 3 on commit
eedbcf4 and events 4 and 5 as noted:

.. list-table::
   :header-rows: 1

   * - Event
     - Corner
     - Lowest VOUT during
     - Highest VOUT after
     - Settling
   * - 1, PCLK low
     - tt
     - 1.002 V
     - 1.812 V
     - 2.92 us
   * - 1, PCLK low
     - ss_cold
     - 0.904 V
     - 1.805 V
     - 3.22 us
   * - 2, PCLK high
     - tt
     - 1.002 V
     - 1.812 V
     - 2.92 us
   * - 2, PCLK high
     - ss_cold
     - 0.904 V
     - 1.805 V
     - 3.22 us
   * - 3, 300 uA
     - tt
     - 1.613 V
     - 1.943 V
     - 2.57 us
   * - 3, 300 uA
     - ss_cold
     - 1.452 V
     - 1.885 V
     - 3.19 us

The power-down current after an aborted wake-up was 0.011 uA (tt, event 4) and 0.001 and 0.003 uA
(ss_cold, events 4 and 5) with a first version of the comparators' switches, and 0.013 uA (tt,
event 5), 1.43 and 1.49 uA (ff_hot, events 4 and 5) on commit 929f23e. With the clock stopped the
lowest VOUT is now where the precharge takes over, just below the below-VDD trip. The overload
does not reach the below-target trip at tt, and its figures are those of the old circuit, inside
the rows. The CI run that covers every row is named in the README.
