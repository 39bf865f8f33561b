Start-up logic disturbed by its own edges
=========================================

Seen in block runs of the start-up block with the shaper's supply, the OTA, the divider and the
d_cosim shaper (scratch decks, schematic, a current source standing in for the pump), tt and ff_hot,
while the precharge latch was being built:

- The precharge latch was set at the end of a short power-down although VOUT was 1.67 V, above VDD.
  VLD jumped to 0.8 V as ENI rose and PRE went high, so MPC's gate went to VSS and VOUT was drained
  into VDD.
- The n-well PNW of MPC rose 0.1 V above VDD near the end of the precharge, with MPC's gate at VSS.
  At ff_hot that is more than 1.32 V from gate to well.
- Inner nodes of series stacks floated between two devices that were off and were kicked past the
  rails by the channel charge of the device that turned off: 1.50 V across XLR3P (the first latch's
  three-PMOS NOR) and 1.31 V across XHL2P at tt, 1.51 V across XPR1N (the power-on reset's NAND) at
  ff_hot.
- The latch's weak PMOS XLI1P drew PREN to -0.13 V as it turned on at the latch's reset (1.45 V at
  ff_hot).

Causes and fixes:

- VLD: the sink MVS was gated by ENI, and its 3 um2 of gate coupled the ENI edge into VLD. MVS now
  has its gate on VDD. In power-down MVD hangs from PRV, which is off, and MVC holds VLD at VSS, so
  the sink may stay on.
- PNW: with VOUT near VDD neither well switch conducts, and VOUT's last rise coupled into the well
  through MPC's drain junction. XMW3, gated by MPC's gate, ties the well to VDD while MPC conducts, and
  the well carries an estimated 30 fF.
- Stacks: the latch is now ratioed, two weak inverters set and cleared by single NMOS, with no stack.
  In the remaining NAND and NOR gates the input that switches off first sits at the supply end, so
  that the inner node is still tied to the output when the last device turns off: ENI at the foot of
  the shaper supply's NAND, SRUN at the foot of the RUN NAND, RUN on top of the HOLD NOR. The power-on
  reset lost its ENI input (SHEN holds the shaper in reset in power-down) and has PGOOD at its foot.
- XLI1P is 0.15 um by 0.5 um instead of 0.3 um by 1 um: the same current, a quarter of the charge.

Rerun of the same block deck at ff_hot: the latch stays clear after the short power-down, and the
start-up block's devices see at most 1.36 V, the switching overshoot that every gate shows at
1.32 V (see "Over-voltage on lv devices in transitions").
