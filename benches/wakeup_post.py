import os
from pathlib import Path

import numpy as np

import measure
from benches.figures import print_figure

EN_RISE = 200e-9
FINAL = (7e-6, 8e-6)
GLITCH = (8e-6, 9e-6)
SHORT_PD_END = 9.2e-6
SETTLED = 0.5e-6
RECORD_STEP = 4e-9

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_raw(run / "wakeup.raw")
time, end = waves["time"], waves["time"][-1]
vout = waves["v(vout)"]

# WAKE-UP
# Taken on the record up to the EN-low pulse, so the output must have settled by 7 us.
t, v = measure.clip(time, vout, 0, FINAL[1])
final = measure.mean(time, vout, *FINAL)
print_figure("vout_final_v", final)
print_figure("vout_peak_v", measure.maximum(time, vout, EN_RISE, FINAL[1]))
# A figure that cannot be taken is left out with its reason, so that its row reads as not measured
# while the run's other figures stand.
try:
    print_figure("wakeup_us", 1e6 * measure.settling_time(t, v, EN_RISE, 2, final=final, hold=FINAL[1] - FINAL[0]))
except measure.MeasureError as error:
    print(f"* wakeup_us left out: {error}")

# 50 NS EN-LOW PULSE
print_figure("glitch_vout_min_v", measure.minimum(time, vout, *GLITCH))
print_figure("glitch_vout_max_v", measure.maximum(time, vout, *GLITCH))

# 200 NS POWER-DOWN
print_figure("short_pd_vout_min_v", measure.minimum(time, vout, GLITCH[1], end))
back = measure.mean(time, vout, end - SETTLED, end)
print_figure("short_pd_error_pct", 100 * abs(back - final) / final)
try:
    print_figure("short_pd_recovery_us",
                 1e6 * measure.settling_time(time, vout, SHORT_PD_END, 2, final=final, hold=SETTLED))
except measure.MeasureError as error:
    print(f"* short_pd_recovery_us left out: {error}")

# DEVICE STRESS
devices = measure.lv_devices((run / "run.log").read_text())
stress = measure.lv_stress(waves, devices, 0, end)
print(f"* worst lv stress: {stress.device} {stress.pair} at {stress.time * 1e6:.3f} us")
print_figure("lv_max_v", stress.volts)
print_figure("cb_min_v", measure.node_extreme(waves, "xdut.xps.cb", 0, end, lowest=True)[0])
print_figure("g1_max_v", measure.node_extreme(waves, "xdut.g1", 0, end, lowest=False)[0])

# DECIMATED VOUT
# VOUT on a 4 ns grid in wrdata's layout for the datasheet's curve, since the raw file goes next.
grid = np.arange(0, end, RECORD_STEP)
np.savetxt(run / "wakeup_vout.txt", np.column_stack([grid, np.interp(grid, time, vout)]),
           fmt="%.6e", header="time v(vout)", comments=" ")
(run / "wakeup.raw").unlink()

print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
