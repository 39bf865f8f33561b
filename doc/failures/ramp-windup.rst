VOUT overshoot after a slow supply ramp
=======================================

Seen in ``bias_start``'s ramp (VDD from 0 to 1.32 V in 20 us with EN high, 100 uA) on the extracted
core: VOUT peaked at 2.015 V at ff_hot with the first gate driver layout (CI, 2026-12-24), and at
1.9835 V with the second (``signoff sim signoff/enkshapedpump.toml bias_start --corner ff_hot,ss_cold``,
2026-12-24). The row allows 1.98 V. The schematic gave 1.970 V.

Cause, from the same ramp at ff_hot rerun on the extracted core with the OTA's nodes saved (second
gate driver layout, ``signoff sim`` of a copy of ``bias_start``, 2026-12-24): RUN rose at
12.7 us with VDD at 0.84 V. The soft-start brought VREFS to 0.3 V by 14.5 us, but the pump could
not lift VOUT past about twice VDD less its drops, so VFB stayed below VREFS until 15.5 us
(VDD = 1.02 V). Meanwhile the integrator wound up: ``zero`` went from its preset of 0.36 V to 0.78 V
and ``ctl`` to 0.84 V, against 0.38 V in regulation. Once VDD gave the pump headroom, VOUT passed
1.8 V with the pass device fully driven, and the integrator took about 3 us to unwind (``zero``
back to 0.48 V at 18.5 us), and VOUT peaked near 17.5 us.

Attempts:

1. The gate driver placed again (design failure "Rows missed on the extracted core"): 2.015 to
   1.9835 V at ff_hot, since the pump recovers sooner from the lost start.

Fix: not made yet. The row stays on the pending list. A slower soft-start would cut the wind-up,
but by estimate (not run) a time constant of 1 us would leave VREFS about 3 mV low when the
accuracy window opens at ss_cold, which is 20 mV on VOUT. The next attempt is an anti-windup clamp on ``ctl``: a replica
of the preset branch (MGR and RSR) fed about twice the preset current, so that the clamp follows
the corner as MG does and limits the pass current to about twice the full load.
