import math

import numpy as np
import pytest

from measure import MeasureError, drift, moving_mean, step_response

PERIOD = 62.5e-9
TAU = 0.5e-6
STEP = 2e-6
END = 10e-6


def grid(stop=END, seed=3):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop], rng.uniform(0, stop, 60000))))


def ripple(time, amplitude=10e-3):
    """Sawtooth at the pump period with zero mean over each period."""
    return amplitude * (2 * np.mod(time, PERIOD) / PERIOD - 1)


def test_drift_of_a_ramp():
    time = grid()
    values = 1.8 + 1e3 * time
    assert drift(time, values, 2e-6, 10e-6, 2e-6) == pytest.approx(1e3 * 6e-6, rel=1e-3)


def test_drift_ignores_whole_periods_of_ripple():
    time = grid()
    values = 1.8 + ripple(time)
    assert drift(time, values, 1e-6, 9e-6, 32 * PERIOD) < 2e-5


def test_drift_refuses_long_hold():
    time = grid()
    with pytest.raises(MeasureError, match="does not fit"):
        drift(time, np.ones_like(time), 2e-6, 5e-6, 2e-6)


def test_moving_mean_removes_ripple():
    time = grid()
    t, v = moving_mean(time, 1.8 + ripple(time), 1e-6, 3e-6, PERIOD)
    assert t[0] == pytest.approx(1e-6 + PERIOD)
    assert np.max(np.abs(v - 1.8)) < 2e-4


def droop(time, depth=60e-3, final=1.79):
    """VOUT after a load step at STEP: a drop of `depth` that recovers with TAU, pump ripple on top."""
    elapsed = np.maximum(time - STEP, 0)
    return final - depth * (elapsed / TAU) * np.exp(1 - elapsed / TAU) + ripple(time)


def test_step_excursion_and_settling():
    time = grid()
    values = droop(time)
    excursion, settle = step_response(time, values, STEP, END, 2e-6, 1, PERIOD)

    # Peak of the droop at TAU, plus the ripple's half swing
    assert excursion == pytest.approx(60e-3 + 10e-3, abs=1e-3)

    # The averaged droop is within 1 % of 1.79 V once (x) e^(1 - x) = 17.9 mV / 60 mV past the peak,
    # and the one-period average lags the raw droop by about half a period
    ratio = 0.01 * 1.79 / 60e-3
    x = 3.0
    for _ in range(50):
        x = 1 - math.log(ratio / x)
    assert settle == pytest.approx(x * TAU + PERIOD / 2, abs=0.03e-6)


def test_step_that_never_settles():
    time = grid()
    values = droop(time) - 60e-3 * (time > END - 1e-6)
    with pytest.raises(MeasureError, match="never settles"):
        step_response(time, values, STEP, END, 2e-6, 1, PERIOD)


def test_step_needs_a_period_before():
    time = grid()
    with pytest.raises(MeasureError, match="one period"):
        step_response(time, droop(time), 10e-9, END, 2e-6, 1, PERIOD)
