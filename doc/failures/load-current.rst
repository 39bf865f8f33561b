Testbench load above the specified current
==========================================

The specification's efficiency row is read at 100 uA, 1.2 V, typical. The testbench load
``tb_load`` was a simple hv NMOS mirror fed 100 uA. Its output sat at VOUT (1.8 V) and its diode
near 0.7 V, so it sank 101.69 uA (the "Load" row of the supply table), and every row at 100 uA was
read at 101.7 uA. The efficiency of 45.20 % in the CI run of commit 8631b53 was therefore the
efficiency at 101.7 uA. No row held the load's current, so the difference was not seen.

Cause
-----

The simple mirror's output conductance: its two devices sat at drain voltages 1.1 V apart. The
load's own current counted in the output power, while the macro's supply current at 100 uA was
about 1 uA more than 45 % allows, so the margin of 0.20 points was less than the load's effect.

Fix
---

The load is a cascode mirror (``tb_mirror`` in ``benches/tb_parts.spice``), which holds within
0.02 uA of its input from 1.7 to 2 V (DC sweeps of the mirror alone at tt, ss and ff, -40 and
125 C). The own rows ``load_current`` and ``load_current_ss_hot`` hold regulation's ``iload_ua``
within 0.1 uA of 100 uA. With it, ``signoff sim signoff/enkshapedpump.toml regulation --corner tt
--at iload=1e-4`` (2026-12-26, extracted core) read 99.99 uA, 334.40 uA in and 44.91 %: the row was
missed.

The circuit was then mended at the cause, the macro's input current. The start-up block's bleeder
is twice as long (720 kOhm, 2.5 uA from VOUT), which saves 5.2 uA at VDD: 329.20 uA in and 45.62 %
in the same run. The no-load phase margin at ff_hot read 45.06 deg against 45.13 deg, and the load
step at ss_cold 108.58 mV against 108.04 mV (runs in the note "Efficiency margin", which lists the
other trials).
