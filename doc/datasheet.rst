enkshapedpump
=============

Regulated voltage doubler, hard macro for IHP SG13G2
----------------------------------------------------

enkshapedpump turns a 1.08 to 1.32 V core supply into a regulated 1.80 V rail for analog switches and
a sensor front end. It is a single-phase charge pump with a 100 pF flying capacitor and a 300 pF
output capacitor on chip. An OTA compares a sixth of VOUT with the 0.30 V reference and sets the
current of a PMOS pass device that feeds the pump's bottom plate, so the pump delivers only the
charge that the load takes.

The pump clock comes from a first-order digital delta-sigma frequency shaper. A PRBS steps the
shaper's period command among 16 levels from 2.3 to 2.7 cycles of the 40 MHz clock, each held for
32 pump periods, and the shaper turns it into pump periods of two or three cycles. The mean is
16 MHz, and the carrier is spread over about 14.8 to 17.4 MHz, so the largest output tone stands
lower than that of the same pump on a fixed 16 MHz clock. With SPREAD low the pump runs on CLK
itself.

With EN low the macro is powered down: VOUT is discharged to VSS, the shaper's cells are switched
off, and the supply current is below 2 uA at every corner. EN rising starts the reference, precharges
VOUT towards VDD, releases the shaper and, 8 pump periods after the shaper's reset, the loop, which
brings VOUT up along a soft start.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, the only supply
   * - VOUT
     - output
     - 1.80 V, 0 to 100 uA; pulled to VSS in power-down
   * - VSENSE
     - input
     - top of the feedback divider; tie to VOUT (split from it only to inject the loop-gain test signal)
   * - VREF
     - input
     - 0.30 V reference, gate load only
   * - CLK
     - input
     - 40 MHz; with SPREAD low, the pump clock itself (16 MHz, 50 %)
   * - EN
     - input
     - high runs, low powers down; asynchronous, filtered inside (pulses shorter than about 100 ns are
       ignored)
   * - SPREAD
     - input
     - high selects the spread clock; change it only while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Load current
     - 0 to 100 uA
   * - VREF
     - 0.30 V, gate load only (a 10 kOhm source in the testbenches)
   * - CLK
     - 40 MHz with SPREAD high, 16 MHz 50 % with SPREAD low; 200 ps edges through 50 Ohm in the testbenches
   * - External load capacitance on VOUT
     - none needed; the 300 pF output capacitor is on chip

The corners are tt (1.2 V, 25 C), ss_cold (slow devices, 1.08 V, -40 C) and ff_hot (fast devices,
1.32 V, 125 C), with the passives' matching corners. The crossings that these corners leave out are
in the note "Crossings of the operating ranges".

Electrical characteristics
--------------------------

Every figure below comes from the CI run named in the README (``signoff run
signoff/enkshapedpump.toml`` on a clean clone), unless another run is named. In it the pump switches
with Cfly, the gate driver and the OTA are simulated from their extracted layouts (capacitance only),
and the start-up block, the divider and the shaper's supply block from their schematics with
estimated wire loads. The shaper runs as RTL in d_cosim, and its supply current is added from
OpenSTA on its routed block in operation (31.8 uA at typical) and from its synthesised netlist on the
kit's standard-cell transistors in power-down. The figure is the worst of the corners.

.. list-table::
   :header-rows: 1
   :widths: 38 18 22 22

   * - Parameter
     - Limit
     - Figure
     - Source
   * - VOUT mean at 100 uA, tt
     - 1.746 to 1.854 V
     - 1.8019 V
     - extracted core
   * - VOUT mean at 100 uA, every corner
     - 1.746 to 1.854 V
     - 1.7959 to 1.8022 V
     - extracted core
   * - VOUT mean with mismatch (3 sigma of 8 samples), 0 and 100 uA, 5.1 to 6.1 us after EN
     - 1.746 to 1.854 V
     - 1.785 to 1.831 V
     - extracted core
   * - Ripple at 100 uA, spread clock
     - at most 40 mV
     - 28.2 mV (ss_cold)
     - extracted core
   * - Largest output tone, fixed clock less spread clock, 1 to 50 MHz, 100 kHz RBW, 100 uA, power average (Welch, Hann segments of 100 kHz noise bandwidth, 50 % overlap)
     - at least 8 dB (stretch 12 dB)
     - 10.35 dB
     - model, 13 rounds, tt
   * - Efficiency at 100 uA, 1.2 V
     - at least 45 %
     - 45.63 % (tt)
     - extracted core
   * - Supply current with no load
     - at most 160 uA
     - 126.1 uA (tt)
     - extracted core
   * - Wake-up from EN to within 2 % at 100 uA
     - at most 8 us
     - 4.01 us (ss_cold)
     - extracted core
   * - Supply current in power-down
     - at most 2 uA
     - 1.58 uA (ff_hot)
     - extracted core, shaper on transistors
   * - Loop phase margin, 0 and 100 uA
     - at least 45 deg
     - 45.1 deg (ff_hot, no load)
     - extracted core
   * - Loop crossover
     - (budget 300 to 800 kHz)
     - 400 to 646 kHz
     - extracted core
   * - Reference start-up after EN and after a slow VDD ramp
     - at most 2 us
     - 1.55 us (ss_cold)
     - extracted core
   * - VOUT peak after CLK stopped for 8 us, or 300 uA for 4 us, then settling to 2 %
     - at most 1.98 V, 8 us
     - 1.943 V, 3.22 us
     - extracted core
   * - Power-down current after a wake-up aborted by EN
     - at most 2 uA
     - 1.49 uA (ff_hot)
     - extracted core, without the shaper's cells
   * - Largest voltage across an lv device in wake-up and power-down
     - at most 1.32 V
     - 1.488 V (ff_hot)
     - extracted core; missed, on the pending list
   * - Load step 0 to 100 uA and back in 10 ns: excursion, settling to 1 %
     - (budget 100 mV, 3 us)
     - 108.6 mV, 2.97 us (ss_cold)
     - extracted core, ``make load-step`` on the circuits of commit 0e77993, 2026-12-28

