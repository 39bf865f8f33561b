Precharge switch left on in power-down at slow, cold
====================================================

Seen: the whole ``signoff run`` of 2026-12-23 (schematic) gave 166.5 uA in power-down at ss_cold,
with VOUT held at 1.03 V instead of discharged; at tt the analog blocks drew 0.01 uA and at ff_hot
0.99 uA.

Cause, from the circuit: in power-down the precharge PMOS MPC is turned off only through XPCD, an
hv PMOS from the well node to MPC's gate, gated by ENI. At ss and -40 C its threshold is close to
the 1.08 V that it gets, so MPC's gate is left low, MPC stays on from VDD into VOUT, and the
discharge NMOS XMDV draws the current against it.

Fix: in power-down MPC's gate is pulled to VDD by two lv PMOS in series, XPCE (gated by ENI) and
XPCV (gated by VOUT), which have the whole supply as overdrive once VOUT is below VDD, while XPCT holds
the gate at VOUT as long as VOUT is above VDD. XPCR, the pull-up to VOUT in operation, is open in
power-down. ``signoff sim signoff/enkshapedpump.toml powerdown`` (schematic, shaper behind its power
switch): 0.0049 uA at ss_cold, 1.24 uA at ff_hot.
