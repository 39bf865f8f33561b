import os
from pathlib import Path

import measure
from benches.figures import print_figure

EDGES = 8

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_raw(run / "shaper_wake.raw")
time, end = waves["time"], waves["time"][-1]
vdd = measure.mean(time, waves["v(vdd)"], 0, end)
level = vdd / 2

# RAIL BEFORE THE RESET IS RELEASED
released = measure.crossings(time, waves["v(shen)"], level, True, 0, end)
if released.size != 1:
    raise measure.MeasureError(f"SHEN rises {released.size} times, once expected")
vdds = measure.values_at_crossings(time, waves["v(shen)"], level, True, waves["v(vdds)"], 0, end)[0]
print_figure("shen_rise_ns", 1e9 * released[0])
print_figure("vdds_short_pct", 100 * (vdd - vdds) / vdd)
print_figure("vdds_min_v", measure.minimum(time, waves["v(vdds)"], released[0], end))

# CELLS AGAINST RTL
print_figure("pclk_offset_ns", 1e9 * measure.edge_offset(time, waves["v(pclk)"], waves["v(pclk_rtl)"], level, EDGES,
                                                          released[0], end))
srun = [measure.crossings(time, waves[name], level, True, released[0], end) for name in ("v(srun)", "v(run_rtl)")]
if min(edges.size for edges in srun) != 1:
    raise measure.MeasureError("SRUN and the RTL's run must each rise once")
print_figure("srun_offset_ns", 1e9 * abs(srun[0][0] - srun[1][0]))
print_figure("shaper_run_ua", -1e6 * measure.mean(time, waves["i(vdd)"], released[0] + 50e-9, end))
(run / "shaper_wake.raw").unlink()

print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
