import numpy as np

from .common import MeasureError, as_waveform
from .gaps import crossings


def edge_times(time, values, level, count, t0, t1, name="signal"):
    """The first `count` rising and the first `count` falling crossings of level inside [t0, t1]."""
    time, values = as_waveform(time, values, name)
    edges = []
    for rising in (True, False):
        found = crossings(time, values, level, rising, t0, t1)
        if found.size < count:
            direction = "rising" if rising else "falling"
            raise MeasureError(f"{name}: {found.size} {direction} edges in [{t0:.6g}, {t1:.6g}] s, {count} needed")
        edges.append(found[:count])
    return edges


def edge_offset(time, first, second, level, count, t0, t1):
    """Largest time between matching edges of two logic signals, over the first `count` rising and the
    first `count` falling edges of each. A missing or extra edge shows as an offset of a whole clock phase."""
    if count < 1:
        raise MeasureError(f"edge offset: count {count} must be at least 1")
    a = edge_times(time, first, level, count, t0, t1, "first")
    b = edge_times(time, second, level, count, t0, t1, "second")
    return float(max(np.max(np.abs(a[i] - b[i])) for i in (0, 1)))
