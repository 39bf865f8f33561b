from .common import MeasureError
from .liberty import (cell_leakage, leakage_current, pin_current, pin_energy, read_liberty,
                      yosys_cell_counts)
from .loop import crossover, fit_tones, loop_gain, phase_margin, pick_tones
from .settling import settling_time
from .response import drift, moving_mean, step_response
from .spectrum import largest_tone, tone_reduction, welch
from .supply import efficiency, supply_current
from .window import clip, maximum, mean, minimum, peak_to_peak
from .wrdata import read_wrdata
from .edges import edge_offset, edge_times
from .gaps import Interval, crossings, gap, on_intervals, values_at_crossings
from .raw import read_raw
from .recovery import Recovery, low_interval, recovery, recovery_time
from .runlog import corner_header, cpu_seconds, mos_process
from .stress import Device, Stress, lv_devices, lv_stress, node_extreme
