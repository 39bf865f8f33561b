Bias-good latch held at mid-rail at slow, cold
==============================================

Seen: in a block deck of the OTA with a linear pump model (ENI at 1 us, RUN at 3 us), the new
bias-good flag rose cleanly at tt and ff_hot, but at ss_cold BIASOK stopped at 0.565 V (1.08 V
supply) and stayed there for more than 1 us.

Cause: the sense device that compares the diode current against a reference unit was powered
through a PMOS gated by BIASOK itself, to save its current once the flag was set. As BIASOK rose,
the sense current fell and the set input of the latch went low again. This negative loop around
the latch balanced the latch's own positive loop at mid-rail where the lv devices at -40 C have
little gain.

Fix: the sense device is powered only while the presets hold (gated by holdb), which does not
depend on the flag. The latch alone then holds BIASOK until ENI falls. The same deck rerun gave a
clean edge at every corner.
