Cost of the 200 ps step limit
=============================

The whole-macro decks run at 15 to 19 CPU s per simulated us under ``tran 2n T 0 200p`` (see
"Timestep too small in long runs"). We looked for a cheaper cure that still runs through, on
copies of the regulation deck (gate driver after "Gate driver nodes pulled past the rails",
100 uA) cut to 8 us, and on whole 26.1 us runs. All figures are from the schematic.

Cause of the stops
------------------

A copy at ss_cold and 125 C without the step limit stops at 6.757 us, every time. A rerun with
every node kept shows the last accepted steps growing to 838 ps and 634 ps while XTE ramped slowly.
The last of them took XT from 0 to 1.0 V, flipped the G2 level shifter (L2 from 1.75 to 0.45 V)
and started G2A, all inside one step. Newton then failed at every smaller step down to the least
one. The charge tolerance of 1 pC is a thousand times the charge on a gate driver node, so the
truncation error of such nodes never limits the step, and only the step limit keeps a regenerative
flip from landing inside one step. ``itl4 = 50`` stops
at the same instant, so the iteration count is not what fails.

Where the time goes
-------------------

In the 200 ps copy, loading the devices takes 107 of the 119 CPU s (factor 6.3 s, solve 1.7 s),
about 0.73 ms per Newton iteration, with 3.0 iterations per time point. KLU in place of Sparse
changed nothing (14.3 against 14.9 s/us). A step limit or a truncation-error limit that is looser
cuts the time points, but each remaining point then takes more iterations (4.4 at ``trtol`` 20).
Between 1.3k and 1.8k points per us fall on the switching edges under every setting tried.

Tried
-----

Note that with any XSPICE device ngspice lowers ``trtol`` to 1, and that ``xtrtol`` in the options
line overrides it. Window 6.1 to 8 us; the 200 ps copy reads 1.76257 V and 49.64 mV at ss_cold
125 C, and the 200 ps whole run 1.79626 V and 27.30 mV at ff_hot in that window.

============================================  =========  ========  =======  ==========  ==========
Options, step limit                           Corner     Stopped   s/us     Mean (V)    Ripple (mV)
============================================  =========  ========  =======  ==========  ==========
as now, 200 ps                                ss 125 C   no        14.9     1.76257     49.64
as now, ``klu``, 200 ps                       ss 125 C   no        14.3     1.76257     49.64
as now, no limit                              ss 125 C   6.757 us  11.5
as now, no limit                              ff_hot     no        10.8     1.79634     27.56
as now, no limit                              tt         no        11.4     1.78046     39.63
default ``chgtol``, no limit                  ss 125 C   no        24.3     1.76276     49.48
default ``chgtol``, no limit                  ff_hot     no        24.7     1.79642     27.20
default ``chgtol``, ``xtrtol=7``              ss 125 C   no        14.1     1.76262     49.77
default ``chgtol``, ``xtrtol=7``              ff_hot     no        13.9     1.79642     27.13
as above, ``klu``                             ss 125 C   no        14.3     1.76263     49.76
``chgtol=3e-14 xtrtol=7``                     ss 125 C   no        13.5     1.76271     49.97
``chgtol=1e-13 xtrtol=7``                     ss 125 C   7.103 us  9.5
``chgtol=1e-13 xtrtol=7``                     ff_hot     no        8.9      1.79605     27.30
``chgtol=1e-13 xtrtol=7 itl4=50``             ss 125 C   7.103 us  11.4
default ``chgtol``, ``xtrtol=7 reltol=2e-3``  ss 125 C   no        11.6     1.76217     50.06
default ``chgtol``, ``xtrtol=7``, trap        ss 125 C   no        10.6     1.76336     49.25
default ``chgtol``, ``xtrtol=20``             ss 125 C   no        11.3     1.76256     49.31
default ``chgtol``, ``xtrtol=20``             ff_hot     no        10.4     1.79637     26.75
default ``chgtol``, ``xtrtol=20 klu``         ss 125 C   no        10.5     1.76253     49.24
============================================  =========  ========  =======  ==========  ==========

Whole 26.1 us runs, 100 uA:

