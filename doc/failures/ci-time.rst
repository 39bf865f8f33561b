CI past its two hours
=====================

Seen: the landing CI runs of commits 5edf4e7 and 83ea2a6 (2026-12-26) were stopped at their 7,200 s.
The second one's log ends with the macro's lock check, the last line that ``signoff run`` prints
before its specification rows, which it prints only once every run has finished, and then three
lines from make ("wait: No child processes. Stop."), whose cause the log does not show; so nothing
in that log tells how far the runs had got. Its pytest took 13.09 s, against 18 to 20 s here, which
is all that it says of the machine.

Cause: the runs themselves. On this machine (8 cores, otherwise idle) the CI run of 5edf4e7 spent
12,420 s in the macro's ``signoff run``, 84,400 CPU s in its transistor runs. ``signoff run``
starts the runs in the order of the rows, the lock's first, eight at a time; replayed with the
measured run times, that order gives 11,686 s against the 11,752 s seen. The lock's rows alone,
in the lock's order, take 9,832 s of it: accuracy's 48 runs, regulation, loop, bias_start,
wake-up, power-down and the model's transistor run (the last of them, bias_start at ff_hot, ended
10,037 s in). So on a machine of this speed CI cannot meet two hours whatever the own rows cost; the
whole CI run, after the changes below, needs runs about 1.6 times as fast as in that run.

Fix, as far as it goes (commit 3344ce4):

- The own rows stand longest run first (regulation at 125 C, recovery's stops and overload,
  wake-up with no load, sequence, the shaper's wake-up, recovery's aborted wake-ups), so that the
  last runs to start are short. The replay gives 11,114 s in place of 11,686 s.
- The accuracy window is 1 us (5.1 to 6.1 us after EN) in place of 2 us, which saves about 14 %
  of each of its 48 runs, about 4,700 CPU s. The replay with both gives 10,496 s. Nothing else of
  the locked benches was shortened: the regulation window holds the efficiency row's 0.62 points
  of margin and the loop record the phase-margin row's 0.06 degree, and a step limit above 200 ps
  stopped a run (note "Cost of the 200 ps step limit").
- ``make signoff`` prints a progress line every 10 minutes (macro runs finished, ngspice processes
  running, load), and ``.ci/run`` prints the machine's cores, processor and memory first, so that
  the next landing log shows the machine and how far a run got before any stop.

Result: the CI run of commit 3344ce4 here (clean clone, empty HOME, machine otherwise idle, begun at
13:35 UTC on 2026-12-26) took 9,141 s in all, 8,337 s for the macro's rows and 559 s for its faults,
with 63,160 CPU s in the transistor runs against 84,400 s in the CI run of 5edf4e7. The shorter
window accounts for about 4,700 CPU s of the 21,200 s less, and the order only for wall time; the
rest is the machine, which ran the unchanged decks in 10 to 30 % less CPU time than in the run of
5edf4e7 (loop 8,496 against 9,903 s, regulation 8,710 against 11,049 s).

Still open: at the speed of the run of 5edf4e7 the lock's runs need about 9,400 s here after the
window change; pending item ``ci_time``.

Landing of commit 3344ce4's work (2026-12-26): the landing CI of the work that followed (its last
commit 27ca7b2) was stopped at its 7,200 s as well. Its log printed the progress lines: 5 of the
macro's run logs with a finished analysis after 10 minutes, 31 after 40, 49 after 60, and 67 after
100 and after 110 minutes, with eight ngspice processes running at every line; its pytest took
14.17 s. The lock's rows hold 67 ngspice runs (regulation 4, accuracy 48, wake-up 3, power-down 3,
loop 6, bias_start 3; the model's transistor run is not among the logs counted, as the CI run of
4ad5578 below shows), so that machine had finished about as many runs as the lock holds after 100
minutes. That is near the speed of the CI run of 3344ce4 here, whose lock's runs hold about 50,000
of its 63,160 CPU s, some 100 minutes on eight cores, and faster than the replay at the speed of the
CI run of 5edf4e7 (about 9,400 s); it was in the own rows' long runs when it was stopped. The part of
the log that is kept does not hold the machine line.

None of those commits landed, and their work is in commit 40e7217 of main. The next session's
machine was another kind (8 cores, AMD EPYC), on which the accuracy runs at tt took 227 to 248 CPU s
each, eight at once (``signoff sim signoff/enkshapedpump.toml accuracy --corner tt`` on 40e7217,
2026-12-26), and the row at tt read 1.8186 V, as in the CI run of 3344ce4.

