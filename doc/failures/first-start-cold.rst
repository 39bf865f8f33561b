First start lost at slow, cold
==============================

Seen: ``signoff sim signoff/enkshapedpump.toml wakeup --corner ss_cold`` (100 uA, schematic, the
14.2 us wake-up bench) gave 9.68 us with the new start-up block. A rerun of the same deck with the
start-up and shaper-supply blocks of commit 882bcba gave 9.61 us, so the new start-up block did not
cause it; the row allows 8 us and the budget 6 us.

What happens, from the waveforms of both runs: VOUT is precharged to VDD (1.08 V) and RUN rises
0.9 us after EN. The OTA releases VG from its preset of 0.75 V, where MPP carries less than the load,
and the loop takes VG down at about 0.5 V/us, so VOUT sags. G1 is stacked on VOUT, and once VOUT is
near 0.95 V the bootstrap stops refreshing G1 (1.2 us), M1 stays off and VOUT falls to 0.2 V. At
4.5 us the VOUT-lost detector resets the shaper, VOUT is precharged again, and the second start, with
VG's preset now near 0.5 V, regulates.

Cause: the preset of VG is too high for ss at -40 C, and with the RUN hold cut from 32 to 8 pump
periods the loop has no time to bring VG down before the transfer starts. The fix belongs to the OTA's
preset or to the loop's next pass; the start-up block only shows it. In the final wake-up bench
(``signoff sim signoff/enkshapedpump.toml wakeup --corner ss_cold --at iload=1e-4``, schematic) the
wake-up reads 8.33 us, and VOUT is still 14 mV below its regulated value when the EN pulses come at
12 us. Until the preset is fixed row ``wakeup`` is not met at ss_cold.

The regulation run at ss_cold (100 uA) reads 54.3 mV of ripple, against 39.7 mV in the README's run of
commit 56d9c0b. A scratch rerun of the same deck with the start-up and shaper-supply blocks of commit
882bcba gave 57.8 mV, so that change too predates the new start-up block; it was not traced further.
