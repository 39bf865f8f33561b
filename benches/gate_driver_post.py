import os
from pathlib import Path

import numpy as np

import measure
from benches.figures import print_figure

# Eight periods, RUN high since 350 ns
WINDOW = (0.6e-6, 1.2e-6)

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_wrdata(run / "gate_driver_tb.txt")
time = waves["time"]
t0, t1 = WINDOW


def level(node):
    return measure.mean(time, waves[node], t0, t1)


# SWITCH DRIVES
# Sources held as in the pump while each switch conducts: M1 at VDD, M2 at VOUT, M3 at VSS, M4 at 0.8 V
vdd = level("v(vdd)")
drives = {
    "m1": (waves["v(g1)"] - waves["v(vdd)"], level("v(t1)") - vdd),
    "m2": (waves["v(vout)"] - waves["v(g2)"], 1.8 - level("v(t2)")),
    "m3": (waves["v(p1)"], level("v(t3)")),
    "m4": (0.8 - waves["v(p2b)"], 0.8 - level("v(t4)")),
}

# BREAK-BEFORE-MAKE
on = {name: measure.on_intervals(time, drive, threshold, t0, t1) for name, (drive, threshold) in drives.items()}
gaps = {pair: measure.gap(on[pair[0]], on[pair[1]]) * 1e9 for pair in (("m1", "m2"), ("m3", "m4"), ("m2", "m3"), ("m1", "m4"))}
for (first, second), value in gaps.items():
    print_figure(f"bbm_{first}{second}_ns", value)
print_figure("bbm_min_ns", min(gaps.values()))
print_figure("g1_swing_v", measure.maximum(time, waves["v(g1)"], t0, t1) - vdd)
