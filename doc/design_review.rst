Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added two cases (S1, S2).
The first whole circuit was then reviewed from its netlists, testbenches and a whole sign-off run
(F1 to F8), and the plan it changed was reviewed once more (F9 to F14). The circuit with its core
drawn and extracted was reviewed from its netlists and its findings run in sequences that no
testbench visited (G1 to G6). Finds made later, in runs and reads after that review, follow (H1 on).
Each finding has a fix in the design and a testbench or run that shows it. Rows named in the last
column are rows of ``signoff/enkshapedpump.toml``; a row that is not met yet stands in
``signoff/pending``. Figures are in the README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - M1's source sits at VDD with its body at VSS, so its threshold rises to about 1.1 V at
       ss -40 C and a 2 VDD gate cannot turn it on hard.
     - G1 swings from VDD to VDD + 0.85 VOUT on a boot capacitor charged to VDD and stacked on
       VOUT, refreshed by a cross-coupled hv NMOS pair.
     - ``regulation`` prints the CT shortfall at the end of the charge half: rows
       ``ct_shortfall`` (ss -40 C) and ``ct_shortfall_hot`` (ss 125 C); rows ``function``,
       ``efficiency``.
   * - R2
     - serious
     - With fixed non-overlap and 3 ns of level-shifter delay, M3 turns on while M2 conducts and
       shorts VOUT through Cfly.
     - Each half starts only once every switch of the other half is sensed off at its own
       threshold, then two slow inverters add about 0.6 ns. M4 waits for M2 as well.
     - ``regulation`` prints the four gaps (M1/M2, M3/M4, M2/M3, M1/M4) at device thresholds
       taken from replicas in the testbench: row ``break_before_make`` at every corner.
   * - R3
     - serious
     - The supply budget left out plate and junction charges and the bleeder.
     - Budget kept item by item. The shaper's OpenSTA current is added to the analog current.
     - rows ``noload_current`` and ``efficiency``; ``make supply-table`` (outside CI) measures
       each block's current from VDD and VOUT, in the note "Supply current by block" and the
       datasheet.
   * - R4
     - fatal
     - Free-running flops in power-down drew 1.7 uA, and 36 flops at 40 MHz drew 40 uA.
     - Every flop behind a clock gate on the enable, only the period counter at 40 MHz.
     - ``powerdown`` (its post simulates the synthesised shaper on the kit's transistors with CLK
       running, behind its switched supply, in a deck of its own); ``regulation`` prints
       ``shaper_iop_ua``; row ``powerdown_current``; ``shaper_flow`` prints the routed block's
       current.
   * - R5
     - serious
     - A floating CB in power-down is pushed to -1.1 V, and M4 then sees 1.7 V.
     - Power-down is the charge half without M1: M3 holds CB, G1 and G1X are pulled to VSS.
     - ``powerdown`` and ``wakeup`` print the lowest CB and the highest voltage across any lv
       device (every lv instance from the expanded netlist): rows ``powerdown_cb``,
       ``powerdown_lv``, ``wakeup_cb``, ``wakeup_lv``. CB holds; the lv rows are still pending
       (see F5).
   * - R6
     - serious
     - VG and Cc parked at VDD need 10 us to unwind at wake-up.
     - The control node and Cc are held at a replica preset until RUN; VREFS starts at VFB.
     - row ``wakeup``.
   * - R7
     - serious
     - The pass device's gm changes 8 to 21 times with load, which squeezes the zero.
     - 5 uA bleeder, zero below the lowest crossover.
     - ``loop`` at 0 and 100 uA: row ``phase_margin``; ``make load-step`` at tt and ss_cold,
       recorded in the README.
   * - R8
     - serious
     - CPU time of the corner and mismatch runs exceeds the CI aim.
     - 10 us mismatch runs, one multi-tone loop run, every testbench prints ``cpu_s``.
     - CI wall time in the README.
   * - R9
     - serious
     - Reseeding at every wake-up skews the level histogram of a 400 us record.
     - Each round of 16 levels visits every level once, scrambled by an LFSR word per round.
     - ``shaper_bench`` checks every round's histogram and order against its reference model
       (row ``shaper_bench``). The bench ``model`` runs 13 whole rounds with each clock: rows
       ``tone_reduction`` and ``tone_reduction_stretch``.
   * - R10
     - minor
     - A level change is a small load step and adds ripple.
     - The ripple window spans eight level holds.
     - row ``ripple``; the model carries the non-overlap delays and the gate driver's charge per
       period, and its ripple over the same window is held to the transistors': row
       ``model_ripple``.
   * - R11
     - minor
     - With EN high while VDD ramps the shaper is never reset, and a zero LFSR never spreads.
     - Power-on reset into every flop's reset; a zero LFSR reloads the seed.
     - ``shaper_bench`` (forced zero state, POR in the middle of a level hold; row
       ``shaper_bench``) and its Icarus reset test on the RTL and the gate netlist (row
       ``shaper_reset``); ``bias_start`` ramps VDD with EN high: rows ``ramp_final``,
       ``ramp_vout_peak``, ``ramp_g1_peak``.
   * - R12
     - minor
     - A 50 ns EN-low pulse reaches the analog side but may be missed by the shaper.
     - A 100 ns EN filter with a Schmitt trigger, shared by both sides.
     - ``wakeup`` gives a 50 ns EN-low pulse and then a 200 ns power-down once VOUT has
       settled: rows ``en_glitch_low``, ``en_glitch_high`` and ``short_powerdown``.
   * - R13
     - minor
     - VDRV swings at each transfer start and kicks VG through MPP's gate-drain capacitance.
     - 40 pF on VDRV, so the pass device conducts through the whole period, 0.38 pF from VG to
       VDD, VG a diode-connected node; M4 turns on after M2.
     - ``regulation`` prints ``vg_kick_mv``: row ``vg_kick`` at every corner.
   * - R14
     - minor
     - The wake-up budget was added up wrongly.
     - Budget recomputed.
     - row ``wakeup``.
   * - S1
     - serious
     - EN rising before CLK, or VDD ramping with EN high while POR holds the shaper: the loop winds
       up and VOUT heads for 2 VDD.
     - RUN rises once the shaper's run (8 pump periods after its reset release) and the OTA's
       bias-good flag are both high. Until then
       the OTA holds its presets, VREFS follows VFB, a lost VOUT is precharged to VDD and the gate driver
       runs only the charge half. In a slow VDD ramp the pump started before VDD could carry the
       load, lost VOUT, and could not restart (G1 is stacked on VOUT); the start-up block now
       resets the shaper whenever VOUT falls about an hv threshold below VDD, which restarts the
       wake-up from a precharged VOUT. On the extracted core the integrator wound up while the
       pump lacked headroom, and the ramp overshot at ff_hot; an anti-windup clamp on the OTA's
       integrator node now holds it (design failure "VOUT overshoot after a slow supply ramp").
       A VOUT held 0.5 V below VDD can still stall the gate driver (design failure "Rows missed
       on the extracted core").
     - ``sequence`` (CLK 2.8 us after EN): rows ``sequence_vout_peak``, ``sequence_g1_peak``,
       ``sequence_final``; ``bias_start`` ramp rows.
   * - S2
     - serious
     - Slow devices at 1.08 V are weakest at 125 C, a crossing that no locked corner reaches.
     - Switches sized for the hot end (M1 61 ohm, M3 23 ohm, M2 122 ohm at ss 125 C).
     - rows ``function_ss_hot`` and ``ct_shortfall_hot`` (ss_cold corner run at 125 C); ``make crossings``
       runs each block's shortest testbench there and at three more crossings (note "Crossings of
       the operating ranges").
   * - F1
     - serious
     - The power-on reset took EN through two inverters, not through the EN filter, so a 50 ns
       EN-low pulse reset the shaper and VOUT fell to 1.167 V.
     - The power-on reset takes the filtered enable, as every other block does.
     - ``wakeup`` gives a 50 ns EN-low pulse once VOUT has settled: rows ``en_glitch_low`` and
       ``en_glitch_high`` at every corner.
   * - F2
     - serious
     - At ss -40 C the precharge switch stayed on in power-down against the VOUT discharge
       (166.5 uA).
     - The precharge switch's gate is pulled to VDD in power-down by a device with the whole
       supply as overdrive, and follows the higher of VDD and VOUT otherwise.
     - ``powerdown``: row ``powerdown_current`` at every corner.
   * - F3
     - serious
     - At ff_hot the shaper's cells leaked 6.8 uA in power-down.
     - The shaper's cells sit on VDDS behind a header (``shaper_supply``) that opens in
       power-down. PCLK and SRUN are clamped low while VDDS is off, and the shaper's enable SHEN
       rises only once VDDS is back.
     - ``powerdown`` simulates the synthesised shaper on the kit's cell transistors behind the
       switch: row ``powerdown_current``. ``shaper_wake`` wakes the switched shaper on
       transistors beside its RTL at ss_cold and ff_hot: rows ``shaper_wake_rail`` and
       ``shaper_wake_edges``.
   * - F4
     - serious
     - The PI zero at 50 kHz left a closed-loop tail of about 3 us, so VOUT still drifted 10 mV
       across the ripple window at ss_cold and wake-up took 7.41 us.
     - Current-mode pass device (F9), zero near a third of the crossover.
     - ``regulation`` prints ``drift_mv``: row ``vout_drift``; rows ``wakeup``, ``ripple``,
       ``phase_margin``; the ``load_step`` run.
   * - F5
     - serious
     - lv devices saw 1.77 V in power-down (the precharge PMOS) and 1.65 V at wake-up (stack
       nodes in the gate driver).
     - The precharge PMOS's gate and well follow the higher of VDD and VOUT; keepers hold the
       gate driver's stack nodes; no long device switches in a delay stage.
     - ``powerdown`` and ``wakeup`` print the highest voltage across any lv device: rows
       ``powerdown_lv``, ``wakeup_lv``, ``wakeup_lv_noload``, all three still on the pending list
       (1.45 V and 1.60 V at ff_hot, where lv gates overshoot a 1.32 V rail at their own edges).
   * - F6
     - minor
     - VG's kick was 14.6 mV at ff_hot.
     - VG is now a diode-connected node that the pass device mirrors, with a low impedance.
     - row ``vg_kick`` at every corner.
   * - F7
     - serious
     - CI took 49 minutes on 8 cores before any extraction.
     - Shorter settling (F4), shorter accuracy, regulation and loop windows. No cheaper cure for
       the 200 ps step limit was found (design failure "Cost of the 200 ps step limit"). The own
       rows stand longest run first and the accuracy window is 1 us (design failure "CI past its
       two hours"). The CI run of 0e77993 took 114 minutes on 8 EPYC cores; on 8 Xeon cores a CI
       run of the same circuits took 160 minutes, its lock's runs alone about 110.
     - CI wall time in the README; every testbench prints ``cpu_s``. Still above 30 minutes, so
       ``ci_time`` stays on the pending list.
   * - F8
     - minor
     - Efficiency was 47.3 % at tt before any layout parasitic, and the shaper drew 27.1 uA
       against 15 uA budgeted.
     - Kept; the extracted run decides. It gave 44.69 % at tt with the first gate driver layout
       and 46.04 % with the second, whose stages sit side by side (design failure "Efficiency
       lost to the drawn gate driver's wiring"), and 45.60 % with the OTA's anti-windup clamp
       (CI run of e49a806).
     - row ``efficiency`` on the extracted core.
   * - F9
     - fatal
     - A PI controller on a plant whose gain follows the load 14 : 1 cannot keep a 1 us time
       constant and 45 deg of margin at both loads.
     - The OTA drives a degenerated transconductor into a diode-connected PMOS that the pass
       device mirrors at 1 : 40, so the plant no longer follows the load.
     - ``loop`` prints ``crossover_khz`` at 0 and 100 uA: row ``phase_margin``; the ``load_step``
       run.
   * - F10
     - serious
     - The fixed 32-period RUN hold left the wake-up budget about 1.2 us short.
     - RUN is the shaper's run, 8 pump periods after its reset release, and the OTA's bias-good
       flag; soft-start from VOUT/6 at RUN.
     - row ``wakeup`` at every corner (budget 6 us, limit 8 us).
   * - F11
     - serious
     - With the shaper's header open, VDDS would float and an always-on gate that senses it
       would draw up to 50 uA at ff_hot.
     - VDDS is pulled to VSS in power-down; SHEN is a delayed copy of the header's enable.
     - ``powerdown`` (the shaper's cells behind the switch) and ``shaper_wake``; the planted fault
       ``shen_delay_short`` (the rail-good delay a tenth as long) fails ``shaper_wake_rail``.
   * - F12
     - serious
     - A short power-down left VOUT above VDD while the precharge closed, which drained VOUT into
       VDD and put 1.75 V across an lv switch.
     - The precharge is enabled by a latch that is set only when VOUT is found below VDD, and
       cleared by RUN or power-down.
     - ``wakeup`` gives a 200 ns power-down once VOUT has settled: row ``short_powerdown`` at 0
       and 100 uA at ss_cold and ff_hot; rows ``wakeup_lv`` and ``wakeup_lv_noload``.
   * - F13
     - serious
     - The planned runs added up to about 35 minutes on 8 cores before the extracted core.
     - Loop record of 14 us once the crossover is above 300 kHz; accuracy and regulation
       windows moved up once the loop settles.
     - CI wall time in the README (with F7); ``ci_time`` on the pending list.
   * - F14
     - minor
     - The shaper's reset is released asynchronously to the running clock.
     - A two-flop synchroniser on the gated clock releases the period counter; SHEN holds the
       asynchronous clear until VDDS is back.
     - ``make shaper-check``; ``shaper_wake`` (PCLK's first edges against the RTL's).
   * - G1
     - fatal
     - A lost output with EN high was seen only below VDD less an hv threshold. CLK stopped for 8 us
       at tt and 100 uA let VOUT fall to 0.68 V with RUN high. Stopped with PCLK low, VOUT overshot
       to 2.051 V when CLK returned. Stopped with PCLK high, it stayed at 0.681 V for good.
     - Two comparators in the start-up block pull the power-on reset: VOUT below VDD by 0.12 to
       0.16 V (VB6 against VD6), which also sets the precharge latch, and VOUT below its target
       (VFB against VREFS delayed by 0.3 us, trip 54 to 89 mV at VFB). The reset restarts the
       wake-up, so RUN falls and the OTA returns to its presets, which bounds the integrator's
       wind-up. VREF drives the soft start only once RUN is up (design failure "Lost-output
       comparators and the soft start").
     - ``recovery``: rows ``recovery_clock_low_peak``, ``recovery_clock_high_peak``,
       ``recovery_overload_peak`` (at most 1.98 V) and the three ``_settle`` rows (within 2 % in
       8 us), at tt and ss_cold.
   * - G2
     - serious
     - EN falling during the precharge or the hold left PCG undriven, so MPC stayed on in
       power-down: 167 uA at ss_cold and 215 uA at tt.
     - The hv keeper XPCK ties PCG to the n-well PNW, the higher of VDD and VOUT, whenever ENI is
       low. It also removes the second operating point of design failure "Second operating point
       in power-down".
     - ``recovery``: rows ``recovery_abort_precharge`` (EN low at 0.6 us) and
       ``recovery_abort_hold`` (EN low at 1.2 us) at every corner. PCG is low from ENI's rise to
       RUN, so the precharge lasts the whole hold. The 0.6 us event falls inside both at every
       corner, and the 1.2 us event falls inside them at ss_cold and 0.2 to 0.3 us after RUN at tt
       and ff_hot (RUN at 0.98, 1.61 and 0.93 us in the CI run of commit 6ce5ef7).
   * - G3
     - minor
     - The ripple and drift window always held levels 4 to 11 of the first round.
     - The shaper's seed is 0007, so the window holds levels 3, 2, 1, 0, 15, 14, 13 and 12, with
       the extreme levels and the step from 0 to 15.
     - rows ``ripple`` and ``vout_drift`` at every corner.
   * - G4
     - serious
     - In the slow supply ramp the RTL starts where the bridges switch, not where the shaper's
       cells would, and the ramp runs at one rate only.
     - The ramp runs also with the synthesised shaper on the kit's cells, at 20 us and 200 us.
     - Not built yet: ``ramp_cells`` on the pending list.
   * - G5
     - serious
     - The efficiency margin at tt was 0.6 points with the shaper's power from the unrouted
       netlist.
     - The shaper's power from the routed block, and 1.5 points of margin.
     - Bench ``shaper_flow`` prints the routed block's current, 31.8 uA at typical against 27.1 uA
       from the unrouted netlist, and the supply rows add it. The efficiency at tt is 0.63 points
       above its limit (note "Efficiency margin"): ``routed_power`` on the pending list.
   * - G6
     - serious
     - The model's only check against the transistors was its ripple, so a line that the
       transistors have and the model lacks could overstate the tone reduction.
     - The model's spectrum is compared with the transistors' over one whole round with both
       clocks, largest tones within 2 dB.
     - ``make model-compare``, outside CI, run end to end on 2026-12-26: largest tones within
       0.95 dB (spread) and 0.30 dB (fixed), in the note "Real-number model" and the datasheet.
   * - H1
     - minor
     - Documents named only the 100 kHz RBW; a max-hold trace reads under 8 dB of reduction.
     - Datasheet and model note name the Welch power average; max-hold is a datasheet limitation.
     - Documents only; no max-hold bench.
   * - H2
     - serious
     - The testbench load sank 101.7 uA, so efficiency read 45.20 %; at 100 uA it was 44.91 %.
     - Cascode load; bleeder twice as long: 45.63 %.
     - Rows ``load_current``, ``load_current_ss_hot`` and ``efficiency``.
   * - H3
     - serious
     - Recovery's event 2 stopped CLK with PCLK low, as event 1 did: its gate sampled PCLK before the
       edge moved it, so G1's case with PCLK high was never run.
     - The gate samples PCLK 2 ns after CLK's falling edge. PCLK now starts the stop high; the
       macro's reset takes it low.
     - Rows ``recovery_clock_low_state``, ``recovery_clock_high_state`` and the recovery rows.
   * - H4
     - minor
     - Two wide Metal3 VDD straps in pump_switches faced wide straps 0.4 um away over 11 um (M3.f);
       the kit's deck missed it.
     - Each VDD strap ends 9.5 um past its device's edge.
     - ``make wide-space`` in CI; planted ``vdd_strap_run.patch``.
