import os
from pathlib import Path

import measure
from benches.figures import print_figure

WINDOW = (6.1e-6, 20.1e-6)
TONES = measure.pick_tones(10, 120e3, 3e6, WINDOW[1] - WINDOW[0])

run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_wrdata(run / "loop.txt")
time = waves["time"]

# T = -v(vout)/v(vsense): the injection sits between the two
frequency, margin = measure.phase_margin(time, waves["v(vsense)"], waves["v(vout)"], TONES, *WINDOW)
print_figure("phase_margin_deg", margin)
print_figure("crossover_khz", frequency / 1e3)
print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
