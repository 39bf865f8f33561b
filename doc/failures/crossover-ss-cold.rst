Low crossover at slow, cold, 100 uA
===================================

Seen: a scratch copy of the ``loop`` deck at ss_cold, 100 uA (schematic, 30 pF on VDRV) gave a
crossover of 253 kHz with 79 degrees of phase margin, against 418 kHz at no load and a 300 kHz
floor. The regulation run at the same corner showed VDRV between 0.81 and 1.04 V.

Cause: at 1.08 V the transfer leaves VDRV at 0.81 V, and in the longest charge halves MPP lifts it
to within 40 mV of VDD. MPP is then in triode, where its current follows VDRV rather than its
gate, so the pass current's gain from VG fell by nearly half.

Fix: 40 pF on VDRV, which keeps VDRV at 1.00 V at most (regulation at ss_cold, 100 uA), and Rz up
from 177 to 195 kOhm. The loop run with 40 pF and the old Rz gave 320 kHz and 72 degrees.
