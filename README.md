# enkshapedpump

A regulated on-chip voltage doubler, a hard macro for IHP SG13G2. It takes 1.08 to 1.32 V and
delivers 1.80 V at 0 to 100 uA from -40 to 125 C, for analog switches and a sensor front end. Its
pump clock is spread by a first-order digital delta-sigma frequency shaper, so that the output's
largest tone stands lower than that of the same pump on a fixed 16 MHz clock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the shaper is
synthesisable SystemVerilog that runs inside ngspice through d_cosim. Nothing is drawn yet.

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
| ota | `cells/ota.spice` | PMOS-input current-mirror OTA with Rz and Cc on its control node, a degenerated transconductor into the diode-connected PMOS on VG, constant-gm reference with start-up, wake-up preset, bias-good flag BIASOK |
| divider | `cells/divider.spice` | six rppd units, VFB = VSENSE / 6 |
| startup | `cells/startup.spice` | EN filter that feeds every block and the power-on reset, power-on reset (also while VOUT is lost, which restarts the wake-up), RUN = SRUN and BIASOK, VOUT precharge only once VOUT is found below VDD, VOUT discharge, soft start of VREFS, bleeder |
| top | `cells/enkshapedpump.spice` | wires the blocks, 300 pF output capacitor, the d_cosim shaper, estimated wire loads |

Ports: VDD, VSS, VOUT, VSENSE, VREF (0.30 V), CLK (40 MHz), EN, SPREAD. Beyond the architecture's
plan the top has a VSENSE pin (the divider's top, tied to VOUT in use, split in the loop bench for
the injection), the shaper has an output run (8 pump periods after its reset release, so that the
loop cannot wind up before the pump is clocked), the shaper's power switch sits in a block of its
own, `shaper_supply`, rather than in `startup`, and `pump_switches` takes ENB.

## Results

Every figure below comes from the transistor schematic (nothing is drawn or extracted yet) in the
`signoff run signoff/enkshapedpump.toml` that CI made on 2026-12-23 for commit 56d9c0b, except the
EN-glitch line (a recorded `make en-glitch` run, tt). Worst of the corners tt (1.2 V, 25 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C) unless a corner is named. The shaper runs as
RTL in d_cosim; its supply current is added from OpenSTA (operation) and from its synthesised
netlist on the kit's standard-cell transistors (power-down).

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| function_tt: VOUT mean at 100 uA | 1.746 to 1.854 V | 1.7985 V | tt | met |
| function: VOUT mean at 100 uA | 1.746 to 1.854 V | 1.7968 to 1.7985 V | all corners | met |
| vout_mean: 3 sigma of 8 mismatch samples, 0 and 100 uA | 1.746 to 1.854 V | 1.767 to 1.834 V | tt no load is the highest | met |
| ripple at 100 uA, spread clock | at most 40 mV (extracted core) | 39.7 mV | ss_cold | met on the schematic; the drawn core is still to come |
| efficiency at 100 uA | at least 45 % | 47.3 % | tt | met |
| no-load supply current | at most 160 uA | 117.5 uA (shaper 27.1 uA of it) | tt | met |
| wake-up to within 2 % | at most 8 us | 7.41 us | ss_cold | met |
| power-down current | at most 2 uA | 166.5 uA (ss_cold), 7.77 uA (ff_hot), 0.47 uA (tt) | | pending |
| phase margin, 0 and 100 uA | at least 45 deg | 57.4 deg | ff_hot, 100 uA | met |
| reference start-up | at most 2 us | 0.44 us | ss_cold | met |
| tone reduction, model ripple | | not built yet | | pending |
| shaper bench, reset test, flow slack and routing | | not built yet | | pending |

The project's own rows (design review findings):

| Row | Limit | Figure | State |
|---|---|---|---|
| function_ss_hot: VOUT at ss, 1.08 V, 125 C, 100 uA | 1.746 to 1.854 V | 1.7954 V | met |
| ct_shortfall, ct_shortfall_hot | at most 40 mV | 0.76 mV (-40 C), 6.67 mV (125 C) | met |
| break_before_make: smallest of the four gaps | at least 1 ns | 2.12 ns (ff_hot) | met |
| vg_kick | at most 10 mV | 14.6 mV (ff_hot) | pending |
| powerdown_cb, wakeup_cb: lowest CB | at least -0.3 V | -0.004 V, -0.113 V | met |
| powerdown_lv, wakeup_lv: most across an lv device | at most 1.32 V | 1.77 V, 1.65 V | pending |
| sequence_*: EN 2.8 us before CLK | VOUT at most 1.98 V, G1 at most 3.2 V, then in range | 1.810 V, 2.962 V, 1.778 V | met |
| ramp_*: VDD ramped in 20 us with EN high | as above | 1.850 V, 2.997 V, 1.784 V | met |

EN-glitch run (design review R12, `make en-glitch` on 2026-12-23, tt, schematic, made before the
start-up block got the pull-up that holds its VOUT-lost node in power-down): after a 50 ns EN-low
pulse ENI stays at 1.198 V or more, but VOUT falls to 1.167 V (the run does not time its recovery), since the
power-on reset takes the unfiltered EN and restarts the shaper; after a 200 ns pulse the macro
powers down and wakes again (VOUT at least 1.157 V, back above 1.764 V, 2 % low, 6.3 us after
the pulse). The first is an open item.

`signoff/pending` lists every row not met, with its figure and reason, and every part not built
yet. `doc/failures/` holds a note for each design failure met so far; `doc/design_review.rst`
maps each review finding to its fix and the run that covers it.

Against the architecture's budgets: the shaper draws 27.1 uA in operation by OpenSTA (budget
15 uA), and the supply and efficiency rows are met with it included.

CI wall time: 2926 s (about 49 minutes) for `bash .ci/run` on a clean clone with an empty HOME, on
8 cores, 2026-12-23; its verdict was SIGNOFF OPEN, with every failed item on the pending list. The
specification aims CI at 30 minutes; the 48 mismatch runs of the accuracy row and the six 50 us
loop runs take most of it.

## Commands

    make          # builds the shaper, runs the regulation testbench at tt and prints its figures
    make test     # what CI runs: build, shaper self-check, pytest, signoff run on each configuration, pending list
    make load-step  # recorded run: the load stepped 0 to 100 uA and back at tt and ss_cold
    make crossings  # recorded run: block testbenches at the crossings of the ranges (doc/crossings.rst)

The project needs the `signoff` command on PATH (and ngspice, Verilator, Icarus, Yosys, OpenSTA and
the IHP SG13G2 kit under `$PDK_ROOT`). `signoff run signoff/enkshapedpump.toml` judges every row of
the specification's limits and of the project's own rows; only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
prints.

## Layout of the repository

- `cells/`: the analog blocks and the top, one subcircuit a file.
- `rtl/`: the shaper, its d_cosim wrapper, the synthesis and power scripts and the self-check.
- `benches/`: ngspice testbenches, with Python post scripts where a figure needs them.
- `measure/`: the Python measurements, tested by `tests/`.
- `signoff/`: the configuration, the copy of the locked limits, the pending list.
- `benches/crossings.toml`: the crossing corners for `make crossings`, outside CI.
- `doc/crossings.rst`: the results of `make crossings`.
- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
