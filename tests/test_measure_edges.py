import numpy as np
import pytest

from measure import MeasureError, edge_offset, edge_times

NS = 1e-9


def clock(period, delay, stop=400 * NS, step=0.01 * NS, edge=0.2 * NS):
    """A 0 to 1.2 V clock with linear edges, high for the first half of each period after delay."""
    time = np.arange(0.0, stop, step)
    phase = (time - delay) % period
    values = np.where(phase < period / 2, 1.2, 0.0)
    values[time < delay] = 0.0
    ramp = phase < edge
    values[ramp & (time >= delay)] = 1.2 * phase[ramp & (time >= delay)] / edge
    return time, values


def test_edge_times_counts_rising_and_falling():
    time, values = clock(50 * NS, 10 * NS)
    rising, falling = edge_times(time, values, 0.6, 4, 0, 390 * NS)
    assert rising == pytest.approx([10.1 * NS, 60.1 * NS, 110.1 * NS, 160.1 * NS], abs=0.02 * NS)
    assert falling == pytest.approx([35 * NS, 85 * NS, 135 * NS, 185 * NS], abs=0.02 * NS)


def test_offset_of_a_delayed_copy_is_the_delay():
    time, first = clock(50 * NS, 10 * NS)
    _, second = clock(50 * NS, 10.4 * NS)
    assert edge_offset(time, first, second, 0.6, 6, 0, 390 * NS) == pytest.approx(0.4 * NS, abs=0.02 * NS)


def test_a_missing_edge_shows_as_a_whole_phase():
    time, first = clock(50 * NS, 10 * NS)
    _, second = clock(50 * NS, 60 * NS)
    assert edge_offset(time, first, second, 0.6, 4, 0, 390 * NS) == pytest.approx(50 * NS, abs=0.02 * NS)


def test_too_few_edges_raise():
    time, first = clock(50 * NS, 10 * NS, stop=120 * NS)
    with pytest.raises(MeasureError, match="rising edges"):
        edge_times(time, first, 0.6, 4, 0, 110 * NS)
    with pytest.raises(MeasureError, match="at least 1"):
        edge_offset(time, first, first, 0.6, 0, 0, 110 * NS)
