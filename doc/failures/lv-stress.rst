Over-voltage on lv devices in transitions
=========================================

Seen, in the runs of 2026-12-23 (schematic): after the start-up stack was fixed (see "Floating
node in the OTA's start-up pull-up"), the highest voltage across any lv device was 1.59 V at tt
and 1.48 V at ss_cold during wake-up, and 1.77 V at ff_hot just after EN falls. The project's rows
allow 1.32 V.

Causes, read from the stress report of each run:

- Wake-up: the inner node of a three-NMOS stack in the gate driver (XC1N to XC3N, which starts the
  charge half) floats once the lower device turns off, and that device's channel charge and gate
  coupling pull it about 0.4 V below VSS, until the junction clamps it. The top device then has
  1.6 V from drain to source for a fraction of a nanosecond.
- Power-down: the precharge PMOS MPC is lv. Its gate is tied to the well (the higher of VDD and
  VOUT) when EN falls, and VOUT is discharged through 4 kOhm faster than the well follows, so gate
  to drain reaches 1.77 V.

Fix in the start-up block:

- MPC's gate is pulled to VSS only while the precharge latch is set, which needs VOUT below VDD.
  Otherwise it follows the higher of VDD and VOUT within an lv threshold (XPCT, XPCE, XPCV), and the
  well switches are lv, so that the well follows too. ``signoff sim signoff/enkshapedpump.toml
  powerdown --corner ff_hot`` (schematic), rerun in a scratch copy to list every device: MPC sees
  1.320 V at most (1.77 V before).
- The power-on reset's weak pull-up hangs from VDD instead of the switched rail PRV: switched on with
  PRV, its channel charge pulled PDET to -0.3 V. It now sees VDD at most (1.65 V before).

What remains, from the same ff_hot power-down run: 140 of 181 lv devices are above 1.32 V. The worst
are the gate driver's NMOS stacks (XC1N 1.64 V and its neighbours), the pump's M4 (1.42 V, drain to
bulk) and the OTA's MN8 (1.41 V) and its start-up and bias-good devices, which are another block's.
A scratch rerun of ``wakeup`` at ff_hot with no load (with its EN pulse and short power-down) adds the
OTA's bias-good and start-up devices at the end of the short power-down (XMBG1, XMBG3 1.45 V, XMSP
1.43 V). Every other device, the start-up block and ``shaper_supply`` included, is below 1.37 V. Those figures
are the overshoot of an ordinary switching gate: at ff_hot VDD is 1.32 V, exactly the limit, and an
output kicked 20 to 40 mV past a rail by its own input edge (Miller coupling) puts its devices above
the limit. The kit's buffers behind the shaper (1.353 V) and the EN input inverter, driven by the
testbench's 200 ps edge (1.347 V), are the highest of these. The rows ``powerdown_lv``,
``wakeup_lv`` and ``wakeup_lv_noload`` therefore stay open until the gate driver's stacks are fixed,
and even then most switching gates exceed the limit at ff_hot by this overshoot alone.
