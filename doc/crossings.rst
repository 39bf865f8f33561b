Crossings of the operating ranges
=================================

The locked corners pair slow devices with the lowest supply and the cold end, and fast devices with
the highest supply and the hot end. We also run the shortest testbench of each block where the
ranges cross in ways those corners leave out, with ``make crossings`` (``benches/crossings.toml``).
The run is outside CI.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors, capacitors, bipolars
   * - ss_hot_low
     - ss
     - 1.08 V
     - 125 C
     - wcs, bcs, wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

Each block is covered by the testbench that exercises it alone or in the shortest whole-macro run:
``ota_block`` and ``ota_start`` for the OTA and its reference, ``shaper_wake`` for ``shaper_supply``
and the shaper on its cells, ``powerdown`` for the start-up block and every leak, and ``wakeup`` for
the gate driver, the pump switches and the divider. The divider's own testbench, ``divider_dc``, has
no supply and no corner-dependent row, so it is not run on its own.

Results
-------

The figures come from the schematic, in the run ``make crossings`` of 2026-12-24. The powerdown
post-processing could not pick a Liberty corner for a corner name that it did not know, so
``powerdown`` was run again with the fixed script (``signoff sim benches/crossings.toml powerdown``
at the four corners, same day).

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``wakeup`` (100 uA)
     - at most 8 us (budget 6 us)
     - 2.78 us
     - 2.08 us
     - 2.33 us
     - 3.01 us
   * - wake-up at no load (no row)
     - budget 6 us
     - 3.65 us
     - 3.03 us
     - 3.52 us
     - 2.36 us
   * - ``short_powerdown`` (worst of 0 and 100 uA)
     - at most 2 %
     - 0.32 %
     - 0.07 %
     - 0.02 %
     - 0.06 %
   * - ``en_glitch_low``, ``en_glitch_high``
     - 1.746 to 1.854 V
     - 1.785, 1.809 V
     - 1.783, 1.808 V
     - 1.783, 1.808 V
     - 1.790, 1.810 V
   * - ``wakeup_cb``
     - at least -0.3 V
     - -0.111 V
     - -0.108 V
     - -0.166 V
     - -0.104 V
   * - ``wakeup_lv`` (100 uA)
     - at most 1.32 V
     - 1.368 V
     - 1.301 V
     - 1.462 V
     - 1.539 V
   * - ``wakeup_lv_noload``
     - at most 1.32 V
     - 1.364 V
     - 1.294 V
     - 1.462 V
     - 1.535 V
   * - ``shaper_wake_rail``
     - at most 5 %
     - 0.69 %
     - 0.55 %
     - 0.45 %
     - 0.18 %
   * - ``shaper_wake_edges``
     - at most 1 ns
     - 0.81 ns
     - 0.31 ns
     - 0.81 ns
     - 0.12 ns
   * - ``powerdown_current``
     - at most 2 uA
     - 0.106 uA
     - 1.262 uA
     - 0.002 uA
     - 1.508 uA
   * - ``powerdown_cb``
     - at least -0.3 V
     - -0.106 V
     - -0.106 V
     - -0.103 V
     - -0.100 V
   * - ``powerdown_lv``
     - at most 1.32 V
     - 1.185 V
     - 1.192 V
     - 1.247 V
     - 1.429 V

The OTA alone (``ota_block``, ``ota_start``) has no row of its own in the macro's configuration.
Against its budgets:

.. list-table:: OTA at the crossings
   :header-rows: 1

   * - Figure
     - Budget
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - offset at the preset level
     - within 3.33 mV
     - 0.24 mV
     - 0.39 mV
     - 0.14 mV
     - 0.62 mV
   * - DC gain
     -
     - 55.8 dB
     - 48.9 dB
     - 59.9 dB
     - 51.0 dB
   * - reference start after EN
     - within the 2 us of ``bias_start``
     - 0.66 us
     - 0.43 us
     - 0.90 us
     - 0.34 us
   * - bias-good flag after EN
     -
     - 0.66 us
     - 0.33 us
     - 0.89 us
     - 0.28 us
   * - wake-up preset
     -
     - 1.43 us
     - 1.14 us
     - 1.04 us
     - 1.24 us

Findings
--------

- Every row holds at the crossings except the lv device rows, which are already open at the locked
  corners (``signoff/pending``). ``wakeup_lv`` and ``wakeup_lv_noload`` are missed at three of the
  four crossings and ``powerdown_lv`` at ff_hot_wcs, each by less than at ff_hot (1.597 V and
  1.446 V), and for the same reasons: lv gates switching on a 1.32 V rail overshoot it, and the
  OTA's start node dips below VSS at the enable edge. At ff_hot_low, where VDD is 1.08 V, they hold.
- The power-down current is highest at ff_hot_wcs (1.51 uA), equal to ff_hot's, so the slow
  resistors add nothing to it.
- The OTA's gain falls to 48.9 dB at ff, 1.08 V, 125 C, the lowest of any corner. At that corner
  ``wakeup`` still ends with VOUT at 1.801 V (100 uA) and 1.805 V (no load).
