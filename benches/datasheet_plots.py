import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

import measure

SIZE = (6, 3.5)
DPI = 100
PERCENT = 2
COLOURS = {"tt": "C0", "ss_cold": "C3"}
PERIOD = 62.5e-9

# Timing of the benches' stimuli, as in their decks and post scripts
EN_RISE = 200e-9
WAKEUP_FINAL = (7e-6, 8e-6)
LOOP_WINDOW = (6.1e-6, 20.1e-6)
LOOP_TONES = measure.pick_tones(10, 120e3, 3e6, LOOP_WINDOW[1] - LOOP_WINDOW[0])
LOAD_STEP_VIEW = (5.1e-6, 20.1e-6)
OVERLOAD_LEVEL = 200e-6
FREQUENCY_TICKS = (100, 200, 500, 1000, 2000, 3000)
RECOVERY_LEAD = 1e-6

EVENTS = {1: "CLK stopped 8 us, PCLK low", 2: "CLK stopped 8 us, PCLK high", 3: "300 uA for 4 us"}

Source = namedtuple("Source", "folder bench corner process vdd temp extracted")

CORNER_LINE = re.compile(r"^\* run at (\w+), ([-+.\w]+) V, ([-+.\w]+) C(, .*)?$")
CELLS_LINE = re.compile(r"^\* The cells of bench (\w+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by the project$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


# RUN FOLDERS
def run_source(spec, bench, corner, suffix=""):
    """The run folder of one bench run, with its corner and the blocks simulated from extracted netlists."""
    folder = Path(spec) / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: run folder not found")
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: not found, so the run's source is unknown")

    title = deck.read_text().split("\n", 1)[0].strip()
    found = CORNER_LINE.match(title)
    if found is None:
        raise measure.MeasureError(f"{deck}: first line '{title}' is not '* run at PROCESS, VDD V, TEMP C'")
    text = cells.read_text()
    owner = CELLS_LINE.match(text.split("\n", 1)[0].strip())
    if owner is None or owner.group(1) != bench:
        raise measure.MeasureError(f"{cells}: first line does not say '* The cells of bench {bench}'")
    if ".subckt" not in text.lower():
        raise measure.MeasureError(f"{cells}: holds no subcircuit")
    return Source(folder, bench, corner, found.group(1), found.group(2), found.group(3),
                  tuple(sorted(EXTRACTED_LINE.findall(text))))


def post_figures(folder, names):
    """Figures that the run's post script printed, by name; every line must be a figure or a comment."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = FIGURE_LINE.match(line)
        if found is None:
            raise measure.MeasureError(f"{path}: line {number} '{line}' is not 'name = number'")
        name, value = found.groups()
        if name in figures:
            raise measure.MeasureError(f"{path}: figure {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: figure {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path}: no figure {', '.join(missing)}")
    return figures


def netlists(sources):
    kinds = {source.extracted for source in sources}
    if len(kinds) > 1:
        return "; ".join(f"{source.corner}: {netlists([source])}" for source in sources)
    extracted = kinds.pop()
    if not extracted:
        return "schematic netlists"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def caption(sources, condition=""):
    corners = []
    for source in sources:
        process = "" if source.process == source.corner else f"{source.process}, "
        label = f"{source.corner} ({process}{source.vdd} V, {source.temp} C)"
        if label not in corners:
            corners.append(label)
    words = [f"bench {sources[0].bench}", " and ".join(corners)] + ([condition] if condition else [])
    return ", ".join(words) + "\n" + netlists(sources)


# MEASUREMENTS
def loop_phase(tones, gain, crossover):
    """Unwrapped phase of T in degrees, turned so that it lies in (-360, 0] at the crossover, as
    measure.crossover takes it."""
    tones = np.asarray(tones, dtype=float)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(gain, dtype=complex))))
    if not tones[0] <= crossover <= tones[-1]:
        raise measure.MeasureError(f"loop phase: crossover {crossover:.6g} Hz lies outside the tones")
    at_crossover = np.interp(np.log(crossover), np.log(tones), phase)
    return phase - 360 * np.ceil(at_crossover / 360)


def loop_response(folder):
    waves = measure.read_wrdata(Path(folder) / "loop.txt", ("v(vout)", "v(vsense)"))
    gain = measure.loop_gain(waves["time"], waves["v(vsense)"], waves["v(vout)"], LOOP_TONES, *LOOP_WINDOW)
    crossover, margin = measure.crossover(LOOP_TONES, gain)
    return gain, loop_phase(LOOP_TONES, gain, crossover), crossover, margin


def agrees(name, value, printed, tolerance):
    if abs(value - printed) > tolerance:
        raise measure.MeasureError(f"{name} is {value:.6g} here but the post printed {printed:.6g}")


def event_interval(waves, event):
    """Start and end of a recovery event: the CLK gate's low stretch or the overload's."""
    if event in (1, 2):
        return measure.low_interval(waves["time"], waves["v(clkon)"], 0.5)
    if event == 3:
        return measure.low_interval(waves["time"], -waves["i(vload)"], -OVERLOAD_LEVEL)
    raise measure.MeasureError(f"recovery: event {event} is not one of 1 to 3")


# FIGURES
def finish(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    return figure


def wakeup_plot(spec):
    source = run_source(spec, "wakeup", "tt", "_iload_0.0001")
    figures = post_figures(source.folder, ("wakeup_us", "vout_final_v"))
    record = source.folder / "wakeup_vout.txt"
    if not record.is_file():
        raise measure.MeasureError(f"{record}: not found (older wakeup runs lack it, so rerun wakeup)")
    waves = measure.read_wrdata(record, ("v(vout)",))
    time, vout = measure.clip(waves["time"], waves["v(vout)"], 0, WAKEUP_FINAL[1])
    final = measure.mean(waves["time"], waves["v(vout)"], *WAKEUP_FINAL)
    agrees("wakeup VOUT final (V)", final, figures["vout_final_v"], 1e-3)
    band = final * PERCENT / 100

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time - EN_RISE) * 1e6, vout, linewidth=0.7, color="C0", label="VOUT")
    axis.axhspan(final - band, final + band, color="C2", alpha=0.15, label=f"final value +/- {PERCENT} %")
    axis.axvline(figures["wakeup_us"], color="0.4", linestyle="--", linewidth=0.8,
                 label=f"within {PERCENT} % at {figures['wakeup_us']:.2f} us")
    axis.set_xlabel("time after EN rises (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xlim(-EN_RISE * 1e6, (WAKEUP_FINAL[1] - EN_RISE) * 1e6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    note = f"wakeup {figures['wakeup_us']:.4g} us, final {final:.5g} V"
    return finish(figure, caption([source], "100 uA")), [source], note


def loop_plot(spec):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    sources, notes = [], []
    for suffix, load, colour in (("_iload_0", "0 uA", "C0"), ("_iload_0.0001", "100 uA", "C1")):
        source = run_source(spec, "loop", "tt", suffix)
        figures = post_figures(source.folder, ("crossover_khz", "phase_margin_deg"))
        gain, phase, crossover, margin = loop_response(source.folder)
        agrees(f"loop crossover at {load} (kHz)", crossover / 1e3, figures["crossover_khz"], 0.01)
        agrees(f"loop phase margin at {load} (deg)", margin, figures["phase_margin_deg"], 0.01)
        label = f"{load}: {crossover / 1e3:.0f} kHz, {margin:.1f} deg"
        magnitude_axis.semilogx(LOOP_TONES / 1e3, 20 * np.log10(np.abs(gain)), "o-", color=colour,
                                markersize=3, linewidth=0.9, label=label)
        phase_axis.semilogx(LOOP_TONES / 1e3, phase, "o-", color=colour, markersize=3, linewidth=0.9)
        magnitude_axis.axvline(crossover / 1e3, color=colour, linestyle=":", linewidth=0.8)
        phase_axis.axvline(crossover / 1e3, color=colour, linestyle=":", linewidth=0.8)
        sources.append(source)
        notes.append(f"{load} {crossover / 1e3:.1f} kHz {margin:.2f} deg")
    magnitude_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (kHz)")
    phase_axis.set_xticks(FREQUENCY_TICKS, [f"{tick:g}" for tick in FREQUENCY_TICKS])
    phase_axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axis in (magnitude_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    magnitude_axis.legend(fontsize=7, loc="upper right")
    return finish(figure, caption(sources, "0 and 100 uA")), sources, ", ".join(notes)


def load_step_plot(spec):
    figure, (vout_axis, load_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                  gridspec_kw={"height_ratios": (2.2, 1)})
    sources, notes = [], []
    for corner in ("tt", "ss_cold"):
        source = run_source(spec, "load_step", corner)
        figures = post_figures(source.folder, ("up_excursion_mv", "down_excursion_mv"))
        waves = measure.read_wrdata(source.folder / "load_step.txt", ("v(vout)", "i(vload)"))
        time, vout = measure.clip(waves["time"], waves["v(vout)"], *LOAD_STEP_VIEW)
        load_time, load = measure.clip(waves["time"], waves["i(vload)"], *LOAD_STEP_VIEW)
        grid, smooth = measure.moving_mean(waves["time"], waves["v(vout)"], LOAD_STEP_VIEW[0] - PERIOD,
                                           LOAD_STEP_VIEW[1], PERIOD)
        colour = COLOURS.get(source.corner, "C1")
        vout_axis.plot(time * 1e6, vout, color=colour, alpha=0.3, linewidth=0.5)
        vout_axis.plot(grid * 1e6, smooth, color=colour, linewidth=1.0, label=source.corner)
        load_axis.plot(load_time * 1e6, load * 1e6, color=colour, linewidth=1.0)
        sources.append(source)
        notes.append(f"{source.corner} up {figures['up_excursion_mv']:.1f} mV, "
                     f"down {figures['down_excursion_mv']:.1f} mV")
    vout_axis.set_ylabel("VOUT (V)")
    load_axis.set_ylabel("load (uA)")
    load_axis.set_xlabel("time (us), EN rising at 0.1 us")
    vout_axis.set_xlim(LOAD_STEP_VIEW[0] * 1e6, LOAD_STEP_VIEW[1] * 1e6)
    for axis in (vout_axis, load_axis):
        axis.grid(alpha=0.3)
    vout_axis.legend(fontsize=7, loc="upper right", title="one pump period mean", title_fontsize=7)
    return finish(figure, caption(sources, "0 to 100 uA and back in 10 ns")), sources, ", ".join(notes)


def recovery_plot(spec):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, sharex=True)
    sources, notes = [], []
    for axis, event in zip(axes, EVENTS):
        for corner in ("tt", "ss_cold"):
            source = run_source(spec, "recovery", corner, f"_event_{event}")
            figures = post_figures(source.folder, ("vout_peak_v", "settle_us"))
            waves = measure.read_wrdata(source.folder / "recovery.txt", ("v(vout)", "v(clkon)", "i(vload)"))
            start, end = event_interval(waves, event)
            time, vout = measure.clip(waves["time"], waves["v(vout)"], start - RECOVERY_LEAD, waves["time"][-1])
            colour = COLOURS.get(source.corner, "C1")
            axis.plot((time - start) * 1e6, vout, color=colour, linewidth=0.6, label=source.corner)
            sources.append(source)
            notes.append(f"event {event} {source.corner} peak {figures['vout_peak_v']:.4g} V, "
                         f"settled {figures['settle_us']:.3g} us")
        axis.axvspan(0, (end - start) * 1e6, color="0.5", alpha=0.12)
        axis.set_title(f"{event}: {EVENTS[event]}", fontsize=7.5)
        axis.set_xlabel("time after event start (us)", fontsize=7.5)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    return finish(figure, caption(sources, "100 uA, event shaded")), sources, "; ".join(notes)


PLOTS = {"wakeup": wakeup_plot, "loop": loop_plot, "load_step": load_step_plot, "recovery": recovery_plot}


def main():
    parser = argparse.ArgumentParser(description="the datasheet's curves from the run folders of signoff output trees")
    parser.add_argument("spec", help="spec folder of a signoff output tree (BENCH/RUN folders)")
    for bench in PLOTS:
        parser.add_argument(f"--{bench.replace('_', '-')}", dest=bench, metavar="SPEC",
                            help=f"spec folder for bench {bench}, if not the first")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()

    folder_out = Path(arguments.out)
    if not folder_out.is_dir():
        raise measure.MeasureError(f"{folder_out}: output folder not found")

    # Every figure is drawn before any is written, so that a missing run leaves the old set in place
    drawn = {bench: plot(getattr(arguments, bench) or arguments.spec) for bench, plot in PLOTS.items()}
    for bench, (figure, sources, note) in drawn.items():
        path = folder_out / f"datasheet_{bench}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"{path}: {note}")
        for source in sources:
            print(f"  {source.folder.resolve()} ({netlists([source])})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
