import os
from pathlib import Path

import numpy as np

import measure
from benches.figures import print_figure, shaper_current_ua, switch_drives

WINDOW = (8.1e-6, 24.1e-6)
PERIOD = 62.5e-9

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_wrdata(run / "regulation.txt")
time = waves["time"]
t0, t1 = WINDOW

# SUPPLY AND EFFICIENCY
shaper_ua = shaper_current_ua()
analog_ua = measure.supply_current(time, waves["i(vdd)"], t0, t1, delivering="negative") * 1e6
iin_ua = analog_ua + shaper_ua
p_in = measure.mean(time, -waves["v(vdd)"] * waves["i(vdd)"], t0, t1)
p_in += measure.mean(time, waves["v(vdd)"], t0, t1) * shaper_ua * 1e-6
p_out = measure.mean(time, waves["v(vout)"] * waves["i(vload)"], t0, t1)
if p_in <= 0:
    raise measure.MeasureError(f"regulation: input power {p_in:.4g} W is not positive")

print_figure("iin_ua", iin_ua)
print_figure("analog_iin_ua", analog_ua)
print_figure("shaper_iop_ua", shaper_ua)
print_figure("iload_ua", measure.mean(time, waves["i(vload)"], t0, t1) * 1e6)
if float(os.environ["SIGNOFF_ILOAD"]) > 0:
    print_figure("efficiency_pct", 100 * p_out / p_in)
else:
    print("* efficiency is not printed: there is no load")

# DRIFT
# One level hold is 32 pump periods
print_figure("drift_mv", 1e3 * measure.drift(time, waves["v(vout)"], t0, t1, 32 * PERIOD))

# VG RIPPLE
# The kick is VG less its mean over one pump period, so that the loop's slow correction is left out.
step = 0.25e-9
grid = np.arange(t0, t1, step)
vg = np.interp(grid, time, waves["v(xdut.vg)"])
width = int(round(PERIOD / step))
smooth = np.convolve(vg, np.ones(width) / width, mode="same")
inner = slice(width, -width)
print_figure("vg_ripple_mv", 1e3 * measure.peak_to_peak(time, waves["v(xdut.vg)"], t0, t1))
print_figure("vg_kick_mv", 1e3 * float(np.ptp((vg - smooth)[inner])))

# CT SHORTFALL
# CT against VDD at the end of each charge half, taken as PCLK rises.
supply = measure.mean(time, waves["v(vdd)"], t0, t1)
ends = measure.values_at_crossings(time, waves["v(xdut.pclk)"], supply / 2, True, waves["v(xdut.xps.ct)"], t0, t1)
print_figure("ct_shortfall_mv", 1e3 * (supply - float(np.min(ends))))

# BREAK-BEFORE-MAKE
on = {name: measure.on_intervals(time, drive, threshold, t0, t1)
      for name, (drive, threshold) in switch_drives(waves, t0, t1).items()}
gaps = {pair: measure.gap(on[pair[0]], on[pair[1]]) * 1e9 for pair in (("m1", "m2"), ("m3", "m4"), ("m2", "m3"), ("m1", "m4"))}
for (first, second), value in gaps.items():
    print_figure(f"bbm_{first}{second}_ns", value)
print_figure("bbm_min_ns", min(gaps.values()))

print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
