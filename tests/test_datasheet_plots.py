import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from benches.datasheet_plots import (LOOP_TONES, event_interval, loop_phase, loop_response, netlists, post_figures,
                                     run_source)
from measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
US = 1e-6
FC, FP = 500e3, 1.5e6


# SYNTHETIC RUN FOLDERS
def ideal_gain(frequency):
    """An integrator crossing at about FC with one pole at FP."""
    frequency = np.asarray(frequency, dtype=float)
    return FC / (1j * frequency) / (1 + 1j * frequency / FP)


def write_record(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.9e", header=" ".join(columns), comments=" ")


def write_run(spec, bench, corner, suffix="", cells="cells_extracted.spice", figures=None):
    folder = spec / bench / f"{corner}{suffix}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"run_{corner}.sp", folder / "run.sp")
    (folder / "cells.spice").write_text((CASES / cells).read_text().replace("BENCH", bench))
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in (figures or {}).items()))
    return folder


def loop_record(path, gain=ideal_gain):
    time = np.arange(0, 20.1 * US + 1e-12, 5e-9)
    v_a = np.full(time.size, 0.3)
    v_b = np.full(time.size, 1.8)
    for frequency, value in zip(LOOP_TONES, gain(LOOP_TONES)):
        v_a += 2e-3 * np.sin(2 * np.pi * frequency * time)
        v_b += -2e-3 * abs(value) * np.sin(2 * np.pi * frequency * time + np.angle(value))
    write_record(path, {"time": time, "v(vout)": v_b, "v(vsense)": v_a})


def recovery_waves(event, stop=23.5 * US):
    time = np.arange(0, stop + 1e-12, 10e-9)
    clkon = np.ones(time.size)
    load = np.full(time.size, 100e-6)
    if event in (1, 2):
        clkon[(time > 6.14 * US) & (time < 14.14 * US)] = 0
    else:
        load[(time > 6.1 * US) & (time < 10.1 * US)] = 300e-6
    vout = 1.8 - 0.3 * ((time > 6.2 * US) & (time < 10 * US))
    return {"time": time, "v(vout)": vout, "v(xdut.pclk)": 0 * time, "v(clkon)": clkon,
            "i(vdd)": -300e-6 + 0 * time, "i(vload)": load}


def synthetic_tree(spec):
    time = np.arange(0, 14.5 * US, 4e-9)
    vout = 1.8 * (1 - np.exp(-np.clip(time - 0.2 * US, 0, None) / (0.5 * US)))
    folder = write_run(spec, "wakeup", "tt", "_iload_0.0001", figures={"vout_final_v": 1.8, "wakeup_us": 1.956})
    write_record(folder / "wakeup_vout.txt", {"time": time, "v(vout)": vout})

    frequency, margin = measure.crossover(LOOP_TONES, ideal_gain(LOOP_TONES))
    for suffix in ("_iload_0", "_iload_0.0001"):
        folder = write_run(spec, "loop", "tt", suffix,
                           figures={"phase_margin_deg": margin, "crossover_khz": frequency / 1e3})
        loop_record(folder / "loop.txt")

    time = np.arange(0, 20.1 * US + 1e-12, 5e-9)
    load = np.where((time > 6.1 * US) & (time < 13.1 * US), 100e-6, 1e-9)
    for corner in ("tt", "ss_cold"):
        folder = write_run(spec, "load_step", corner, figures={"up_excursion_mv": 94, "down_excursion_mv": 84.5})
        write_record(folder / "load_step.txt", {"time": time, "v(vout)": 1.8 - 0.5 * load * 1e2, "i(vload)": load})

    for event in (1, 2, 3):
        for corner in ("tt", "ss_cold"):
            folder = write_run(spec, "recovery", corner, f"_event_{event}",
                               figures={"vout_peak_v": 1.81, "settle_us": 3.2})
            write_record(folder / "recovery.txt", recovery_waves(event, 23.5 * US if event < 3 else 19.5 * US))


