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
2. An anti-windup clamp on ``zero``, the integrator's node. MAW, an lv PMOS from ``zero`` to VSS,
   has its gate a PMOS threshold below ``aw_ref``, the gate of a quarter-scale copy of MG and RS
   fed two reference units and a quarter of MPS. It is placed on ``zero`` rather than on ``ctl``
   so that the proportional path keeps its full swing in a wake-up or a load step.

We ran the ramp alone (the second half of ``bias_start``, 30 us) on copies of the CI run's decks
with the clamp added to the extracted OTA netlist, for three widths of MAW against MAD (scratch
runs of 2026-12-24, extracted core). The final VOUT is the mean over the last 4 us, at 100 uA.

===================  ===========  ==========  ==============  =====================
MAW : MAD            peak ff_hot  peak tt     peak ss_cold    final VOUT ss_cold
===================  ===========  ==========  ==============  =====================
no clamp             1.9835 V     1.9783 V    1.8691 V        1.8041 V
1 : 1                1.8944 V     1.8610 V    1.7964 V        1.7789 V
1 : 4                1.9290 V     not run     1.8261 V        1.7908 V
1 : 8                1.9442 V     1.9235 V    1.8400 V        1.7953 V
===================  ===========  ==========  ==============  =====================

The clamp's reference follows the corners less than the running level of ``zero`` does. Both are
set mostly by MG's threshold, but the reference's current is a multiple of the reference unit,
which is about 2.3 times larger at ff_hot than at ss_cold, while the running level carries the
fixed 2.5 uA of the full load. So ``aw_ref`` sits 0.31 V above the running ``zero`` at ff_hot and
only 32 mV above it at ss_cold, where MAW's subthreshold current into ``zero`` (about 21 nA at
1 : 8) is an offset of the OTA and lowers VOUT by 9 mV. A narrower MAW trades that offset for a
higher clamp at ff_hot. We kept 1 : 8, with 36 mV of margin on the peak.

Fix: the clamp at 1 : 8 is in ``cells/ota.spice`` and drawn in ``layout/ota.py``. With the OTA
drawn again and extracted, ``signoff sim signoff/enkshapedpump.toml bias_start --corner ff_hot``
(2026-12-24) gave a ramp peak of 1.9446 V and a final VOUT of 1.803 V. The clamp's replica costs
3.1 uA: at tt the no-load supply current went from 125.1 to 128.2 uA and the efficiency from
46.04 to 45.60 % (``regulation --corner tt``), and the wake-up at ss_cold from 3.06 to 3.19 us
(``wakeup --corner ss_cold``), all on the extracted core.
