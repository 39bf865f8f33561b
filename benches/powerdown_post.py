import os
import re
import subprocess
from pathlib import Path

import measure
from benches.figures import print_figure

EN_FALL = 5e-6
WINDOW = (9e-6, 11e-6)
LIBERTY = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}

SHAPER_DECK = Path("benches/powerdown_shaper.sp")
SHAPER_NETLIST = Path("build/shaper/shaper_cells.spice")
SHAPER_MINUTES = 10


def shaper_current_ua(run):
    """The shaper's power-down current: its netlist behind shaper_supply at this run's corner (powerdown_shaper.sp)."""
    kit_cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (SHAPER_DECK, SHAPER_NETLIST, kit_cells):
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise measure.MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    title, body = SHAPER_DECK.read_text().split("\n", 1)
    header = measure.corner_header((run / "run.sp").read_text())
    # cells.spice brings shaper_supply; its copies of the kit's buffers repeat the kit's and are ignored
    includes = [f".include {kit_cells}", ".include cells.spice", f".include {SHAPER_NETLIST.resolve()}"]
    deck = run / "powerdown_shaper.sp"
    deck.write_text("\n".join([title, *header, *includes, body]))
    log = run / "powerdown_shaper.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=out, stderr=subprocess.STDOUT,
                              timeout=60 * SHAPER_MINUTES)
    text = log.read_text(errors="replace")
    found = re.findall(r"(?m)^shaper_pd_a\s*=\s*(\S+)", text)
    if done.returncode != 0 or len(found) != 1 or re.search(r"(?mi)^error|timestep too small", text):
        raise measure.MeasureError(f"{log}: the shaper's power-down run failed (exit {done.returncode})")
    current = -1e6 * float(found[0])
    if not current > 0:
        raise measure.MeasureError(f"{log}: the shaper draws {current:.4g} uA, not a positive current")
    return current


run = Path(os.environ["SIGNOFF_DIR"])
waves = measure.read_raw(run / "powerdown.raw")
time, end = waves["time"], waves["time"][-1]

# SUPPLY CURRENT
analog_ua = 1e6 * measure.supply_current(time, waves["i(vdd)"], *WINDOW, delivering="negative")
shaper_ua = shaper_current_ua(run)
print_figure("idd_pd_ua", analog_ua + shaper_ua)
print_figure("analog_pd_ua", analog_ua)
print_figure("shaper_pd_ua", shaper_ua)
print_figure("vout_pd_v", measure.mean(time, waves["v(vout)"], *WINDOW))

# LIBERTY CROSS-CHECK
# The Liberty corner of the same process: the kit has no slow library at -40 C and no fast one at 125 C.
process = measure.mos_process((run / "run.sp").read_text())
library = measure.read_liberty(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
                               / f"sg13g2_stdcell_{LIBERTY[process]}.lib")
counts = measure.yosys_cell_counts("build/shaper/shaper_synth.json", "shaper")
print_figure("shaper_lib_leak_ua", measure.leakage_current(library, counts))

# DEVICE STRESS FROM EN FALLING
devices = measure.lv_devices((run / "run.log").read_text())
stress = measure.lv_stress(waves, devices, EN_FALL, end)
print(f"* worst lv stress: {stress.device} {stress.pair} at {stress.time * 1e6:.3f} us")
print_figure("lv_max_v", stress.volts)
print_figure("cb_min_v", measure.node_extreme(waves, "xdut.xps.cb", EN_FALL, end, lowest=True)[0])
(run / "powerdown.raw").unlink()

print_figure("cpu_s", measure.cpu_seconds(run / "run.log") + measure.cpu_seconds(run / "powerdown_shaper.log"))
