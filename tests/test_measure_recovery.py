import math

import numpy as np
import pytest

from measure import MeasureError, low_interval, recovery, recovery_time

US = 1e-6
START, END, STOP = 6 * US, 14 * US, 23 * US
FINAL, DIP, PEAK = 1.8, 0.7, 2.05
RISE, TAU = 0.5 * US, 1 * US


def grid(stop=STOP, seed=3):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop, START, END, END + RISE], rng.uniform(0, stop, 20000))))


def lost_output(time, dips=(DIP,)):
    """Regulated, falling to the lowest of dips during the event, then a ramp to PEAK and an exponential tail."""
    values = np.full(time.size, FINAL)
    during = (time > START) & (time < END)
    span = (END - START) / len(dips)
    for k, dip in enumerate(dips):
        centre = START + (k + 0.5) * span
        shape = np.maximum(0, 1 - np.abs(time - centre) / (span / 2))
        values[during] = np.minimum(values[during], (FINAL - (FINAL - dip) * shape)[during])
    ramp = (time >= END) & (time < END + RISE)
    values[ramp] = DIP + (PEAK - DIP) * (time[ramp] - END) / RISE
    tail = time >= END + RISE
    values[tail] = FINAL + (PEAK - FINAL) * np.exp(-(time[tail] - END - RISE) / TAU)
    return values


def settle_expected(percent):
    return RISE + TAU * math.log((PEAK - FINAL) / (FINAL * percent / 100))


def figures(values, time, percent=2):
    found = recovery(time, values, START, END, 1 * US, 1 * US)
    return found, recovery_time(time, values, END, percent, 1 * US, found.before)


def test_lost_output_figures():
    time = grid()
    found, settle = figures(lost_output(time, (1.2, DIP)), time)
    assert found.before == pytest.approx(FINAL)
    assert found.minimum == pytest.approx(DIP, abs=2e-3)
    assert found.peak == pytest.approx(PEAK, abs=2e-3)
    assert found.final == pytest.approx(FINAL, abs=1e-4)
    assert settle == pytest.approx(settle_expected(2), rel=2e-3)


@pytest.mark.parametrize("dips", [(0.9, DIP), (DIP, 0.9)])
def test_lowest_dip_in_either_order(dips):
    time = grid()
    assert figures(lost_output(time, dips), time)[0].minimum == pytest.approx(DIP, abs=2e-3)


def test_band_scales_with_percent():
    time = grid()
    values = lost_output(time)
    assert figures(values, time, 1)[1] - figures(values, time, 2)[1] == pytest.approx(TAU * math.log(2), rel=5e-3)


def test_only_the_right_side_of_the_event_counts():
    time = grid()
    values = lost_output(time)
    values[(time > 1 * US) & (time < 2 * US)] = 2.5
    values[(time > 20 * US) & (time < 20.1 * US)] = 1.79
    found = figures(values, time)[0]
    assert found.peak == pytest.approx(PEAK, abs=2e-3)
    assert found.minimum == pytest.approx(DIP, abs=2e-3)


def test_output_still_lost():
    time = grid()
    values = np.where(time > END, DIP, lost_output(time))
    found = recovery(time, values, START, END, 1 * US, 1 * US)
    assert found.final == pytest.approx(DIP)
    with pytest.raises(MeasureError, match="not recovered"):
        recovery_time(time, values, END, 2, 1 * US, found.before)


def test_never_settles():
    time = grid()
    values = lost_output(time) + 0.1 * np.sin(2 * np.pi * 2e6 * time) * (time > END)
    with pytest.raises(MeasureError, match="never settles"):
        figures(values, time)


def test_bad_windows():
    time = grid()
    values = lost_output(time)
    with pytest.raises(MeasureError, match="does not fit"):
        recovery(time, values, START, END, 10 * US, 1 * US)
    with pytest.raises(MeasureError, match="does not fit"):
        recovery_time(time, values, END, 2, 10 * US, FINAL)
    with pytest.raises(MeasureError, match="outside the record"):
        recovery(time, values, START, 30 * US, 1 * US, 1 * US)
    with pytest.raises(MeasureError, match="outside the record"):
        recovery(time, values, START, END, 1 * US, 7 * US)
    with pytest.raises(MeasureError, match="reversed"):
        recovery(time, values, END, START, 1 * US, 1 * US)
    with pytest.raises(MeasureError, match="NaN"):
        values[100] = np.nan
        recovery(time, values, START, END, 1 * US, 1 * US)


def gate(lows, stop=STOP):
    """A 0/1 gate on a uniform grid with 0.2 ns edges centred on each fall and rise of lows."""
    corners_t, corners_v = [0.0], [1.0]
    for fall, rise in lows:
        corners_t += [fall - 0.1e-9, fall + 0.1e-9, rise - 0.1e-9, rise + 0.1e-9]
        corners_v += [1.0, 0.0, 0.0, 1.0]
    corners_t.append(max(stop, corners_t[-1]) + 1e-9)
    corners_v.append(corners_v[-1])
    time = np.unique(np.concatenate((np.linspace(0, stop, 2001), [t for t in corners_t if t < stop])))
    return time, np.interp(time, corners_t, corners_v)


def test_low_interval():
    fall, rise = low_interval(*gate([(6.1234 * US, 14.1234 * US)]), 0.5)
    assert fall == pytest.approx(6.1234 * US, abs=1e-12)
    assert rise == pytest.approx(14.1234 * US, abs=1e-12)


def test_low_interval_refuses_other_shapes():
    with pytest.raises(MeasureError, match="expected one each"):
        low_interval(*gate([]), 0.5)
    with pytest.raises(MeasureError, match="expected one each"):
        low_interval(*gate([(2 * US, 3 * US), (6 * US, 14 * US)]), 0.5)
    with pytest.raises(MeasureError, match="not complete"):
        low_interval(*gate([(6 * US, 30 * US)]), 0.5)
    with pytest.raises(MeasureError, match="NaN"):
        time, values = gate([(6 * US, 14 * US)])
        values[5] = np.nan
        low_interval(time, values, 0.5)
