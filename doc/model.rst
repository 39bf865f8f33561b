Real-number model
=================

The model stands in for the macro wherever a record is too long for the transistors, as for the
tone rows of the specification, which need 13 rounds of the shaper (about 416 us) with each clock.
It is one SystemVerilog module, ``model/enkshapedpump_model.sv``, built with
``verilator --binary --timing``. The shaper inside it is the RTL itself (``rtl/shaper.sv``), so every
PCLK edge falls where the macro's does. The analog side is a set of node equations stepped every
0.125 ns, and VOUT is written every 1 ns.

Every parameter comes from block runs that the command bench ``model`` makes at the same corner,
through the corner's header and the netlist that signoff supplies. The drawn blocks (pump_switches,
gate_driver and ota) are therefore their extracted netlists. No figure of an earlier run is typed in.

Equations
---------

The OTA is linear about its balance point. VFB drives its input stage (gm), whose current flows into
ctl, which sees ro to its rest level and Rz in series with Cc. The transconductor and the diode turn
ctl into the diode current, which MPP mirrors at 1 : K::

    VFB   = a VOUT
    ctl   = (gm (Vb - VFB) + Vz / Rz) / (1 / ro + 1 / Rz)
    Cc dVz/dt = (ctl - Vz) / Rz
    (Cvg / gd) dID/dt = ID0 + (Gp / K) ctl - ID
    IP    = K ID s(VDD - VDRV),    s(x) = x/Vsat (2 - x/Vsat) below Vsat, 1 above

Vb is the VFB at which the OTA gives the balance pass current (110 uA), and ID0 = 110 uA / K.
Gp is the pass transconductance K Gm.

Each switch pair is one resistor while its half is on. The charge half (M1 and M3) holds CB at VSS
and charges Cfly towards VDD. The transfer half (M4 and M2) puts VDRV and Cfly in series between CB
and VOUT, so the VDRV reservoir empties into VOUT at the start of the half and MPP feeds VOUT for
the rest of it::

    Ich = (VDD - VF) / Rch                      charge half
    Itr = (VDRV + VF - VOUT) / Rtr              transfer half
    Cdrv dVDRV/dt = IP - Itr
    Cfly dVF/dt   = Ich - Itr
    Cout dVOUT/dt = Itr - Iload - VOUT / Rdiv - VOUT / Rsu

The charge half runs from PCLK falling plus its on delay to PCLK rising plus its off delay, and the
transfer half from PCLK rising plus its on delay to PCLK falling plus its off delay, once RUN is
high. The gate driver takes a fixed charge Qgd from VOUT each period, half at each PCLK edge.

The model starts in its running state when EN rises (VOUT at VREF / a, Cfly at VDD). Wake-up,
power-down, mismatch and noise are not modelled.

Parameters
----------

The values are those of the bench ``model`` at tt in the CI run of commit 4ad5578 (2026-12-26), with
the drawn blocks extracted and the start-up block's bleeder twice as long as in the first runs.

.. list-table::
   :header-rows: 1
   :widths: 22 48 16

   * - Parameter
     - Block run
     - tt
   * - Cout, Cfly, Cdrv, Cvg, Cc
     - the kit's capacitors that the netlists place on VOUT (top), CT-CB and VDRV (pump_switches),
       VG and the zero node (ota), measured at 1 MHz
     - 300.1, 100.2, 39.94, 0.389, 7.363 pF
   * - a, Rdiv
     - divider, operating point at 1.8 V
     - 0.16667, 709 kOhm
   * - Rsu
     - startup running from a held VOUT of 1.8 V (bleeder and detectors)
     - 703 kOhm
   * - Vb, Gp
     - ota into the pump's MPP with M3 and M4 on, VFB swept: VFB and the slope of the pass current
       at 110 uA
     - 300.32 mV, 1.013 mS
   * - A0, pole, zero
     - ota at that point, AC from VFB to ctl (zero solved from the gain at 2 MHz)
     - 57.0 dB, 984 Hz, 142.6 kHz
   * - gm, ro, Rz
     - from A0, the pole, the zero and Cc
     - 32.6 uS, 21.8 MOhm, 152 kOhm
   * - K
     - pump: gate_driver and pump_switches on a 16 MHz PCLK into a held 1.8 V, MPP biased by a
       copy of the OTA's diode at 2.75 uA; mean delivered current over the diode current
     - 36.36
   * - gd, Vsat
     - the same diode swept from 2.5 to 3 uA; Vsat = 2 ID / gd
     - 38.5 uS, 143 mV
   * - Rch, Rtr
     - pump: Rch from CT - CB closing on VDD, Rtr from the drop across M4 and M2 at the peak
       of the transfer current
     - 49.1, 136.5 Ohm
   * - delays
     - pump: PCLK edge to the later gate of a half turning on, and to the first turning off
     - charge 9.73 on, 1.15 off; transfer 6.77 on, 1.39 off (ns)
   * - Qgd
     - pump: mean current of the gate driver's VOUT pin times the period
     - 1.233 pC

