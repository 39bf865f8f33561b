Efficiency lost to the current-mode OTA
=======================================

Seen: the first regulation runs with the current-mode pass device at tt, 100 uA (schematic,
scratch copies of the ``regulation`` deck with the cells of the worktree) gave 45.18 % and, with
the 20 pF VDRV reservoir and a 1 : 20 mirror, 45.15 % efficiency, against 47.3 % before and a
45 % row. The supply current had risen from 322 to 338 uA.

Cause: the OTA drew 23 uA at 100 uA load against 9 uA before: a tail of four reference units
(taken to cut the OTA's phase lag), the output branches that follow it, a standing current of
3.8 uA into VG and the diode at one twentieth of the pass current, about 6 uA.

Fix: the tail is back to two units, with Rz raised so that gm*Rz and the crossover stay put; the
mirror is 1 : 40 (MPP's 40 fingers against one); the standing current is about 2 uA. The
source-degeneration lead (CS) makes up the phase that the smaller tail gives away. The same run
then gave 46.56 % with 328 uA, the OTA drawing about 14 uA.