def run_script(spec, out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet_plots.py"), str(spec), "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# RUN FOLDERS
def test_source_of_an_extracted_run(tmp_path):
    write_run(tmp_path, "recovery", "ss_cold", "_event_3")
    source = run_source(tmp_path, "recovery", "ss_cold", "_event_3")
    assert (source.corner, source.process, source.vdd, source.temp) == ("ss_cold", "ss", "1.08", "-40")
    assert source.extracted == ("gate_driver", "ota", "pump_switches")
    assert netlists([source]) == "gate_driver, ota, pump_switches extracted, other blocks schematic"


def test_source_of_a_schematic_run(tmp_path):
    write_run(tmp_path, "loop", "tt", "_iload_0", cells="cells_schematic.spice")
    source = run_source(tmp_path, "loop", "tt", "_iload_0")
    assert source.extracted == ()
    assert netlists([source]) == "schematic netlists"


def test_missing_run_folder(tmp_path):
    with pytest.raises(MeasureError, match="run folder not found"):
        run_source(tmp_path, "loop", "tt", "_iload_0")


def test_cells_of_another_bench(tmp_path):
    folder = write_run(tmp_path, "loop", "tt")
    shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
    with pytest.raises(MeasureError, match="cells of bench loop"):
        run_source(tmp_path, "loop", "tt")


def test_garbled_deck_title(tmp_path):
    folder = write_run(tmp_path, "loop", "tt")
    (folder / "run.sp").write_text("* run at tt 1.2V\n.include cells.spice\n")
    with pytest.raises(MeasureError, match="first line"):
        run_source(tmp_path, "loop", "tt")


def test_post_figures_missing(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        post_figures(tmp_path, ())


def test_post_figures_read(tmp_path):
    shutil.copy(CASES / "post_recovery.log", tmp_path / "post.log")
    figures = post_figures(tmp_path, ("vout_peak_v", "settle_us"))
    assert figures["vout_peak_v"] == 1.88551
    assert figures["settle_us"] == 3.21573
    assert figures["vout_min_v"] == 1.4515
    assert len(figures) == 7


@pytest.mark.parametrize("text, message", [
    ("vout_peak_v = 1.8\n", "no figure settle_us"),
    ("vout_peak_v = 1.8\nsettle_us = 3.2\nsettle_us = 3.3\n", "printed twice"),
    ("vout_peak_v = 1.8\nsettle_us = three\n", "not a number"),
    ("vout_peak_v = 1.8\nTraceback (most recent call last):\nsettle_us = 3.2\n", "is not 'name = number'"),
])
def test_post_figures_garbled(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        post_figures(tmp_path, ("vout_peak_v", "settle_us"))


# LOOP
def test_loop_response_known_answer(tmp_path):
    loop_record(tmp_path / "loop.txt")
    gain, phase, frequency, margin = loop_response(tmp_path)
    assert np.allclose(gain, ideal_gain(LOOP_TONES), rtol=2e-3)

    # |T| = 1 near 429 kHz, where the pole adds atan(f/FP) to the integrator's 90 degrees
    exact = FP * math.sqrt((math.sqrt(1 + 4 * FC ** 2 / FP ** 2) - 1) / 2)
    assert frequency == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / FP)), abs=0.5)
    assert np.interp(np.log(frequency), np.log(LOOP_TONES), phase) == pytest.approx(margin - 180, abs=1e-9)
    assert phase[0] == pytest.approx(-90 - math.degrees(math.atan(LOOP_TONES[0] / FP)), abs=0.2)


def test_loop_response_swapped_columns(tmp_path):
    loop_record(tmp_path / "loop.txt", lambda frequency: 1 / ideal_gain(frequency))
    with pytest.raises(MeasureError, match="swapped"):
        loop_response(tmp_path)


def test_loop_response_missing_column(tmp_path):
    write_record(tmp_path / "loop.txt", {"time": np.arange(0, 20.1 * US, 5e-9), "v(vout)": np.zeros(4020)})
    with pytest.raises(MeasureError, match="v\\(vsense\\)"):
        loop_response(tmp_path)


@pytest.mark.parametrize("turns", [-1, 0, 1, 2])
def test_loop_phase_turned_into_range(turns):
    gain = ideal_gain(LOOP_TONES) * np.exp(2j * np.pi * turns)
    frequency, margin = measure.crossover(LOOP_TONES, gain)
    phase = loop_phase(LOOP_TONES, gain, frequency)
    assert -360 < np.interp(np.log(frequency), np.log(LOOP_TONES), phase) <= 0
    assert phase[-1] < phase[0]


def test_loop_phase_crossover_outside():
    with pytest.raises(MeasureError, match="outside the tones"):
        loop_phase(LOOP_TONES, ideal_gain(LOOP_TONES), 10e6)


# RECOVERY EVENTS
@pytest.mark.parametrize("event, start, end", [(1, 6.14 * US, 14.14 * US), (3, 6.1 * US, 10.1 * US)])
def test_event_interval(event, start, end):
    waves = recovery_waves(event)
    found = event_interval(waves, event)
    assert found[0] == pytest.approx(start, abs=10e-9)
    assert found[1] == pytest.approx(end, abs=10e-9)


def test_event_interval_unknown_event():
    with pytest.raises(MeasureError, match="not one of"):
        event_interval(recovery_waves(1), 4)


# WHOLE SCRIPT
def test_writes_every_picture(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "doc"
    out.mkdir()
    synthetic_tree(spec)
    run = run_script(spec, out)
    assert run.returncode == 0, run.stderr
    for bench in ("wakeup", "loop", "load_step", "recovery"):
        path = out / f"datasheet_{bench}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5e3 < path.stat().st_size < 150e3
        assert f"{path}:" in run.stdout
    assert str((spec / "recovery" / "ss_cold_event_3").resolve()) in run.stdout


@pytest.mark.parametrize("remove", ["recovery/ss_cold_event_2", "loop/tt_iload_0/loop.txt",
                                    "wakeup/tt_iload_0.0001/wakeup_vout.txt"])
def test_missing_input_writes_nothing(tmp_path, remove):
    spec, out = tmp_path / "spec", tmp_path / "doc"
    out.mkdir()
    synthetic_tree(spec)
    target = spec / remove
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    run = run_script(spec, out)
    assert run.returncode == 1
    assert "datasheet_plots:" in run.stderr and "not found" in run.stderr
    assert list(out.iterdir()) == []


def test_post_disagreeing_with_the_record(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "doc"
    out.mkdir()
    synthetic_tree(spec)
    post = spec / "loop" / "tt_iload_0.0001" / "post.log"
    post.write_text(post.read_text().replace("phase_margin_deg = ", "phase_margin_deg = 1"))
    run = run_script(spec, out)
    assert run.returncode == 1
    assert "post printed" in run.stderr
    assert list(out.iterdir()) == []
