import os
from pathlib import Path

import measure
from benches.figures import print_figure

RISE, FALL, END = 6.1e-6, 13.1e-6, 20.1e-6
FINAL_SPAN = 2e-6
PERIOD = 62.5e-9

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_wrdata(run / "load_step.txt")
time, vout = waves["time"], waves["v(vout)"]

# LOAD STEPS
# Each step runs to the next one; its final value is VOUT's mean over the last 2 us before it.
for name, start, end in (("up", RISE, FALL), ("down", FALL, END)):
    excursion, settle = measure.step_response(time, vout, start, end, FINAL_SPAN, 1, PERIOD)
    print_figure(f"{name}_final_v", measure.mean(time, vout, end - FINAL_SPAN, end))
    print_figure(f"{name}_excursion_mv", 1e3 * excursion)
    print_figure(f"{name}_settle_us", 1e6 * settle)
print_figure("iload_high_ua", 1e6 * measure.mean(time, waves["i(vload)"], FALL - FINAL_SPAN, FALL))
print_figure("iload_low_ua", 1e6 * measure.mean(time, waves["i(vload)"], END - FINAL_SPAN, END))

print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
