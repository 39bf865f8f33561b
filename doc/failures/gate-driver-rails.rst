Gate driver nodes pulled past the rails
=======================================

Seen: in ``signoff sim ... wakeup --corner tt --at iload=1e-4`` (schematic) the worst lv device
was XC1N with 1.59 V from drain to source, and a block deck of the gate driver with the pump
switches (VOUT, VG and the enable from sources, PCLK through the kit buffer) listed 54 of the
driver's lv devices above 1.32 V at ff_hot and 15 at tt. Each node was read from the waveforms:

- Inner nodes of the NMOS stacks (XC1N to XC3N, XT1N to XT5N, XP2AN and XP2BN) floated once the
  top device was off, and fell 0.14 to 0.4 V below VSS as the lower gates fell. The output above
  them was at VDD.
- The four slow inverters (XT6, XT7, XC8, XC9, 1 um long) and the weak halves of the sense
  inverters XS3 and XS4 (0.3/1) coupled their input edges into their outputs through the channel
  of a long device that was on, 0.15 to 0.3 V past the rails at tt.
- The hv sense inverters XS1 and XS2B see an input that swings to VOUT, and kicked M1OFF 0.11 V
  below VSS at tt.

Tried first:

- The stacks reordered, the input that falls first at the bottom, so that the inner nodes are
  charged from the output instead. The gates of the devices above were then bootstrapped through
  their channels as the output rose: M3OFF, held high through the 0.3/1 PMOS only, reached 1.56 V
  at tt and 1.79 V at ff_hot.
- hv inverters for the delay: no stress, but hv delay spreads about 2.5 times over the corners.
  Every gap at ss_cold grew by 1.1 to 1.9 ns and wake-up at ss_cold went from 7.41 to 7.76 us,
  while the break at ff_hot fell to 1.68 ns.

Fix:

- Keepers hold the inner nodes of each stack at VSS while its top device is off (XTKA and XTKB on
  PCLKN, XCKA and XCKB on PCLK, XP2K on XTE). Each keeper is switched by a signal a stage ahead of
  the top device's gate, so that the two are never on together while the output is high. For this
  the transfer stack's top device now takes PCLKD, a stage behind PCLKN.
- The slow stages are short switching devices starved by long ones whose gates sit on the rails,
  into 15 fF (XT6, XC8), followed by a short inverter. The long devices never switch, and their
  delay keeps the old flat spread over the corners.
- XS3 and XS4 have their weak side as a short switch in series with a long device on a rail.
- XS1 and XS2B are 0.7 um wide instead of 1 um.

Result: ``signoff sim ... wakeup`` and ``powerdown`` at each corner (schematic, 100 uA), the
gate driver's devices read from the waveforms of the same runs:

=========  =============================  ============================  =====================
Corner     Gate driver, wake-up           Gate driver, power-down       Wake-up time
=========  =============================  ============================  =====================
tt         1.281 V (was 1.591 V)          1.281 V                       6.08 us (was 6.21 us)
ss_cold    1.177 V                        1.183 V                       7.41 us (was 7.41 us)
ff_hot     1.372 V (was 1.651 V)          1.378 V                       4.45 us (was 4.53 us)
=========  =============================  ============================  =====================

In ``signoff sim ... regulation --at iload=1e-4`` the smallest gap is 1.66 ns at ff_hot (was
2.12 ns) and 3.70 ns at ss_cold, CT ends 1.4 mV short at ff_hot and 5.2 mV at ss_cold and 125 C,
and VOUT is 1.7970, 1.7969 and 1.7955 V at ff_hot, ss_cold and ss_cold 125 C. The same deck at tt
gives 1.7985 V, 47.5 % and a smallest gap of 2.25 ns.

Still open at ff_hot: at 1.32 V every lv node overshoots its rail by 30 to 60 mV at a fast edge,
through the gate-drain capacitance of the device that drives it, also in the kit's own cells
(PCLK from sg13g2_buf_2 reaches 1.335 V and RUN 1.343 V in the same run). An inverter chain at
ff_hot overshot by 48 mV. No lv logic at VDD = 1.32 V holds every terminal pair within 1.32 V
through an edge, so the row can be met there only with hv logic, whose stage delay at ss_cold is
about ten times an lv stage's (1.17 ns against 0.11 ns for two stages of a chain).

Note on the simulator: with ``chgtol = 1e-12`` a node held only through a device near its
threshold drifts. XTA crept from 1.31 to 1.42 V within 1 ns at ff_hot while no neighbour was above
1.32 V, and settled at 1.05 V with the default charge tolerance. With the keepers no node of the
driver floats in regulation, but a stress figure near the limit should be checked against a run
with the default tolerance.
