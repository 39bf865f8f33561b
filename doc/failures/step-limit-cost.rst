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

Integration method and a 1 ns limit on the Xeon machine
-------------------------------------------------------

On 2026-12-27 (8 cores of Xeon at 2.0 GHz, where the CI run of 11a6e92, a commit that did not land
and whose circuits and decks are those of 0e77993, took 9,613 s), copies of the accuracy deck
(sample 1, 6.1 us, its own ``chgtol=3e-14 xtrtol=7``, extracted core) ran eight at a time:

==============================  ===============  ========  ===============  ========
Method, step limit              tt 100 uA CPU s  Mean (V)  ss_cold 0 CPU s  Mean (V)
==============================  ===============  ========  ===============  ========
Gear, 200 ps (as in the decks)  418              1.802479  405              1.810081
Gear, 1 ns                      339              1.802451  297              1.810040
Gear, 1 ns, ``reltol=2e-3``     263              1.802454  stopped 3.11 us
trapezoidal, 1 ns               231              1.802518  242              1.810067
==============================  ===============  ========  ===============  ========

The trapezoidal rule with 1 ns takes about 45 % less time with means within 40 uV; on the CPU times
of the CI run of 11a6e92 that would bring CI within two hours on this machine, which Gear with 1 ns,
about a fifth less, would not. Each was
then given to whole benches through the configuration (``chgtol=3e-14 xtrtol=7`` for every deck, the
loop deck without its ``reltol=1e-4``), with ``signoff sim``:

- trapezoidal, 1 ns: loop stopped at tt 100 uA (9.16 us), ss_cold 100 uA (14.8 us) and tt no load
  (14.0 us), and recovery event 1 at ss_cold at 4.33 us, where G1, POR and the precharge nodes
  alternated from one time point to the next (trapezoidal ringing);
- trapezoidal damped with ``xmu=0.3``: loop stopped at tt 100 uA (2.06 us, the same instant on a
  repeat), ss_cold 100 uA (9.40 us) and ss_cold no load (4.40 us);
- ``xmu=0.1``: loop stopped at tt 100 uA, ff_hot 100 uA, ss_cold and ff_hot no load (4.49 to 5.47 us),
  and recovery event 1 at ss_cold at 2.69 us;
- trapezoidal damped with ``xmu=0.3``, 500 ps: loop stopped at ss_cold 100 uA (3.31 us), and recovery
  event 1 at ss_cold at 14.8 us;
- Gear, 1 ns: loop stopped at tt 100 uA (3.43 us), ss_cold no load (1.77 us, as G2 fell and M2's sense
  chain switched) and ff_hot no load (4.62 us).

- with ``xtrtol=30`` in place of 7, Gear with 1 ns: loop at tt and ss_cold, 100 uA (3.78 and 5.41 us),
  and recovery event 2 at ss_cold (15.7 us); the trapezoidal rule with 1 ns: loop at tt 100 uA, tt
  and ss_cold no load (1.93 to 8.40 us), and recovery events 1 and 2 at ss_cold (3.49 and 4.54 us).

Each stop reads "timestep too small ... cause unrecorded". The one at ss_cold with no load and Gear
comes at the same instant with ``itl4=100``, so it is not the iteration limit. The runs that had not stopped were ended
once a setting had stopped, so none of these settings was run through a whole bench. The decks keep
Gear and 200 ps.