- Default ``chgtol`` with ``xtrtol=20``, no limit: stopped at 15.93 us at tt and at 9.27 us at
  ss_cold (10.7 and 11.4 s/us up to the stop).
- The present options with a 400 ps limit: ran through at tt (13.8 s/us; 1.79854 V and 27.02 mV
  against 1.79849 V and 27.55 mV at 200 ps, 16.0 s/us), stopped at 5.45 us at ss_cold.

Result
------

No setting tried is both cheaper by a clear factor and free of stops. The ones that run through
every copy (default or 3e-14 charge tolerance with ``xtrtol=7``) cost as much as the 200 ps limit,
and the ones that cost 1.3 to 1.7 times less stopped somewhere. The step limit stays. Since the
device loads set the cost, a real gain needs fewer time points on the switching edges or cheaper
devices (fewer PSP instances in the whole-macro decks, for example a behavioural load and
threshold references), not solver options.

A side effect of ``chgtol = 1e-12`` is recorded in "Gate driver nodes pulled past the rails": a
node held only through a device near its threshold drifts by about 0.1 V per ns at ff_hot.

KLU in the configurations
-------------------------

A wake-up run at tt and 100 uA (copies of ``benches/wakeup.sp`` on commit 03caac0, one with
``.options klu``, run side by side on 2026-12-25) took 469 CPU s with KLU against 503 s with Sparse,
with every printed figure equal. The eight accuracy samples at ss_cold with no load then ran with
KLU in the options, each mean within 32 uV of the CI run of commit 6ce5ef7. The gain is as small as
the table above says, but it costs nothing, so every configuration now selects KLU.

The CI run of commit 8631b53 (2026-12-25) then took 38,159 CPU s in its testbenches against 32,588 s
for the same decks in the CI run of commit 6ce5ef7, with the same time points in each run (the
accuracy runs' record lengths agree within 0.05 %). A check right after it, on the idle machine,
ran eight copies of one accuracy deck cut to 3.1 us at once, four with KLU and four with Sparse:
123 to 127 CPU s with KLU, 132 to 135 s with Sparse. So KLU stays, and the machine itself ran
about 17 % slower during that CI run.

Second look on the extracted core
---------------------------------

On 2026-12-26 the whole-macro decks took about 95 CPU s per simulated us (CI run of commit 5edf4e7),
and the CI run no longer finished within its two hours, so the step limit was tried again on copies of
that run's decks, eight at a time on the idle machine. First the accuracy deck (sample 1, window 5.1
to 7.1 us, its own ``chgtol=3e-14 xtrtol=7``), against the CI run's figures with 200 ps:

=====================================  =========  ============  ========  ==========
Change                                 Run        Time points   CPU s     Mean (V)
=====================================  =========  ============  ========  ==========
none (CI run, 200 ps)                  tt 100 uA  46,066        798       1.802333
300 ps                                 tt 100 uA  36,222        641       1.802314
400 ps                                 tt 100 uA  32,048        631       1.802317
``reltol=2e-3``                        tt 100 uA  42,448        635       1.802321
``method=trap``                        tt 100 uA  41,983        628       1.802316
none (CI run, 200 ps)                  ss_cold    44,423        679       1.797883
400 ps                                 ss_cold    29,946        597       1.797833
1 ns                                   ss_cold    22,584        559       1.797849
none (CI run, 200 ps)                  ff_hot 0   46,709        675       1.807045
400 ps                                 ff_hot 0   31,893        620       1.807060
1 ns                                   ff_hot 0   23,461        534       1.807050
=====================================  =========  ============  ========  ==========

The eight tt runs of the CI run took 619 to 800 CPU s, so only the ss_cold and ff_hot rows compare
cleanly: a 1 ns limit halves the time points and saves about a fifth of the time, since each point
then takes more iterations. The accuracy deck's options with a 1 ns limit were then given to eight
other decks (regulation at ss_cold 125 C and at ff_hot, loop, wake-up and power-down at ff_hot,
recovery event 2 at ss_cold, bias_start at ff_hot, sequence at ss_cold). Recovery at ss_cold stopped
with "Timestep too small" 1.769 us into its wake-up, so the others were stopped too and the 200 ps
limit stays. A fifth off the decks would not have brought the CI run within its two hours either
(pending item ``ci_time``).
