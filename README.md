# enkshapedpump

A regulated on-chip voltage doubler, a hard macro for IHP SG13G2. It takes 1.08 to 1.32 V and
delivers 1.80 V at 0 to 100 uA from -40 to 125 C, for analog switches and a sensor front end. Its
pump clock is spread by a first-order digital delta-sigma frequency shaper, so that the output's
largest tone stands lower than that of the same pump on a fixed 16 MHz clock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the shaper is
synthesisable SystemVerilog that runs inside ngspice through d_cosim. The core (the pump switches
with Cfly, the gate driver and the OTA) is drawn on the kit's PCells by one KLayout script a block,
and every row runs on its extracted netlists.

## Block diagram

```
CLK, SPREAD ─► shaper (RTL, d_cosim, on VDDS) ─PCLKS, RUNS─► shaper_supply ─PCLK─► gate_driver ─► P1, P2B, G1, G2
                        ▲ SHEN, POR                 │ SRUN                                             │
EN ─► startup ─ENI─► shaper_supply (VDDS)           ▼                                                  ▼
        │   ◄── BIASOK, SRUN ─► RUN ─► ota, gate_driver        VDD ─► pump_switches (M1-M4, MPP, 100 pF Cfly)
        └─ VREFS ─► ota ─VG (diode, 1 : 40 mirror)─► MPP                  │
                     ▲ VFB                                               ▼
                  divider ◄─ VSENSE ◄─────────────────────────── VOUT (300 pF)
```

| Block | File | What it does |
|---|---|---|
| shaper | `rtl/shaper.sv` | PRBS-15 levels, each of 16 visited once a round in a scrambled order; a 10-bit accumulator picks 2 or 3 CLK cycles per pump half; every flop behind a clock gate on the enable; its run output rises 8 pump periods after the reset release |
| shaper_supply | `cells/shaper_supply.spice` | the shaper's switched rail VDDS (header from VDD, pull-down to VSS in power-down, 10 pF), SHEN (the shaper's enable, once VDDS is back), clamps on the shaper's outputs, kit buffers for PCLK and SRUN |
| gate_driver | `cells/gate_driver.spice` | break-before-make phases from sensed gates; G1 on a boot capacitor stacked on VOUT; level shifters to VOUT; keepers on every stack node |
| pump_switches | `cells/pump_switches.spice` | M1 to M4, Cfly 100 pF, the pass device MPP (40 fingers) that mirrors the OTA's diode at 1 : 40, 40 pF on VDRV |
| ota | `cells/ota.spice` | PMOS-input current-mirror OTA with Rz and Cc on its control node, a degenerated transconductor into the diode-connected PMOS on VG, constant-gm reference with start-up, wake-up preset, bias-good flag BIASOK, anti-windup clamp on the integrator |
| divider | `cells/divider.spice` | six rppd units, VFB = VSENSE / 6 |
| startup | `cells/startup.spice` | EN filter that feeds every block and the power-on reset; power-on reset, also pulled by two lost-output comparators (VOUT below VDD, VOUT below its target), which restart the wake-up; RUN = SRUN and BIASOK; VOUT precharge only once VOUT is found below VDD, with a keeper that holds it off in power-down; VOUT discharge; soft start of VREFS from RUN; bleeder |
| top | `cells/enkshapedpump.spice` | wires the blocks, 300 pF output capacitor, the d_cosim shaper, estimated wire loads |

Ports: VDD, VSS, VOUT, VSENSE, VREF (0.30 V), CLK (40 MHz), EN, SPREAD. Beyond the architecture's
plan the top has a VSENSE pin (the divider's top, tied to VOUT in use, split in the loop bench for
the injection), the shaper has an output run (so that the loop cannot wind up before the pump is
clocked), the shaper's power switch sits in a block of its own, `shaper_supply`, rather than in
`startup`, and `pump_switches` takes ENB. The run output rises 8 pump periods after the shaper's
reset release, not 32 as planned, which shortens the wake-up by about 1.5 us; the self-checking
bench `shaper_bench` holds the RTL to 8.

