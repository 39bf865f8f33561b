import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure
from benches.figures import print_figure
from benches.model_bench import BENCH_CLOCK, PERIOD, ROUND_WINDOW, aligned, first_rise

LIMIT_DB = 2.0
CLOCKS = {"spread": ("tt_fixed_0.0", "model_round_spread", BENCH_CLOCK), "fixed": ("tt_fixed_1.0", "model_round_fixed", PERIOD)}


def model_record(folder, name):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: model record not found")
    table = np.loadtxt(path, ndmin=2)
    marks = (Path(folder) / f"{name}.txt.marks").read_text()
    first = re.search(r"^first_pclk (\S+)$", marks, re.MULTILINE)
    if first is None:
        raise measure.MeasureError(f"{path}.marks: no first_pclk line")
    return table[:, 0] * 1e-9, table[:, 1], float(first.group(1)) * 1e-9


def main():
    parser = argparse.ArgumentParser(description="model against transistors over one round, both clocks")
    parser.add_argument("transistors", help="folder with the round bench's runs (tt_fixed_0.0, tt_fixed_1.0)")
    parser.add_argument("model", help="folder of the model_round bench's run")
    parser.add_argument("pictures", help="folder for model_vout.png and model_spectra.png")
    arguments = parser.parse_args()

    t0, t1 = ROUND_WINDOW
    results, spectra, traces = {}, {}, {}
    for clock, (run, name, grid) in CLOCKS.items():
        waves = measure.read_wrdata(Path(arguments.transistors) / run / "round.txt")
        vdd = float(np.max(waves["v(xdut.pclk)"]))
        time, vout, first = model_record(arguments.model, name)

        # Both records are cut to the same level sequence: the model's time moves by whole clock
        # cycles so that its first PCLK edge falls on the transistors'.
        shift = aligned(first_rise(waves["time"], waves["v(xdut.pclk)"], vdd), first, grid)
        time = time + shift
        transistor = measure.welch(waves["time"], waves["v(vout)"], t0, t1)
        model = measure.welch(time, vout, t0, t1)
        spectra[clock] = (transistor, model)
        traces[clock] = ((waves["time"], waves["v(vout)"]), (time, vout))
        for source, (frequency, level) in (("transistor", transistor), ("model", model)):
            results[f"{clock}_{source}"] = measure.largest_tone(frequency, level)

    for key, (level, frequency) in results.items():
        print_figure(f"{key}_tone_dbv", level)
        print_figure(f"{key}_tone_mhz", frequency * 1e-6)
    errors = {clock: results[f"{clock}_model"][0] - results[f"{clock}_transistor"][0] for clock in CLOCKS}
    for clock, error in errors.items():
        print_figure(f"{clock}_tone_error_db", error)
    for source in ("transistor", "model"):
        print_figure(f"{source}_tone_reduction_db", results[f"fixed_{source}"][0] - results[f"spread_{source}"][0])

    write_pictures(Path(arguments.pictures), traces, spectra)
    worst = max(abs(error) for error in errors.values())
    print(f"largest tones within {LIMIT_DB} dB: {'yes' if worst <= LIMIT_DB else 'no'} (worst {worst:.2f} dB)")
    return 0 if worst <= LIMIT_DB else 1


def write_pictures(folder, traces, spectra):
    folder.mkdir(parents=True, exist_ok=True)
    t0 = ROUND_WINDOW[0] + 8e-6

    # VOUT
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for axis, clock in zip(axes, ("spread", "fixed")):
        for (time, vout), label in zip(traces[clock], ("transistors", "model")):
            inside = (time >= t0) & (time <= t0 + 1e-6)
            axis.plot((time[inside] - t0) * 1e6, vout[inside] * 1e3, label=label, linewidth=0.8)
        axis.set_ylabel("VOUT (mV)")
        axis.set_title(f"{clock} clock, 100 uA, tt", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[1].set_xlabel(f"time after {t0 * 1e6:.1f} us (us)")
    figure.tight_layout()
    figure.savefig(folder / "model_vout.png", dpi=90)
    plt.close(figure)

    # SPECTRA
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    for axis, clock in zip(axes, ("spread", "fixed")):
        for (frequency, level), label in zip(spectra[clock], ("transistors", "model")):
            band = (frequency >= 0.5e6) & (frequency <= 60e6)
            axis.plot(frequency[band] * 1e-6, level[band], label=label, linewidth=0.7)
        axis.set_ylabel("VOUT (dBV, 100 kHz)")
        axis.set_ylim(-120, -30)
        axis.set_title(f"{clock} clock, 8.1 to 40.1 us", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(folder / "model_spectra.png", dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"model_compare: {error}", file=sys.stderr)
        sys.exit(1)
