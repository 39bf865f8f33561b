import math
import re
from pathlib import Path

import numpy as np

from .common import MeasureError
from .gaps import crossings

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed_figures(text, names):
    """Values of the lines 'name = number' in ngspice's output, one line for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"figure {match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"figure {match.group(1)} is '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"figure {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file whose scale is not time (a sweep or a frequency), by header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: cannot read the data ({error})") from None
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns, the header has {len(header)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinity in the data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (the file has {', '.join(header)})")
    return {name: table[:, header.index(name)].copy() for name in names}


def crossing(x, y, level):
    """The one x at which y passes level, interpolated; y must pass it exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    sign = np.sign(y)
    k = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if k.size != 1:
        raise MeasureError(f"crossing: the curve passes {level:.6g} {k.size} times, expected once")
    k = k[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope(x, y, x0, span):
    """Least-squares slope of y against x within x0 +- span/2."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x - x0) <= span / 2
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"slope: fewer than three points within {span:.3g} of {x0:.6g}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def ota_transfer(frequency, gain, plateau_hz):
    """DC gain, pole and zero of ctl against VFB, read as A0 (1 + s/wz) / (1 + s/wp).

    The pole is where the gain has fallen by 3 dB, and the zero is solved from the gain at
    plateau_hz, above the pole."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("ota transfer: frequency must rise, with one gain for each")
    if np.any(gain <= 0):
        raise MeasureError("ota transfer: the gain must be positive")
    dc_gain = float(gain[0])
    if not frequency[0] < plateau_hz < frequency[-1]:
        raise MeasureError(f"ota transfer: the plateau at {plateau_hz:.6g} Hz is outside the sweep")
    plateau = float(np.exp(np.interp(np.log(plateau_hz), np.log(frequency), np.log(gain))))
    if not plateau < dc_gain / math.sqrt(2):
        raise MeasureError(f"ota transfer: the plateau gain {plateau:.4g} is not 3 dB below the DC gain {dc_gain:.4g}")
    below = frequency <= plateau_hz
    pole = math.exp(crossing(np.log(frequency[below]), np.log(gain[below]), math.log(dc_gain / math.sqrt(2))))
    ratio = (plateau / dc_gain) ** 2 * (1 + (plateau_hz / pole) ** 2) - 1
    if not ratio > 0:
        raise MeasureError("ota transfer: the plateau gives no zero")
    return dc_gain, pole, plateau_hz / math.sqrt(ratio)


def ota_network(dc_gain, pole_hz, zero_hz, cc):
    """gm, ro and Rz of gm into ro || (Rz + 1/(s Cc)), from the transfer and Cc."""
    if not (dc_gain > 0 and zero_hz > pole_hz > 0 and cc > 0):
        raise MeasureError("ota network: needs a positive gain and Cc, and the zero above the pole")
    rz = 1 / (2 * math.pi * zero_hz * cc)
    ro = 1 / (2 * math.pi * pole_hz * cc) - rz
    return dc_gain / ro, ro, rz


def settling_tau(time, values, final, t_a, t_b):
    """Time constant of an exponential approach to final, from its distance at two times."""
    a = final - float(np.interp(t_a, time, values))
    b = final - float(np.interp(t_b, time, values))
    if not (t_b > t_a and a * b > 0 and abs(b) < abs(a)):
        raise MeasureError(f"settling tau: no approach to {final:.6g} between {t_a:.6g} and {t_b:.6g} s")
    return (t_b - t_a) / math.log(a / b)


def edge_delays(time, clock, clock_level, signal, signal_level, rising_clock, rising_signal, t0, t1):
    """Mean delay from each clock edge in [t0, t1] to the next edge of signal, in seconds."""
    clock_edges = crossings(time, clock, clock_level, rising_clock, t0, t1)
    signal_edges = crossings(time, signal, signal_level, rising_signal, t0, t1)
    if clock_edges.size == 0:
        raise MeasureError("edge delays: no clock edge in the window")
    delays = []
    for edge in clock_edges:
        later = signal_edges[signal_edges > edge]
        if later.size == 0:
            continue
        delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("edge delays: no signal edge follows a clock edge")
    return float(np.mean(delays))