Note that Gp is taken with MPP's drain near VSS and K with its drain at the running VDRV, so the
two differ in MPP's output conductance. Vb and ID0 only set the point about which the OTA is
linear, and the integrator settles VOUT to within a few mV of VREF / a whatever they are.

Results
-------

The bench ``model`` runs the model for 13 whole rounds with each clock. The spectrum is a power
average (Welch, Hann segments of 100 kHz noise bandwidth, 50 % overlap). Its window opens at the end of the first round (about 32 us after the shaper's reset release, far past the model's
settling) and closes 13 rounds later (``bench`` in ``benches/model_bench.py``). The fixed clock is
the specification's comparison: CLK at 16 MHz with SPREAD low, so that PCLK is the gated CLK. The
same bench runs its own copy of the regulation testbench at the corner and compares the ripple over
8.1 to 24.1 us. The model's time is moved by whole CLK cycles so that its first PCLK edge falls on
the transistors', and both windows then hold the same level holds.

Figures of the run named above (model, and the transistor regulation on the extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Largest tone, spread clock (model)
     - -56.72 dBV at 40 MHz
     -
   * - Largest tone, fixed 16 MHz clock (model)
     - -46.35 dBV at 16 MHz
     -
   * - tone_reduction_db
     - 10.36 dB
     - at least 8 dB (stretch 12 dB, missed)
   * - VOUT ripple, model and transistors
     - 24.23 mV, 26.01 mV
     -
   * - VOUT mean, model and transistors
     - 1.80196 V, 1.80174 V
     -
   * - ripple_error_pct
     - 6.84 %
     - at most 20 %
   * - cpu_s (all simulations of the bench)
     - 911 s, of which the transistor regulation took 847 s
     -

The CI run of 2026-12-25 on a clean clone of 6ce5ef7, with the start-up block's lost-output
comparators, gave the same tone reduction (10.36 dB) and a ripple error of 6.87 % (model 24.23 mV,
transistors 26.02 mV).

The spread clock's largest line is at 40 MHz, the bench clock, because every PCLK edge falls on a
CLK edge. The stretch row needs that line lowered.

Model against transistors over one round
----------------------------------------

The transistor ripple check alone does not show that the model has every line that the transistors
have. ``make model-compare`` (outside CI) therefore runs the whole macro on transistors for 40.1 us
with each clock (bench ``round``, parameter ``fixed``) and the model over the same time (bench
``model_round``), and compares their spectra from 8.1 to 40.1 us, which is one round long. The
largest tones of each must agree within 2 dB.

The figures come from ``make model-compare`` of 2026-12-26 on commit 40e7217 (extracted core, the
testbench load sinking exactly 100 uA and the longer bleeder). The two transistor runs took 1161 and
1113 CPU s, two at once beside the four runs of ``make supply-table`` and ``make load-step``, on a
faster machine than the run of the same figures on commit f997147 (2362 and 2244 CPU s; that commit
did not land, and its work is in 40e7217), whose pictures and figures this run repeats to their
digits. The model's
block runs gave the parameters of the table above to their digits. The runs of 2026-12-25 on commit
03caac0, with the load of that time (101.7 uA) and the shorter bleeder, gave the same tones within
0.3 dB.

.. list-table::
   :header-rows: 1

   * - Clock
     - Transistors
     - Model
     - Model less transistors
   * - spread
     - -57.88 dBV at 40 MHz
     - -56.93 dBV at 40 MHz
     - 0.95 dB
   * - fixed 16 MHz
     - -46.24 dBV at 16 MHz
     - -46.54 dBV at 16 MHz
     - -0.30 dB
   * - tone reduction
     - 11.64 dB
     - 10.39 dB
     -

.. image:: model_vout.png

.. image:: model_spectra.png

Both pictures come from these runs, with the model beside the transistors of the extracted core.
The VOUT picture shows 1 us from 16.1 us on, and the spectra are those of the table.

The model reads about 1.25 dB less tone reduction than the transistors over this round, mostly
because its 40 MHz line stands 0.95 dB higher.

Planted fault
-------------

The fault ``tests/faults/divider_tap.patch`` ties R5 of the divider to n3 instead of n4, so that
VFB = VOUT / 5. It is caught by the own row ``model_vout``, the model's VOUT mean over 8.1 to
24.1 us on a short record that leaves out the transistor regulation (parameter ``transistors = 0``,
about 60 CPU s). On a patched copy of the project the row read 1.502 V against 1.746 to 1.854 V,
and 1.802 V without the patch.
