import math

import numpy as np

from .common import MeasureError, as_waveform, check_window
from .settling import settling_time
from .window import maximum, mean, minimum


def drift(time, values, t0, t1, hold):
    """Absolute difference between the means over the first and the last `hold` seconds of [t0, t1]."""
    time, values = as_waveform(time, values)
    t0, t1 = check_window(time, t0, t1, "drift")
    if not 0 < hold <= (t1 - t0) / 2:
        raise MeasureError(f"drift: hold of {hold:.6g} s does not fit twice in [{t0:.6g}, {t1:.6g}] s")
    return abs(mean(time, values, t1 - hold, t1) - mean(time, values, t0, t0 + hold))


def moving_mean(time, values, t0, t1, span, step=None):
    """Mean over the `span` seconds that end at each point of a uniform grid from t0 + span to t1."""
    time, values = as_waveform(time, values)
    t0, t1 = check_window(time, t0, t1, "moving mean")
    if not 0 < span < t1 - t0:
        raise MeasureError(f"moving mean: span of {span:.6g} s does not fit in [{t0:.6g}, {t1:.6g}] s")
    if step is None:
        step = span / 50
    grid = np.arange(t0, t1 + 0.5 * step, step)
    grid = grid[grid <= t1]

    # The running integral of the trapezoids, read at both ends of each span
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    integral = np.interp(grid, time, area)
    width = int(round(span / step))
    return grid[width:], (integral[width:] - integral[:-width]) / (grid[width:] - grid[:-width])


def step_response(time, values, start, end, settle_span, percent, period):
    """Largest excursion from the final value and the settling time of one load step.

    The final value is the mean over the last `settle_span` seconds before `end`. The excursion is taken on
    the raw waveform, so it holds the pump ripple as well. The settling time is taken on the mean over one
    pump `period`, since the ripple itself never settles, and the averaged waveform must then stay within
    `percent` % of the final value for the whole final span.
    """
    time, values = as_waveform(time, values)
    start, end = check_window(time, start, end, "step")
    if not 0 < settle_span < end - start:
        raise MeasureError(f"step: final span of {settle_span:.6g} s does not fit in [{start:.6g}, {end:.6g}] s")
    final = mean(time, values, end - settle_span, end)
    excursion = max(maximum(time, values, start, end) - final, final - minimum(time, values, start, end))

    # Average over one pump period from one period before the step, so that the first point is at the step
    lead = min(period, start - time[0])
    if lead < period:
        raise MeasureError(f"step: the record starts less than one period ({period:.6g} s) before the step")
    grid, smooth = moving_mean(time, values, start - period, end, period)
    settle = settling_time(grid, smooth, grid[0], percent, final=final, hold=settle_span)
    if not math.isfinite(settle):
        raise MeasureError("step: settling time is not finite")
    return float(excursion), float(settle)