The shaper's LFSR restarts from its seed at every wake-up, so the first round's order of levels is
fixed. The seed (0007) was chosen so that the ripple and drift window of `regulation` (8.1 to
24.1 us, about the first round's steps 4 to 11) holds levels 3, 2, 1, 0, 15, 14, 13 and 12: both extreme
levels and the largest level step, from 0 to 15 (design review finding G3). With the seed 0001 the
window held levels 4 to 11 only.

## Layout

| Block | Script | Size | LVS | Note |
|---|---|---|---|---|
| pump_switches | `layout/pump_switches.py` | 443.4 x 306.8 um (136,035 um2) | 29 devices, 9 ports | `doc/layout_pump_switches.rst` |
| gate_driver | `layout/gate_driver.py` | 7,140.7 um2 | 97 devices, 10 ports | `doc/layout_gate_driver.rst` |
| ota | `layout/ota.py` | 19,909 um2 | 100 devices, 8 ports | `doc/layout_ota.rst` |
| shaper | `flow/` (stock OpenROAD flow) | 121.5 x 121.5 um (14,766 um2) | routed, 0 violations | `doc/layout_shaper.png` |

`make gds` writes the GDS to `build/gds/` (never committed), and `make netlists` extracts each block
with `signoff extract` (capacitance only) and merges Magic's separate fingers back into one device
each (`layout/merge_fingers.py`), which the macro's configuration simulates. Each drawn block also
has a configuration of its own, of kind analog (`signoff/BLOCK.toml`): DRC with the kit's deck, LVS,
extraction, and one row on the block alone (`charge_shortfall`, `driver_bbm`, `offset`). In the runs
`signoff run signoff/BLOCK.toml` of 2026-12-24 all three passed, and so did pump_switches, as drawn
now, in that of 2026-12-28. The kit's deck does not report its space rules beside wide metal lines
(M1.e, M1.f, M2 to M5 .e and .f, TM2.bR) between separate shapes, since it checks them with
shielding against the layer's own wide part; `make wide-space` (`layout/wide_space.py`, in `make
test`) checks them there on all three blocks, and a marker fails CI. On 2026-12-28 it gave 0 markers
on the three blocks as drawn now. The pictures in `doc/` are written by `make pictures`.

The shaper is placed and routed by the kit's stock OpenROAD flow on sg13g2_stdcell (`flow/flow.sh`,
`flow/config.mk`, `flow/constraint.sdc`), inside the command bench `shaper_flow`. The bench times
the routed block with its SPEF at the slow and fast Liberty corners with a 5 % derate, one corner at
a time, and gives the routed block's current at typical with the gate-level activity of the same
testbench as the unrouted figure. With its default settings the clock-tree step balanced the gated
domains with about 40 delay buffers, and the routed block drew 80.7 uA. The tree is therefore built
without insertion delay or dummy loads, and `flow/post_cts.tcl` removes the buffers on the 40 MHz
net, which has six sinks beside its clock gate (35.7 uA before, 31.8 uA after); timing still closes
at both corners. The flow places no metal fill, so the block's density rules are
left to the chip. `make shaper-picture` writes `doc/layout_shaper.png`.

## Results

The figures in the column "Extracted" come from the CI run begun on 2026-12-28 at 04:12 UTC on a
clean clone of commit 0e77993 (`bash .ci/run`, `signoff run signoff/enkshapedpump.toml`). Every run
of it ran through. Its verdict for the macro was SIGNOFF OPEN: 49 of 52 spec items passed, the three
that failed are the lv rows on the pending list, and the three planted faults were caught. The three
drawn blocks are simulated from their extracted netlists (capacitance only, fingers merged) and the
other blocks from their schematics. The model's rows come from the same run (bench `model`, the
model with its parameters from block runs at tt).
The column "Schematic" gives the runs `signoff sim signoff/enkshapedpump.toml BENCH --corner
tt,ss_cold,ff_hot` of each testbench on 2026-12-24, before the layout keys were added and before
the start-up block's redesign, with the estimated wire loads in the blocks' schematics and the
load of that time, which sank 101.7 uA at 100 uA; it was not rerun. Worst of the corners tt (1.2 V, 25 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C)
unless a corner is named. The shaper runs as RTL in d_cosim; its supply current is added from
OpenSTA on its routed block with the routed parasitics (operation, 31.8 uA at typical, against
27.1 uA for the unrouted netlist) and from its synthesised netlist on the kit's standard-cell
transistors behind its power switch (power-down). The testbench's threshold replicas, which had
added 2.0 uA to the supply current, now have a supply of their own (design failure "Testbench
replicas on the macro's supply").

| Row | Limit | Extracted | Schematic | State |
|---|---|---|---|---|
| function_tt: VOUT mean at 100 uA, tt | 1.746 to 1.854 V | 1.8019 V | 1.8020 V | met |
| function: VOUT mean at 100 uA | 1.746 to 1.854 V | 1.7959 to 1.8022 V | 1.8003 to 1.8029 V | met |
| vout_mean: 3 sigma of the mismatch samples, 0 and 100 uA | 1.746 to 1.854 V | 1.785 to 1.831 V | 1.779 to 1.831 V | met |
| ripple at 100 uA, spread clock | at most 40 mV | 28.2 mV (ss_cold) | 26.1 mV (ss_cold) | met |
| efficiency at 100 uA, tt | at least 45 % | 45.63 % | 46.6 % | met |
| no-load supply current, tt | at most 160 uA | 126.1 uA | 120.7 uA | met |
| wake-up to within 2 % at 100 uA | at most 8 us (budget 6 us) | 4.01 us (ss_cold) | 2.83 us (ss_cold) | met |
| power-down current | at most 2 uA | 1.58 uA (ff_hot) | 1.51 uA (ff_hot) | met |
| phase margin, 0 and 100 uA | at least 45 deg | 45.1 deg (ff_hot, no load) | 50.3 deg (ff_hot, no load) | met |
| reference start-up | at most 2 us | 1.55 us (ss_cold) | 1.10 us (ss_cold) | met |
| tone reduction at 100 uA, model, tt (13 rounds) | at least 8 dB (stretch 12 dB) | 10.35 dB (model) | | met, stretch missed |
| model ripple against the transistors at 100 uA, tt | at most 20 % | 6.25 % (model 23.81 mV against 25.40 mV extracted) | | met |
| shaper_bench: failed checks of the self-checking bench (Verilator) | 0 | 0 (RTL) | | met |
| shaper_reset: unknown outputs after reset (Icarus) | 0 | 0 (RTL and gate netlist) | | met |
| shaper_setup_slack, shaper_hold_slack: routed shaper, slow and fast, 5 % derate | at least 0 ns | 3.364 ns, 0.116 ns (routed) | | met |
| shaper_route: router DRC and antenna violations | 0 | 0 (routed) | | met |

The project's own rows (design review findings):

| Row | Limit | Extracted | Schematic | State |
|---|---|---|---|---|
| function_ss_hot: VOUT at ss, 1.08 V, 125 C, 100 uA | 1.746 to 1.854 V | 1.8002 V | 1.8008 V | met |
| ct_shortfall (ss_cold) | at most 40 mV | 4.41 mV | 1.82 mV | met |
| ct_shortfall_hot (ss, 1.08 V, 125 C) | at most 40 mV | 17.23 mV | 6.15 mV | met |
| break_before_make: smallest of the four gaps | at least 1 ns | 2.40 ns (ff_hot) | 1.65 ns (ff_hot) | met |
| vg_kick | at most 10 mV | 3.61 mV (ss_cold) | 4.93 mV (ss_cold) | met |
| vout_drift: first to last level hold of the ripple window | at most 2 mV | 0.49 mV (tt) | 0.87 mV (ss_cold) | met |
| powerdown_cb, wakeup_cb: lowest CB | at least -0.3 V | -0.115 V, -0.090 V | -0.111 V, -0.169 V | met |
| en_glitch_low, en_glitch_high: VOUT through a 50 ns EN-low pulse | 1.746 to 1.854 V | 1.779 V, 1.809 V | 1.784 V, 1.811 V | met |
| short_powerdown: VOUT after a 200 ns power-down, 0 and 100 uA | at most 2 % off | 0.56 % | 0.15 % | met |
| shaper_wake_rail: VDDS short of VDD at reset release | at most 5 % | 0.26 % | 0.25 % | met |
| shaper_wake_edges: first PCLK edges against the RTL | at most 1 ns | 0.82 ns | 0.81 ns | met |
| sequence_*: EN 2.8 us before CLK (VOUT peak, G1 peak, final) | at most 1.98 V, 3.2 V, then 1.746 to 1.854 V | 1.815 V, 2.954 V, 1.798 to 1.804 V | 1.829 V, 2.981 V, 1.804 V | met |
| ramp_vout_peak: VDD ramped in 20 us with EN high | at most 1.98 V | 1.9387 V (ff_hot) | 1.970 V, without the clamp | met |
| ramp_g1_peak | at most 3.2 V | 2.964 V | 2.980 V | met |
| ramp_final | 1.746 to 1.854 V | 1.795 to 1.803 V | 1.801 to 1.803 V | met |
| model_vout: the model's VOUT mean at 100 uA, short record, tt | 1.746 to 1.854 V | 1.802 V (model) | | met |
| recovery_*_peak: VOUT after CLK stopped 8 us (PCLK low, high) and after 300 uA for 4 us, tt and ss_cold | at most 1.98 V | 1.812 V, 1.812 V, 1.943 V (tt) | | met |
| recovery_clock_*_state: PCLK over the stop's first 1 us, PCLK low and PCLK high | -0.1 to 0.1 V; at least 0.9 V | 1.7 uV, 1.08 V (ss_cold)* | | met |
| recovery_*_settle: to within 2 % after the same events | at most 8 us | 3.10 us, 3.10 us, 3.22 us (ss_cold) | | met |
| recovery_abort_precharge, recovery_abort_hold: power-down current after EN falls at 0.6 us and 1.2 us, without the shaper's cells | at most 2 uA | 1.43 uA, 1.49 uA (ff_hot) | | met |
| powerdown_lv, wakeup_lv, wakeup_lv_noload: most across an lv device | at most 1.32 V | 1.435 V, 1.488 V, 1.488 V (ff_hot) | 1.446 V, 1.597 V, 1.597 V (ff_hot) | pending |

\* With the clock gate that samples PCLK 2 ns after CLK's falling edge (review finding H3): in the CI run of 4ad5578 PCLK started the stop at 1.2 V (tt) and 1.08 V (ss_cold) in the case with PCLK high, and the peaks and settling times of both cases read as in the CI run of 5edf4e7, in which that case still stopped with PCLK low.

With the first gate driver layout the extracted core missed five rows that the schematic meets.
The gate driver was the cause, through the wiring on its sensing nodes, and with its second
placement four of them are met (design failure "Rows missed on the extracted core"). The fifth, the
ramp's VOUT peak, is met since the OTA's anti-windup clamp on its integrator node (design failure
"VOUT overshoot after a slow supply ramp"). The clamp costs 3.1 uA of supply current and, at
ss_cold and full load, lowers VOUT by about 9 mV through its leak. The two mismatch runs that
stopped run through with the accuracy deck's nodeset of the power-down state and its tighter
charge tolerance (design failures "Second operating point in power-down" and "Timestep too small
with the extracted gate driver"); three of the 48 reached their operating point only by ngspice's
transient operating point, which the signoff report notes. The "Schematic" column was not rerun
with the clamp.

The model's rows take the real-number model's parameters from runs of the extracted blocks, and
the bench compares the model's ripple with its own regulation run on the extracted core (note
"Real-number model"). The lost-output and aborted wake-up rows (design review findings G1 and G2)
run on the testbench `recovery`; the failing figures of the circuit before the redesign are in
design failure "Lost output with EN high and precharge left on after an aborted wake-up". The
redesign slowed the wake-up at ss_cold from 3.19 to 4.19 us, since the soft start now starts from
VOUT/6 itself (design failure "Lost-output comparators and the soft start"), and the phase margin
at ff_hot with no load reads 45.1 deg against 48.1 deg before. About half of that loss comes from
the smaller soft-start capacitor on VREFS: with 5 pF in place of 2.5 pF a loop run read 46.6 deg
(same note).

The loop's crossover (printed by `loop`) is 420 to 662 kHz over the corners and loads on the
schematic and 400 to 646 kHz on the extracted core (CI run of 0e77993), inside the architecture's
300 to 800 kHz. The load-step run (`make load-step`: `signoff sim signoff/enkshapedpump.toml
load_step --corner tt,ss_cold` on 2026-12-28, on the circuits of commit 0e77993, extracted core)
gives 108.58 mV and 2.85 us (up) and 105.34 mV and 2.97 us (down) at ss_cold, against a budget of
100 mV and 3 us, which stays on the pending list, and 94.90 mV and 2.59 us (up) and 86.20 mV and
2.51 us (down) at tt. The crossings of the ranges that the locked corners leave out are recorded in "Crossings of the operating
ranges": every row holds there but the lv device rows, which are open already.

`signoff/pending` lists every row not met, with its figure and reason, and every part not built
yet. `doc/failures/` holds a note for each design failure met so far; `doc/design_review.rst`
maps each review finding to its fix and the run that covers it.

Some notes name commits that are not in main's history: 5edf4e7, 83ea2a6, a762ad8, 3344ce4, fa5c05c,
f997147 and 27ca7b2, made on 2026-12-26 in two stops whose landing CI ran past its two hours. Their
work, as recovered for the next checkout, is in commit 40e7217. Where a figure of theirs still stands, it
was rerun on 40e7217 or later and came out the same. The failure notes also name db1f518, 11a6e92
and 8b13a71, made on 2026-12-27 in stops whose landing CI ran past its two hours; their work is in
commits 7470bfc and 0e77993.

CI wall time: the last CI run, of commit 0e77993 (`bash .ci/run` on a clean clone with an empty HOME,
on 8 cores of AMD EPYC, begun at 04:12 UTC on 2026-12-28), took 6,829 s (114 minutes): 6,264 s for
the macro's spec rows and 408 s for its faults, with 47,630 CPU s in its transistor runs (accuracy
15,600, loop 9,960, recovery 6,660, regulation 5,030, bias_start 3,850, wakeup 3,270). The machine
was otherwise idle until about 05:58 UTC; from then to the end, in the last runs of the spec rows
and in the faults, up to 17 ngspice runs of this session's loop trials ran beside it. Its verdicts
were SIGNOFF OPEN for the macro, with the three lv rows failing as listed and the planted faults
caught, and SIGNOFF PASS for each drawn block. A second CI run, of commit 5e69bc3 (the same decks)
on the machine otherwise idle, begun at 06:33 UTC, was slower: at 110 minutes it was still in the
own rows' last runs, and it was stopped unfinished, so on this machine CI runs at or past its two
hours. The same decks ran 1.4 to 1.7 times as long per run as
in the CI run of 3698ce4 on an AMD EPYC machine of 2026-12-26 (3,880 s in all), and the loop deck's
tighter tolerance makes each loop run about twice as long again. On the Xeon machine of 2026-12-27
(8 cores at 2.0 GHz) CI runs of the same circuits took 9,613 and 10,485 s, past the two hours, and
the runs of the locked rows alone held about 110 minutes of work on eight cores (design failure "CI
past its two hours"). The specification's 30 minutes are met on none of them (pending item
`ci_time`). CI prints the machine's cores first and a progress line every 10 minutes of the macro's
runs, so that a run stopped from outside shows how far it got.
The project's configuration doubles every time-out (`patience = 2`), so that a slow machine meets
the two hours before a run's minutes.

## Commands

    make          # builds the shaper, runs the regulation testbench at tt and prints its figures
    make test     # what CI runs: build, the wide-line space check, pytest, signoff run on each configuration, pending list
    make load-step  # recorded run: the load stepped 0 to 100 uA and back at tt and ss_cold
    make crossings  # recorded run: block testbenches at the crossings of the ranges (doc/crossings.rst)
    make gds        # the drawn blocks' GDS, from layout/*.py
    make netlists   # their extracted netlists, fingers merged
    make pictures   # the layout pictures in doc/
    make wide-space # the kit's space rules beside wide metal lines, on the drawn blocks' GDS
    make model-check    # the model's own row on a short record, about a minute
    make model-compare  # recorded run: model against transistors over one round with either clock (doc/model.rst)
    make shaper-check   # the shaper's bench alone (it also runs in signoff as shaper_bench)
    make shaper-flow    # the shaper through the stock OpenROAD flow, into build/flow
    make shaper-picture # the routed shaper's picture in doc/
    make datasheet-plots  # the datasheet's curves in doc/, from signoff run folders
    make supply-table   # recorded run: each block's supply current at tt (doc/supply_table.rst)

The project needs the `signoff` command on PATH (and ngspice, Verilator, Icarus, Yosys, OpenSTA,
OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, the IHP SG13G2 kit under
`$PDK_ROOT` and `$PYTHON_EXE`, a Python with the klayout module). `signoff run signoff/enkshapedpump.toml` judges every row of
the specification's limits and of the project's own rows; only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
prints.

## Files

- `cells/`: the analog blocks and the top, one subcircuit a file.
- `rtl/`: the shaper, its d_cosim wrapper, the synthesis and power scripts and the self-check.
- `benches/`: ngspice testbenches, with Python post scripts where a figure needs them.
- `measure/`: the Python measurements, tested by `tests/`.
- `signoff/`: the configuration, the copy of the locked limits, the pending list, and one
  configuration for each drawn block.
- `layout/`: the layout scripts, the picture writer, the finger merger and the wide-line space check.
- `tests/faults/`: the planted faults, each a patch applied to a copy: by signoff, and
  `vdd_strap_run.patch` by `tests/test_wide_space.py`.
- `doc/layout_*.rst`, `doc/layout_*.png`: each drawn block's layout.
- `benches/crossings.toml`: the crossing corners for `make crossings`, outside CI.
- `doc/crossings.rst`: the results of `make crossings`.
- `model/`: the real-number model, run by the command bench `model` (`benches/model_bench.py`, block decks in
  `benches/model/`); `doc/model.rst` gives its equations, parameters and results.
- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
- `flow/`: the shaper's OpenROAD flow (configuration, SDC, OpenSTA scripts, report reader), run by
  the command bench `shaper_flow` (`benches/shaper_flow.py`).
- `rtl/tests/`: the shaper's self-checking testbench and its reset test, run by the command bench
  `shaper_bench` (`benches/shaper_bench.py`) and by `make shaper-check`.
- `doc/datasheet.rst`: the datasheet; its curves are drawn by `benches/datasheet_plots.py` and
  `benches/model_compare.py`.
- `doc/efficiency_margin.rst`: the trials towards the efficiency margin, at exactly 100 uA.
- `doc/supply_table.rst`: each block's supply current, written by `make supply-table`
  (`benches/supply_table.sp`, with the probed top from `benches/supply_probe.py`).
