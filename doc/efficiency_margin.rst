Efficiency margin: first trials
===============================

With the shaper's routed current in the supply rows, the efficiency at tt is 45.20 % against the
limit of 45 % (CI run of commit 8631b53), where the plan keeps at least 1.5 points of margin (design
review finding G5). To reach 46.5 % the macro must draw about 9.4 uA less at 100 uA. The supply
table by block (note "Supply current by block") shows where the current goes: the startup block's
bleeder takes 5.1 uA and the divider 2.5 uA from VOUT, and each uA taken from VOUT costs about 2 uA
at VDD.

We tried two changes on scratch copies of commit 3a02cfb, none of them adopted yet. Each ran
``signoff sim signoff/enkshapedpump.toml regulation --corner tt --at iload=1e-4`` and ``... loop
--corner ff_hot --at iload=0`` on 2026-12-25 (extracted core). The loop at ff_hot with no load is
the tightest phase-margin case.

.. list-table::
   :header-rows: 1

   * - Change
     - Input current at 100 uA
     - Efficiency (tt)
     - Phase margin (ff_hot, no load)
     - Crossover
   * - none (CI run of 8631b53)
     - 337.88 uA
     - 45.20 %
     - 45.13 deg
     - 561 kHz
   * - bleeder twice as long (XRB1 1154 um, XRB2 230 um, 2.6 uA)
     - 332.66 uA
     - 45.91 %
     - 45.06 deg
     - 554 kHz
   * - divider units half as wide (twice the resistance)
     - 335.32 uA
     - 45.55 %
     - 40.11 deg
     - 549 kHz
   * - both
     - 330.11 uA
     - 46.27 %
     - 40.18 deg
     - 542 kHz
   * - longer bleeder, and the power-on reset's divider twice as long (1.2 MOhm)
     - 331.64 uA
     - 46.05 %
     - 44.73 deg
     - 554 kHz

The divider's higher resistance moves the VFB pole down and costs 5 deg, which fails the phase
margin row, so it is out. The longer bleeder gains 0.71 points and leaves the margin where it was,
but alone it does not reach 46.5 %. With the power-on reset's divider also made twice as long the
gain is 0.85 points, but that run read 44.73 deg, under the row's 45 deg. The reset's divider does
not sit in the loop, so the 0.33 deg between these two runs most likely comes from the spread of
the multi-tone measurement rather than from the loop. Either way the no-load margin at ff_hot sits
within that spread of its limit, so the efficiency work needs the loop's next design pass too. The wake-up at ss_cold with both startup changes read 4.21 us (4.19 us before). The remaining 0.6 points have to come from the clamp's leak, the
gate driver's 19.7 uA from VOUT or the shaper's clock power, and each change needs the loop at every
corner and load.
