Operating point lost with the bias line floating
================================================

Seen: a scratch copy of the ``loop`` deck at ss_cold, 100 uA (schematic) stopped at once with
"Timestep too small; initial timepoint", every node voltage NaN, after dynamic gmin, true gmin and
source stepping had all failed. The same deck at no load ran. An operating point alone of the
regulation deck at ss_cold failed the same way, although its transient got past it.

Cause: the circuit starts in power-down, where the bias header is off and vdd_bias, pbias and the
sources of the new standing-current and preset PMOS float, tied to the rails only through leakage.
The first OTA had the same floating line but fewer and smaller PMOS on it. Taking out single parts
of the new OTA (the standing current, the lead capacitor, the preset) made the operating point
converge or fail from one change to the next; a 1 GOhm test resistor from vdd_bias to VDD made it
converge every time.

Fix: a small PMOS holds vdd_bias at VDD while ENI is low, and another holds the sense device's
supply. A long (0.15 um by 20 um) pull-up was tried first and failed again. Operating points of
the loop, regulation, wakeup, load_step, accuracy and sequence decks at the three corners then
converged, all by gmin stepping but regulation at ss_cold, which needs source stepping as the
first OTA did. The OTA's power-down current at ff_hot rose from 0.26 to 0.32 uA (ota_block).
