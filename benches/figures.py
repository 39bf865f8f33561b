import math
import re
from pathlib import Path

import numpy as np

import measure

SHAPER_POWER = Path("build/shaper/shaper_power_routed.txt")


def print_figure(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def shaper_current_ua(path=SHAPER_POWER):
    """The routed shaper's operating current from OpenSTA, which d_cosim cannot draw from the supply."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing: run make shaper first")
    found = re.findall(r"(?m)^shaper_iop_ua\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: expected one line shaper_iop_ua = number")
    value = float(found[0])
    if not value > 0:
        raise measure.MeasureError(f"{path}: shaper current {value} uA is not positive")
    return value


def switch_drives(waves, t0, t1):
    """Gate drive of each pump switch against its own source, and its threshold from tb_thresholds."""
    vdd = measure.mean(waves["time"], waves["v(vdd)"], t0, t1)

    def level(node):
        return measure.mean(waves["time"], waves[node], t0, t1)

    ct, cb = waves["v(xdut.xps.ct)"], waves["v(xdut.xps.cb)"]
    return {
        "m1": (waves["v(xdut.g1)"] - np.minimum(waves["v(vdd)"], ct), level("v(t1)") - vdd),
        "m2": (np.maximum(ct, waves["v(vout)"]) - waves["v(xdut.g2)"], 1.8 - level("v(t2)")),
        "m3": (waves["v(xdut.p1)"] - np.minimum(cb, 0.0), level("v(t3)")),
        "m4": (np.maximum(waves["v(xdut.xps.vdrv)"], cb) - waves["v(xdut.p2b)"], 0.8 - level("v(t4)")),
    }
