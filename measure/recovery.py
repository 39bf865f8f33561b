from collections import namedtuple

from .common import MeasureError, as_waveform, check_window
from .gaps import crossings
from .settling import settling_time
from .window import maximum, mean, minimum

Recovery = namedtuple("Recovery", "before minimum peak final")


def low_interval(time, values, level):
    """Start and end of the one stretch in which values fall below level and rise back above it."""
    time, values = as_waveform(time, values, "gate")
    if values[0] < level or values[-1] < level:
        raise MeasureError(f"gate: below {level:g} at an end of the record, so the stop is not complete")
    falls = crossings(time, values, level, False, time[0], time[-1])
    rises = crossings(time, values, level, True, time[0], time[-1])
    if falls.size != 1 or rises.size != 1:
        raise MeasureError(f"gate: {falls.size} falling and {rises.size} rising crossings of {level:g}, expected one each")
    return float(falls[0]), float(rises[0])


def recovery(time, values, start, end, final_span, before_span):
    """Mean over before_span ahead of the event, lowest value from start to end, highest value from end
    to the end of the record, and the final value, the mean over the record's last final_span."""
    time, values = as_waveform(time, values)
    start, end = check_window(time, start, end, "event")
    if not 0 < final_span < time[-1] - end:
        raise MeasureError(f"recovery: final span of {final_span:.6g} s does not fit after the event's end")
    return Recovery(mean(time, values, start - before_span, start), minimum(time, values, start, end),
                    maximum(time, values, end, time[-1]), mean(time, values, time[-1] - final_span, time[-1]))


def recovery_time(time, values, end, percent, final_span, before):
    """Time from end until values stay within percent % of their mean over the last final_span.

    An output that stays lost also holds still, so the final value must first be within percent % of
    the value before the event.
    """
    time, values = as_waveform(time, values)
    if not 0 < final_span < time[-1] - end:
        raise MeasureError(f"recovery: final span of {final_span:.6g} s does not fit after the event's end")
    final = mean(time, values, time[-1] - final_span, time[-1])
    if abs(final - before) > abs(before) * percent / 100:
        raise MeasureError(f"recovery: the record ends at {final:.6g} against {before:.6g} before the event, "
                           f"more than {percent} % off, so it has not recovered")
    return settling_time(time, values, end, percent, final=final, hold=final_span)
