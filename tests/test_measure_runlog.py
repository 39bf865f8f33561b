import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError, corner_header, cpu_seconds, mos_process

CASES = Path(__file__).parent / "cases" / "measure"


def write(path, text):
    path.write_text(text)
    return path


def test_last_value_wins(tmp_path):
    log = write(tmp_path / "run.log", (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "Total analysis time (seconds) = 0.25\n"
        "Total elapsed time (seconds) = 3.9\n"
        "Total analysis time (seconds) = 1.5\n"
        "Total elapsed time (seconds) = 4.1 \n"))
    assert cpu_seconds(log) == 1.5


def test_sum_of_runs(tmp_path):
    log = write(tmp_path / "run.log", (
        "Total analysis time (seconds) = 0.25\n"
        "Total analysis time (seconds) = 1.5\n"))
    assert cpu_seconds(log, runs="sum") == 1.75
    with pytest.raises(MeasureError):
        cpu_seconds(log, runs="first")


def test_reads_ngspice_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the log reader cannot be checked against it")
    shutil.copy(CASES / "raw_rc.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "raw_rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    log = write(tmp_path / "run.log", run.stdout + run.stderr)
    assert 0 < cpu_seconds(log) < 60


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        cpu_seconds(tmp_path / "none.log")


def test_no_analysis_line(tmp_path):
    log = write(tmp_path / "run.log", "Total elapsed time (seconds) = 0.343\n")
    with pytest.raises(MeasureError, match="rusage time"):
        cpu_seconds(log)


@pytest.mark.parametrize("cell", ["0.1o2", "", "nan", "-0.5", "1.5 s"])
def test_garbled_number(tmp_path, cell):
    log = write(tmp_path / "run.log", f"Total analysis time (seconds) = 0.2\nTotal analysis time (seconds) = {cell}\n")
    with pytest.raises(MeasureError, match="analysis time"):
        cpu_seconds(log)


DECK = """* run at ss_cold, 1.08 V, -40 C
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerCAP.lib cap_bcs
.include /kit/bondpad.lib
.option seed=1 method=gear
.temp -40
.param vdd=1.08
.param iload=0.0001
.include cells.spice
.subckt top A B
.ends top
"""


def test_corner_header_keeps_the_corner_lines():
    header = corner_header(DECK)
    assert header[0] == ".lib /kit/cornerMOSlv.lib mos_ss"
    assert header[-1] == ".param iload=0.0001"
    assert ".temp -40" in header and len(header) == 7
    assert not any("subckt" in line or "cells.spice" in line for line in header)


@pytest.mark.parametrize("cut, message", [
    (".include cells.spice\n", "no line"),
    (".temp -40\n", "0 .temp"),
    (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerCAP.lib cap_bcs\n", "no .lib"),
    (".param vdd=1.08\n", "no .param vdd"),
])
def test_corner_header_refuses_a_deck_without_its_corner(cut, message):
    with pytest.raises(MeasureError, match=message):
        corner_header(DECK.replace(cut, ""))


def test_corner_header_refuses_a_stray_line():
    with pytest.raises(MeasureError, match="unexpected line"):
        corner_header(DECK.replace(".temp -40\n", ".temp -40\nR1 a b 1k\n"))


def test_mos_process_reads_the_lv_section():
    assert mos_process(DECK) == "ss"
    assert mos_process(DECK.replace("mos_ss", "mos_ff")) == "ff"


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace(".lib /kit/cornerMOSlv.lib mos_ss\n", ""),
    lambda deck: deck.replace(".lib /kit/cornerCAP.lib", ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib"),
])
def test_mos_process_refuses_none_or_two(change):
    with pytest.raises(MeasureError, match="lv MOS corner lines"):
        mos_process(change(DECK))
