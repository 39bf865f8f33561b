Second operating point in power-down
====================================

Seen in the CI run on a clean clone of 8c6a234 (2026-12-24): the accuracy run at ss_cold, no load,
mismatch sample 7, stopped before its first time point with "Transient op failed". Dynamic gmin,
true gmin and source stepping had failed before, and every node read NaN. The same sample at 100 uA
ran, and so did the other 46 runs. Note that 46 of those 47 reached their operating point only by
dynamic gmin stepping, because direct Newton from all nodes at zero fails on the whole macro.

Cause
-----

The deck starts in power-down (EN low). The designed state has MDV holding VOUT at VSS, XPCE and
XPCV pulling PCG to VDD, and MPC off. With the shunt conductance that gmin stepping adds to every
node, a second state appears: PCG low, MPC on and VOUT near VDD, with MPC feeding MDV and the
bleeder (about 67 uA from VDD). With VOUT within a few mV of VDD neither XPCV nor XPCT conducts and
XPCR1 and XPCN are off, so PCG has no driven path, and a few pA to VSS are enough to hold it low.

For sample 7 the operating point converges onto this state at a raised gmin (VOUT 1.070 V and PCG
0.113 V at 1e-10 S, VOUT 1.052 V and PCG 0.360 V at 1e-11 S), and PCG climbs as gmin falls. The
branch ends before the default 1e-12 S, so gmin stepping, which follows it from the iterate of the
failed direct Newton, fails, and so do the later aids. At the default gmin only the designed state
was found: an ``op`` started from PCG at VSS and VOUT at VDD (nodeset) converged to it in 2 s.
The 47 runs that converged in CI all hold PCG at VDD and VOUT below 1 mV.

So the stop is numerical, and the designed state is the circuit's state before EN. Note, though,
that PCG floats whenever VOUT sits near VDD in power-down, and only leakage decides where it goes.
From the circuit we expect that a supply ramp with EN low never gets there, because MDV holds VOUT
at VSS and PCG follows VDD through XPCV. This was not simulated. A keeper on PCG in power-down would
remove the second state, and is left to the start-up block's next pass. (It is now in place:
see the end of this note.)

Tried
-----

Operating points alone of the stopped deck (``op``, no transient, scratch folders under
``/work/runs/accstop``):

==========================================  ===============  ====================================
Change                                      Converged        State
==========================================  ===============  ====================================
none                                        no               NaN after gmin and source stepping
Newton only, ``itl1`` of 2 to 500           no               NaN
``gmin=1e-10``                              yes              second (VOUT 1.070 V)
``gmin=1e-11``                              yes              second (VOUT 1.052 V)
``gmin=3e-12``                              yes              designed
``noopiter`` (gmin stepping first)          yes, 11 s        designed
``.nodeset`` of PCG at VDD                  yes, 3 s         designed
``.nodeset`` of PCG at VSS and VOUT at VDD  yes, 2 s         designed
==========================================  ===============  ====================================

The last start also made sample 6 (ss_cold, no load, which converges in CI) fail, so the operating
point is sensitive to where Newton starts on PCG.

Fix
---

The accuracy deck sets ``.nodeset v(xdut.xsu.pcg)={vdd}``, the designed power-down state, so
Newton starts on the right branch. The node is released after the first iterations and the
converged point is the circuit's own. In the scratch runs above the operating point then
converged by direct Newton, without gmin stepping. The full sample runs through with the options of "Timestep too small with the
extracted gate driver", which are committed with it:

==================  ==============================  ===========  ===========
Folder              Deck                            Value (V)    CPU (s)
==================  ==============================  ===========  ===========
``ss7_base``        as in CI                        none         10 [2]_
``ss7_chg14``       nodeset, ``chgtol=1e-14``       1.816734     315 [1]_
``ss7_chg3e14``     nodeset, ``chgtol=3e-14``       1.816698     285
==================  ==============================  ===========  ===========

.. [1] run while another job's three ngspice processes loaded the machine, so the time is high.
.. [2] up to the failed operating point

Both changed decks also set ``xtrtol=7``. The sample at 100 uA reads 1.815623 V in CI. Only the
accuracy deck has the nodeset. The other whole-macro decks start from the same power-down state
and may meet the same failed continuation at another sample or corner.

In the CI run on a clean clone of e49a806 (2026-12-24), with the nodeset and the OTA's anti-windup
clamp, all 48 accuracy runs gave a value. Their logs show that every run still began with dynamic
gmin stepping: 43 converged by it, 2 by source stepping, and 3 (ss_cold, 100 uA, samples 6 and 8;
ss_cold, no load, sample 5) only by ngspice's transient operating point, which the signoff report
notes as an operating point that may hold a floating or unsettled node. Their values (1.7937,
1.8026 and 1.8139 V) lie among those of the other samples at the same corner and load. So the
nodeset removes the failed continuation of sample 7, but it does not make direct Newton converge on
the macro with the clamp; why was not looked into.

Keeper
------

The start-up block now has the keeper XPCK, an hv PMOS from PCG to the n-well PNW gated by ENI,
which holds PCG at the higher of VDD and VOUT whenever EN is low (design review finding G2). PCG
then has a driven path in every power-down state, with MPC off. The scratch operating points of
the table above were not run again with the keeper. The accuracy deck keeps its nodeset of PCG at
VDD, which is now the keeper's own level.