The rows of the project's own configuration (break-before-make, the EN filter, the start-up
sequences, the supply ramp, the shaper's wake-up) are listed in the README with their figures.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The tone rows need 13 rounds of the shaper (about 416 us), which is too long for the transistors,
so they run on the real-number model, whose parameters come from block runs at the same corner
(note "Real-number model"). Over one round with either clock (``make model-compare``) the model's
largest tones agree with the transistors' within 0.95 dB, and the transistors read 11.64 dB of tone
reduction over that round against the model's 10.39 dB (runs of 2026-12-26). The model's ripple is within 6.3 % of the
transistors' at tt.

.. image:: model_spectra.png

Supply current by block
-----------------------

The table gives the mean current that each block draws over the regulation window (8.1 to 24.1 us
after EN) at tt with the spread clock, from ``make supply-table`` (runs of commit 0e77993 on
2026-12-28, extracted core). Each block's supply pins sit behind 0 V ammeters in a copy of the top
written from its netlist at run time. The current drawn from VOUT costs about twice as much at VDD,
since the pump delivers it (note "Supply current by block"). The sums, 126.07 uA with no load and
329.13 uA at 100 uA, agree with regulation's 126.06 uA and 329.13 uA (CI run of commit 0e77993).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Block (uA)
     - VDD, no load
     - VOUT, no load
     - VDD, 100 uA
     - VOUT, 100 uA
   * - startup
     - 5.02
     - 2.57
     - 5.01
     - 2.56
   * - ota
     - 14.86
     -
     - 17.52
     -
   * - divider
     -
     - 2.54
     -
     - 2.54
   * - gate_driver
     - 13.72
     - 19.70
     - 13.59
     - 19.65
   * - pump_switches
     - 59.57
     - delivers 25.43
     - 260.10
     - delivers 125.24
   * - shaper_supply
     - 1.10
     -
     - 1.10
     -
   * - shaper, routed (OpenSTA)
     - 31.81
     -
     - 31.81
     -
   * - Whole macro (sum)
     - 126.07
     -
     - 329.13
     -

The shaper's RTL draws nothing in d_cosim, so its row is OpenSTA's figure for the routed block with
the gate-level activity of its testbench, which the supply rows add. The means are trapezoidal means
of the sampled currents, which for the pulsed rows can differ from the charge moved by about 0.5 uA.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Block
     - Area (um2)
     - Basis
   * - pump_switches (with Cfly)
     - 136,035
     - drawn, 443.4 x 306.8 um
   * - gate_driver
     - 7,141
     - drawn
   * - ota
     - 19,909
     - drawn
   * - shaper
     - 14,766
     - placed and routed, 121.5 x 121.5 um (bench ``shaper_flow``)
   * - Cout, 300 pF
     - 199,988
     - the capacitor alone, 447.2 um square
   * - startup
     - 4,679
     - devices only, not drawn
   * - divider
     - 3,680
     - devices only, not drawn
   * - shaper_supply
     - 7,092
     - devices only, not drawn
   * - Whole
     - about 393,000
     - the sum; wiring between the blocks is not counted

Curves
------

Wake-up at tt with 100 uA (bench ``wakeup``, CI run of commit 0e77993, extracted core):

.. image:: datasheet_wakeup.png

Loop gain at tt with no load and 100 uA, from the multi-tone injection of bench ``loop`` (CI run of
commit 0e77993, extracted core):

.. image:: datasheet_loop.png

Load step from 0 to 100 uA and back in 10 ns at tt and ss_cold (``signoff sim
signoff/enkshapedpump.toml load_step --corner tt,ss_cold`` on 2026-12-28, on the circuits of commit
0e77993, extracted core):

.. image:: datasheet_load_step.png

Recovery from a lost output with EN high: CLK stopped for 8 us with PCLK low or high, and 300 uA for
4 us, at tt and ss_cold (bench ``recovery``, CI run of commit 0e77993, extracted core).
With PCLK high the macro's lost-output reset takes PCLK low within the stop, so both stops recover
alike:

.. image:: datasheet_recovery.png

VOUT of the model and of the transistors over 1 us with the spread clock (``make model-compare``):

.. image:: model_vout.png

The pictures are drawn by ``benches/datasheet_plots.py`` (``make datasheet-plots``) and
``benches/model_compare.py`` (``make model-compare``) from the runs named.

Limitations
-----------

- At VDD = 1.32 V the lv devices see up to 1.435 V in power-down and 1.488 V in the wake-up's short
  power-down, against 1.32 V, mostly as switching gates overshoot their rails through their own
  gate-drain capacitance.
- The load step misses its excursion budget at ss_cold (108.6 mV against 100 mV).
- The efficiency at tt is 45.63 %, 0.63 points above its limit, where the plan keeps 1.5 points of
  margin. The routed shaper alone draws 31.8 uA.
- The slow supply ramp with EN high has run with the shaper as RTL only, not on the kit's cells.
- The tone figures are power averages. With a max-hold trace of the same bandwidth the spread
  clock's largest tone reads higher, and the reduction misses 8 dB.

Each is on the project's pending list with its figures.
