Metal3 too close beside the wide VDD straps of pump_switches
=============================================================

Seen: a check of commit aeda4a3 from a clean checkout, outside this project, reported two markers of
the kit's rule M3.f in ``pump_switches`` (0.6 um space beside a Metal3 line wider than 10 um over a
parallel run of more than 10 um), at (136.5, 21.5) and (189.5, 23.5) um. ``signoff run
signoff/pump_switches.toml`` had passed that layout, and the kit's deck run alone (``run_drc.py``,
main and maximal rules, no precheck) reported nothing either.

Cause: MPP's and M1's VDD straps, 14.6 by 10.3 um and 11 by 12.3 um, ended on the lower Metal2
band of their device, and the VDRV and CT straps began on the upper band, 0.4 um above: the gap
between a device's two bands. Both straps of each pair are wider than 10 um, and they faced each
other over 11 um. The kit's deck writes M3.f as the separation of Metal3 from its own wide part,
with shielding; the wide part's edges lie on Metal3's own edges and shield every pair of separate
shapes, so the deck reports none (seen on these two pairs and on two 20 um squares 0.4 um apart;
the same separation without shielding reports them).

Fix: each of the two VDD straps ends 9.5 um past its device's left edge, where the VDRV or CT strap
begins, so that it runs at most 9.5 um beside it; the VIA2 cuts on each VDD band cover 9.5 um of it
instead of 11. ``layout/wide_space.py`` checks M1.e, M1.f, M2 to M5 .e and .f and TM2.bR (the kit's
rules written in that form) without shielding, with the values of the kit's rule table, on all three
drawn blocks; ``make wide-space`` runs it in ``make test``, and a marker fails CI. Its tests build
the deliberate test bug ``tests/faults/vdd_strap_run.patch`` (the old 11 um straps) on a copy of the
layout script and expect both markers.

The shorter straps changed the extracted wiring capacitance from 1049.3 to 1048.3 fF (``signoff run
signoff/pump_switches.toml`` of 2026-12-24 and 2026-12-28); the area and ``charge_shortfall`` stayed
as they were. With them the loop run at ff_hot and 100 uA stopped on a "timestep too small" until the
loop deck set a tighter tolerance (note "Timestep too small in long runs").
