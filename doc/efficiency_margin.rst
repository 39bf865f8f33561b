Efficiency margin
=================

The specification asks for at least 45 % at 100 uA, 1.2 V, typical. The plan keeps 1.5 points of
margin on it (design review finding G5). The supply table by block (note "Supply current by block")
shows where the current goes: the startup block's bleeder and the divider take their current from
VOUT, and each uA taken from VOUT costs about 2 uA at VDD, since the pump delivers it. The input
current counts the shaper from its routed block (31.8 uA at typical).

Each change below ran on a scratch copy of the project with the testbench load that sinks exactly
100 uA: ``signoff sim signoff/enkshapedpump.toml regulation --corner tt --at iload=1e-4``, on
2026-12-26, extracted core. The phase margin is that of ``... loop --corner ff_hot --at iload=0``,
the tightest phase-margin case. The loop runs marked (a) were made on 2026-12-25 with the earlier
load, a simple mirror, which at no load carries no current either.

.. list-table::
   :header-rows: 1

   * - Change
     - Input current at 100 uA
     - Efficiency (tt)
     - Phase margin (ff_hot, no load)
     - Crossover
   * - none (bleeder 360 kOhm)
     - 334.40 uA
     - 44.91 %
     - 45.13 deg
     - 561 kHz
   * - bleeder twice as long (XRB1 1154 um, XRB2 230 um, 2.5 uA): adopted
     - 329.20 uA
     - 45.62 %
     - 45.06 deg
     - 554 kHz
   * - divider units half as wide (twice the resistance)
     - 331.85 uA
     - 45.25 %
     - 40.11 deg (a)
     - 549 kHz (a)
   * - both
     - 326.65 uA
     - 45.98 %
     - 40.18 deg (a)
     - 542 kHz (a)
   * - longer bleeder, and the power-on reset's divider twice as long (1.2 MOhm)
     - 328.18 uA
     - 45.76 %
     - 44.73 deg (a)
     - 554 kHz (a)

The longer bleeder is in the design. It leaves the phase margin where it was, and at ss_cold it
moved the load step's excursion from 108.04 to 108.58 mV (``signoff sim ... load_step --corner
ss_cold``, 2026-12-26, on scratch copies with and without it). The divider's higher resistance moves
the VFB pole down and costs 5 deg, which fails the phase margin row, so it is out. With the power-on
reset's divider also made twice as long the gain is 0.14 points more, but that loop run read
44.73 deg, under the row's 45 deg. The reset's divider does not sit in the loop, so the 0.3 deg
between these two runs most likely comes from the spread of the multi-tone measurement rather than
from the loop; either way the no-load margin at ff_hot sits within that spread of its limit.

With the design as it is now the efficiency at tt is 45.63 %, 0.63 points above its limit (CI run of
0e77993, whose pump_switches straps differ from those of the trials above), short of the plan's 1.5
points. The rest
has to come from the clamp's leak, the gate driver's current from VOUT or the shaper's clock power,
and each such change needs the loop at every corner and load, so it waits for the loop's next
design pass.
