import os
from pathlib import Path

import measure
from benches.figures import print_figure

EVENT_START = 6.1e-6
OVERLOAD = 4e-6
FINAL_SPAN = 1e-6
AFTER = 8e-6
BEFORE = 0.5e-6
STOP_START = 1e-6
PERCENT = 2

run = Path(os.environ["SIGNOFF_DIR"])
try:
    event = float(os.environ["SIGNOFF_EVENT"])
except (KeyError, ValueError):
    raise measure.MeasureError(f"SIGNOFF_EVENT is {os.environ.get('SIGNOFF_EVENT')!r}, not an event number") from None
if event not in (1, 2, 3, 4, 5):
    raise measure.MeasureError(f"event {event:g} is not one of 1 to 5")
waves = measure.read_wrdata(run / "recovery.txt", ("v(vout)", "v(xdut.pclk)", "v(clkon)", "i(vdd)", "i(vload)"))
time, vout, end = waves["time"], waves["v(vout)"], waves["time"][-1]

# LOST OUTPUT
if event <= 3:
    if event <= 2:
        start, stop = measure.low_interval(time, waves["v(clkon)"], 0.5)
        print_figure("stop_start_us", 1e6 * start)
        print_figure("stop_us", 1e6 * (stop - start))
        # The mean over the whole stop drops if the macro restarts its wake-up meanwhile, which resets the
        # shaper and takes PCLK low, so PCLK is also given over the stop's first 1 us.
        print_figure("pclk_stop_v", measure.mean(time, waves["v(xdut.pclk)"], start, stop))
        print_figure("pclk_stop_start_v", measure.mean(time, waves["v(xdut.pclk)"], start, start + STOP_START))
    else:
        start, stop = EVENT_START, EVENT_START + OVERLOAD
        print_figure("iload_event_ua", 1e6 * measure.mean(time, waves["i(vload)"], stop - FINAL_SPAN, stop))
    if end - stop < AFTER + FINAL_SPAN:
        raise measure.MeasureError(f"the record ends {1e6 * (end - stop):.3f} us after the event, too short to judge settling")
    found = measure.recovery(time, vout, start, stop, FINAL_SPAN, BEFORE)
    print_figure("vout_before_v", found.before)
    print_figure("vout_min_v", found.minimum)
    print_figure("vout_peak_v", found.peak)
    print_figure("vout_final_v", found.final)
    # A figure that cannot be taken is left out with its reason, so that its row reads as not measured
    # while the run's other figures stand. An output still lost at the end is one of them.
    try:
        print_figure("settle_us", 1e6 * measure.recovery_time(time, vout, stop, PERCENT, FINAL_SPAN, found.before))
    except measure.MeasureError as error:
        print(f"* settle_us left out: {error}")

# ABORTED WAKE-UP
else:
    # Mean over the last 1 us, at least 4.8 us after EN falls, where a clean power-down has discharged VOUT.
    # The shaper runs as RTL here, so its own cells are not in this current (bench powerdown adds them).
    print_figure("idd_pd_ua", 1e6 * measure.supply_current(time, waves["i(vdd)"], end - FINAL_SPAN, end, delivering="negative"))
    print_figure("vout_pd_v", measure.mean(time, vout, end - FINAL_SPAN, end))

print_figure("cpu_s", measure.cpu_seconds(run / "run.log"))