Result on that machine: the CI run of commit 4ad5578 (clean clone, empty HOME, machine otherwise idle,
begun at 19:59 UTC on 2026-12-26) took 3,883 s in all, 3,514 s for the macro's rows and 270 s for its
faults, with 27,340 CPU s in the transistor runs against 63,160 s for the same decks in the CI run of
3344ce4; every figure equals that run's to the digits that the README and the datasheet give. Its progress lines read 12 runs finished after 10 minutes, 57
after 30 and 87 after 60, against 5, 18 and 49 in the landing log above. Its run folders hold 87 logs
with a finished analysis (accuracy 48, recovery 12, loop 6, regulation 5, wake-up 5, bias_start 3,
power-down 3, sequence 3, shaper_wake 2); the model bench writes no such log. Nothing in the design
or the decks changed for it: the two hours are met on such a machine and not on the one of the
landing log, and the specification's 30 minutes on neither (pending item ``ci_time``).

The CI run of commit 3698ce4 (begun at 22:38 UTC, the same machine, otherwise idle) took 3,880 s, with
every figure as in that of 4ad5578; its configuration differs only in the deck's shared regulation
circuit (note "Model bench without regulation's circuit") and the progress loop's end.

The commits db1f518, 11a6e92 and 8b13a71 named below did not land. Their circuits and decks are
those of commit 0e77993 of main, except that db1f518's loop deck had not yet the tighter tolerance
(note "Timestep too small in long runs").

The CI run of commit db1f518 (2026-12-27, begun at 09:25 UTC, clean clone, empty HOME, 8 cores of
Xeon at 2.0 GHz otherwise idle) took 9,373 s: 8,627 s for the macro's rows and 523 s for its faults,
with 64,790 CPU s in the transistor runs, near the 63,160 s of the CI run of 3344ce4. Its progress
lines read 0 runs finished after 10 minutes, 10 after 30, 40 after 60, 61 after 100 and 87 after
150. On this kind of machine CI runs past its two hours.

The landing CI of commit 11a6e92 (the work of issue 25 and the loop deck's tighter tolerance) was
stopped at its 7,200 s too. Its progress lines read 5 of the macro's runs finished after 10 minutes,
50 after 60 and 60 after 100 and 110, and its pytest took 21.48 s, against 21.50 s in the CI run of
db1f518 here.

The CI run of 11a6e92 here (2026-12-27, begun at 15:51 UTC, clean clone, empty HOME, 8 cores of Xeon
at 2.0 GHz otherwise idle) took 9,613 s: 8,908 s for the macro's rows and 492 s for its faults, with
67,970 CPU s in the transistor runs. Every run ran through. The verdict was SIGNOFF OPEN on the three
lv rows alone, the faults were caught, and each drawn block gave SIGNOFF PASS. The loop's six runs
took 1,814 to 1,951 CPU s each.

The runs that the lock's rows need took about 53,000 of those CPU s:

===============================  ======  ========
Bench                            Runs    CPU s
===============================  ======  ========
accuracy                         48      22,677
loop                             6       11,184
regulation                       4       6,642
bias_start                       3       5,370
wake-up, 100 uA                  3       3,123
power-down                       3       2,427
model, transistor regulation     1       1,482
===============================  ======  ========

That is about 110 minutes on eight cores before the build and the faults, so on this machine the two
hours cannot be met with the present decks whatever the project's own rows cost.

Checks on the same machine, otherwise idle, on copies of the accuracy deck at tt, 100 uA, sample 1,
as the CI run of db1f518 wrote it (its netlist is the same as in the CI run of 11a6e92; extracted
core):

- The whole 6.1 us alone took 371 s and gave 1.802479 V, as in the CI run of db1f518, where that run
  took 594 s with eight runs at once. It took 446 s in the CI run of 11a6e92.
- Cut to 1.5 us, it took 66 s alone at one time and 81 s alone half an hour later, and 82 to 89 s as
  one of eight at once, so the machine's own speed moves by about a quarter from hour to hour.
- glibc's huge pages for ngspice's heap (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``) gave 88 to 94 s
  as one of eight, no gain.
- The ngspice runs of CI run one thread each. signoff's start-up file sets ``num_threads=1``, as
  its notes say, and powerdown's post-processing runs its shaper deck with that file. The model
  bench writes a start-up file of its own, which sets it too. A copy started with the kit's
  start-up file runs two OpenMP threads, and eight such copies at once took 446 to 451 s each,
  five times as long.

The CI run of commit 0e77993 (2026-12-28, begun at 04:12 UTC, clean clone, empty HOME, 8 cores of
AMD EPYC) took 6,829 s: 6,264 s for the macro's rows and 408 s for its faults, with 47,630 CPU s in
the transistor runs. The machine was otherwise idle until about 05:58 UTC, after which up to 17
ngspice runs of loop trials ran beside the last spec runs and the faults. Per run, the decks took
1.4 to 1.7 times as long as in the CI run of 3698ce4 on the EPYC machine of 2026-12-26 (accuracy
15,600 against 9,390 CPU s, regulation 5,030 against 3,490), and the loop, with its tighter
tolerance, 9,960 against 3,240. Its progress lines read 10 of the macro's runs finished after 10
minutes, 34 after 30, 57 after 50 and 67 after 80. The verdict was SIGNOFF OPEN on the three lv rows
alone, the faults were caught, and each drawn block gave SIGNOFF PASS.
