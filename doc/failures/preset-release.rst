Preset release kicked the bias line
===================================

Seen: ``signoff sim signoff/enkshapedpump.toml ota_block --corner tt`` (schematic) on the first
current-mode OTA printed a 41 mV step on ctl within 40 ns of RUN, and the pass current fell from 43
to 6 uA before it recovered.

Cause, from the same run with ctl, pbias and vdd_bias saved: the preset's current source (36 um
PMOS on pbias) was switched off by a header in its source. As the source node fell, the device's
gate capacitance pulled pbias down by 12 mV for about 50 ns, so every mirror on pbias, the OTA's
tail and the standing current into VG among them, carried more current for that time.

Fix: the preset and the boost sources are switched at their gates instead. A transmission gate
joins the gate to pbias during the hold, and a PMOS pulls it to vdd_bias after it; the source stays
on vdd_bias. The same bench then printed 5.0 mV, and 7.0 mV once a small switch on ctl was put
back (see below). A hold switch on ctl had been taken out while hunting this step; without it, at
ss_cold, the OTA's own start-up current held ctl 0.1 V below the preset and the flag came late.
