Start node pulled below VSS at the enable edge
==============================================

Seen: in a scratch copy of the ``powerdown`` deck at ff_hot (schematic, cells of commit 08946c1),
the highest voltage across any lv device of the OTA was 1.53 V, drain to source of the start-up
pull-up MSP, 76 ns after EN rose. The ``ota_block`` deck at ff_hot puts ``start`` at -0.21 V at
the same edge; with the first OTA's cells it read -0.085 V.

Cause: as enb falls, MSD lets go of ``start`` and MSP's gate falls with it; MSP's channel, about
40 fF of gate, takes its charge partly from ``start``, which has only a few tens of fF, so it dips
until a junction clamps it. MSP's source is at VDD, 1.32 V at ff_hot, so any dip at all exceeds
the lv limit.

Tried: 0.1 pF from ``start`` to VSS held the dip to 0.07 V but delayed BIASOK at ss_cold from
0.97 to 1.25 us; 54 fF from ENI cancelled the dip at the enable edge and made a 0.56 V dip at the
power-down edge. A wider MSU (2 um) deepened the dip and is not kept.

Open: the fix needs MSP's gate to fall more slowly than MSD lets go, or a pull-up whose gate does
not swing against ``start``. It belongs with the rows ``wakeup_lv`` and ``powerdown_lv``, which
stand in the pending list for other devices as well.
