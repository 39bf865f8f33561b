Pass device kicked out of saturation every charge half
======================================================

Seen: the first regulation run of the current-mode pass device (``regulation`` at tt, 100 uA,
schematic, MPP 40 um by 0.2 um mirrored 1 : 40 from a diode, 2 pF on VDRV, 0.2 pF from VG to VDD)
printed ``vg_kick_mv`` = 48.5 against the 10 mV row, with ripple 24.0 mV and VOUT 1.8004 V.

Cause, from the waveforms of that run: in the charge half MPP kept charging the 2 pF on VDRV
until VDRV reached VDD, so MPP went from saturation to zero drain voltage and back once a period.
Its gate then took up the channel charge as well as the overlap charge, about 11 fC a swing. The
old voltage-driven VG sat on a 0.45 pF capacitor. A diode-driven VG needs its capacitance small,
since the diode's gm at no load (0.4 uA) sets the pole at VG, so the same charge gave a kick five
times as large. A pump-like block deck (pump_switches with ideal gate drives and the OTA in the
loop) gave 45.8 mV and was used to compare the fixes below.

Tried in the block deck, tt: a smaller MPP (20 um) kicked 29.7 mV, and a larger VG capacitor
brought the kick under 10 mV only where the no-load phase margin fell to 43 to 48 degrees. With
the smaller MPP the loop also wound up at slow, cold and 1.08 V, with VG at its floor of 0.39 V.

Fix: VDRV carries 30 pF, so that MPP conducts through the whole period and VDRV stays below
VDD (0.69 to 0.91 V at tt, 0.81 to 1.04 V at ss_cold, from the runs below).
The pass current is then continuous and about half its former peak, so the mirror stays
1 : 40 with about the same diode current. With 20 pF and 0.22 pF on VG the regulation run at tt
still gave 10.4 mV, since the longest charge halves of the spread clock lift VDRV by 0.28 V. With
30 pF and 0.38 pF on VG it gave 4.9 mV (tt), 7.3 mV (ss_cold) and 5.7 mV (ff_hot), 100 uA.
