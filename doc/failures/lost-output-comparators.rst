Lost-output comparators and the soft start
==========================================

The macro restarts its wake-up whenever VOUT is lost with EN high (design failure "Lost output with
EN high and precharge left on after an aborted wake-up"). Two comparators in the start-up block
judge it: VOUT below VDD (VB6 against VD6, both a sixth) and VOUT below its target (VFB against
VREFD, a delayed VREFS). Either one pulls the power-on reset, which resets the shaper, so RUN falls,
the OTA returns to its presets and VREFS follows VFB again. Three first cuts failed in the wake-up.

The runs below are a scratch wake-up deck (EN up at 0.2 us, 100 uA, the first 6 us of ``wakeup``
with the comparators' nodes saved), run by ``signoff sim`` on 2026-12-25 with the drawn core
extracted and the start-up block from its schematic. The deck was not committed.

Below target, tripped at every RUN
----------------------------------

The first cut compared VFB with VREFS, with a width ratio of 8 (trip 54 mV below VREFS at ss_cold).
It tripped about 150 ns after every RUN at ss_cold: the wake-up restarted five times in 5 us and
VOUT was 0.92 V at 6 us. At tt (trip 69 mV) it held, with VREFS 42 mV above VFB at worst.

The cause was the soft-start path. VREF was connected to the soft-start resistor whenever EN was
high, so during HOLD it drove about 1 uA through VREFS and the HOLD switch into the divider. That
lifted VFB and VREFS about halfway from VOUT/6 to VREF. At RUN the HOLD switch opened, VFB fell back
to VOUT/6 at once, and VREFS stood 50 to 60 mV above it before the soft start had begun.

Fix: VREF is connected to the soft-start resistor only once RUN is up, so VREFS equals VFB at RUN.
This also ends the current that the VREF pin sourced during HOLD.

Below target, tripped by the soft start
---------------------------------------

With the step gone, VFB still lagged VREFS by up to 58 mV at ss_cold while the loop followed the
soft start, against a trip of 71 mV with a ratio of 16. The lag is the loop's own, about 0.3 to
0.4 us at the lowest crossover, so the comparator now takes VREFS through 300 k and 1 pF (VREFD,
0.3 us), and the ratio is back to 8. VREFD then stood at most 6 mV (tt), 20 mV (ss_cold) and
6 mV (ff_hot) above VFB in the wake-up, against trips of 69, 54 and 89 mV.

Below VDD, held by the HOLD switch
----------------------------------

The first cut compared VFB with VD6. In HOLD, VFB is tied to VREFS and its capacitor, which the
divider charges through its 100 k, so VFB lagged VOUT through the precharge and the comparator kept
the power-on reset asserted about 1 us longer than the precharge needed (release at 1.80 us at tt,
against 0.86 us before the change).

Fix: the comparator takes VB6, a sixth of VOUT from the foot of the bleeder, which HOLD does not
touch. The reset was then released at 0.64 us at tt and 0.74 us at ss_cold.

VREFS short at RUN
------------------

With 5 pF on VREFS, charged by the divider's 100 k alone in HOLD, VREFS was still 56 mV (tt) and
19 mV (ss_cold) short of VOUT/6 at RUN. The loop first pulled VOUT down, by 74 mV at ss_cold to
0.99 V, 30 mV above the below-VDD trip. Joining VB6 to VREFS in HOLD as well made VB6 lag in turn
and delayed the reset's release to 1.0 us at tt, so it was dropped. The soft start is now 200 k and
2.5 pF, with the same 0.5 us time constant and half the time constant in HOLD. VOUT then dipped by
16 mV at ss_cold after RUN.

Comparator outputs kicked past the rails
----------------------------------------

The first tails and loads were long PMOS (0.15 by 40 um) with their gates on ENB. When EN fell,
their channel charge went into LOK and TOK, which have only their wire and a few gates, and kicked
both to 1.68 V at ss_cold, 0.6 V above VDD, where XLU's junction clamped LOK. The wake-up run's lv
stress read 1.683 V across XLG (drain to source) 128 ns into the 200 ns power-down, against
1.285 V before the comparators. Switching the long devices on their source side by small PMOS on
ENB removed that kick (LOK at most 1.087 V at ss_cold), but as EN rose the forming channel drew
TOK to -0.46 V, which puts 1.54 V across the NAND's gate. The long devices now sit at VDD with
their gates at VSS and never switch, and the small switch is on their drain side.

Floating tails in power-down
----------------------------

With the tail switches open in power-down, the tail nodes LCS and TCS were held only by leakage.
In the CI run started on a clean clone of 929f23e (2026-12-25, stopped once these were seen), the
accuracy runs of mismatch sample 7 at ss_cold (no load and 100 uA) found no operating point, and
the loop run at ff_hot and 100 uA stopped with "timestep too small" at 1.057 us, about 50 ns after
RUN. Each tail now has an NMOS to VSS on ENB. With them, the operating points of both sample 7 runs
converged by dynamic gmin stepping, and the loop run passed the point where it had stopped (scratch
copies of the CI decks; the loop copy was stopped after about 7 CPU minutes, so its figures were
not taken).

The next CI run, on a clean clone of cf93158 (2026-12-25, stopped once these were seen), found no
operating point for two other samples at ss_cold (sample 2 at 100 uA, sample 3 with no load). The
mirror nodes LCD and TCD, diode-connected with no current in power-down, were still held only by
their own subthreshold conductance, which is tiny at -40 C. They too have an NMOS to VSS on ENB
now. With both changes, scratch copies of all 48 accuracy decks (8 samples, 2 loads, 3 corners) and
of the regulation deck at the three corners, cut to their operating point and 20 ns, all ran; the
same copies without the mirror pull-downs reproduced the two failures.

Phase margin after the redesign
-------------------------------

The CI run of commit 6ce5ef7 read a phase margin of 45.13 deg (561 kHz) at ff_hot with no load,
against 48.1 deg before the redesign. A loop run at ff_hot with no load on a copy of commit 03caac0
with XCS at 5 pF (57.7 um square) in place of 2.5 pF gave 46.64 deg (545 kHz) on 2026-12-25. So
about half of the loss comes from VREFS. With the soft-start capacitor halved and its resistor
doubled, VREFS is held less firmly at the loop's frequencies, and part of VFB's swing reaches it
through the OTA's input pair. The rest was not traced; the below-target comparator's gate on VFB is
one candidate. The row is met by 0.13 deg. XCS stays at 2.5 pF, because 5 pF left VREFS short at
RUN (above).
