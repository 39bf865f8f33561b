import math

import numpy as np
import pytest

from measure import MeasureError
from measure.model_fit import (crossing, edge_delays, ota_network, ota_transfer, printed_figures, read_columns,
                               settling_tau, slope)


def bilinear(frequency, dc_gain, pole, zero):
    return dc_gain * np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))


# PRINTED FIGURES
def test_printed_figures_reads_names():
    text = "c_out = 3.0e-10\nnoise line\nc_fly = 1.0e-10\n"
    assert printed_figures(text, ["c_out", "c_fly"]) == {"c_out": 3.0e-10, "c_fly": 1.0e-10}


@pytest.mark.parametrize("text", ["c_out = 3e-10\n", "c_out = 3e-10\nc_fly = nan\n", "c_out = 3e-10\nc_fly = abc\n",
                                  "c_out = 3e-10\nc_out = 3e-10\nc_fly = 1e-10\n"])
def test_printed_figures_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        printed_figures(text, ["c_out", "c_fly"])


# COLUMNS
def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(a)\n0 1\n1 3\n2 5\n")
    columns = read_columns(path, ["v-sweep", "v(a)"])
    assert list(columns["v(a)"]) == [1, 3, 5]


def test_read_columns_missing(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(a)\n0 1\n1 3\n2\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["v(a)"])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "none.txt", ["v(a)"])


# CROSSING AND SLOPE
def test_crossing_either_direction():
    x = np.linspace(0, 1, 11)
    assert crossing(x, 2 * x, 1.1) == pytest.approx(0.55)
    assert crossing(x, 2 - 2 * x, 1.1) == pytest.approx(0.45)


def test_crossing_needs_one_pass():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        crossing(x, 2 * x, 3)
    with pytest.raises(MeasureError):
        crossing(x, np.sin(8 * x), 0.5)


def test_slope_keeps_sign():
    x = np.linspace(0, 1, 101)
    assert slope(x, 3 * x + 1, 0.5, 0.2) == pytest.approx(3)
    assert slope(x, -3 * x, 0.5, 0.2) == pytest.approx(-3)
    with pytest.raises(MeasureError):
        slope(x, x, 0.5, 0.001)


# OTA
def test_ota_transfer_recovers_pole_and_zero():
    frequency = np.logspace(-2, 8, 201)
    dc_gain, pole, zero = ota_transfer(frequency, bilinear(frequency, 700, 1e3, 140e3), 2e6)
    assert dc_gain == pytest.approx(700, rel=1e-3)
    assert pole == pytest.approx(1e3, rel=1e-2)
    assert zero == pytest.approx(140e3, rel=1e-2)


def test_ota_transfer_rejects_flat_gain():
    frequency = np.logspace(-2, 8, 201)
    with pytest.raises(MeasureError):
        ota_transfer(frequency, np.full(frequency.size, 700.0), 2e6)
    with pytest.raises(MeasureError):
        ota_transfer(frequency, bilinear(frequency, 700, 1e3, 140e3), 1e9)


def test_ota_network_round_trip():
    gm, ro, rz, cc = 30e-6, 20e6, 150e3, 7.4e-12
    pole = 1 / (2 * math.pi * (ro + rz) * cc)
    zero = 1 / (2 * math.pi * rz * cc)
    found = ota_network(gm * ro, pole, zero, cc)
    assert found == pytest.approx((gm, ro, rz), rel=1e-9)
    with pytest.raises(MeasureError):
        ota_network(gm * ro, zero, pole, cc)


# PUMP TIMING
def test_settling_tau():
    time = np.linspace(0, 20e-9, 2001)
    values = 1.2 - 0.6 * np.exp(-time / 4e-9)
    assert settling_tau(time, values, 1.2, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        settling_tau(time, values, 1.2, 6e-9, 2e-9)


def test_edge_delays_rising_and_falling():
    time = np.linspace(0, 500e-9, 50001)
    clock = (np.sin(2 * np.pi * 16e6 * time) > 0).astype(float)
    late = (np.sin(2 * np.pi * 16e6 * (time - 5e-9)) > 0).astype(float)
    assert edge_delays(time, clock, 0.5, late, 0.5, True, True, 0, 400e-9) == pytest.approx(5e-9, abs=0.1e-9)
    assert edge_delays(time, clock, 0.5, 1 - late, 0.5, False, True, 0, 400e-9) == pytest.approx(5e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        edge_delays(time, clock, 2.0, late, 0.5, True, True, 0, 400e-9)
