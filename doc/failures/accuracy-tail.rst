Slow tail in the accuracy window
================================

Seen: the first whole ``signoff run`` (2026-12-23, schematic) took the accuracy figure as the
mean of VOUT from 6 to 10 us after EN. Its mismatch samples at tt read 1.823 to 1.847 V at no
load and 1.775 to 1.799 V at 100 uA, while the regulation runs at tt settle to 1.801 V (no load)
and 1.799 V (100 uA) between 22 and 26 us.

Cause: after the wake-up preset is released, the integrator state on Cc differs from the one
that the load needs (the preset sits midway between no load and 100 uA), and the slow
closed-loop pole near the PI zero (50 kHz) works this off with a time constant of about 3 us.
At no load VOUT overshoots to about 1.84 V and is still 26 mV high from 6 to 10 us; at 100 uA it
is 14 mV low. The figure was the wake-up tail, not the output's accuracy.

Fix: the accuracy window is 10 to 14 us after EN. The tail still adds about 10 mV at no load
there (regulation at tt), so the figure errs high. A faster tail needs the zero moved up, which
costs phase margin at no load; that is left to the loop's next design pass.

Later (2026-12-26): the window is 5.1 to 6.1 us after EN, to save CI time (design failure "CI past
its two hours"). It holds more of the tail: the row's worst 3-sigma figure, at ss_cold with no load,
rose from 1.8245 V (CI run of commit 5edf4e7, 5.1 to 7.1 us) to 1.8305 V (CI run of commit 3344ce4),
both on the extracted core. The figure still errs high by the tail until the loop's next design pass.
