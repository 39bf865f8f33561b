from pathlib import Path

import pytest

from benches.shaper_bench import BenchError, bench_failures, failure_lines, reset_unknowns

CASES = Path(__file__).parent / "cases" / "shaper_bench"


def case(name):
    return (CASES / name).read_text()


def test_failures_clean_and_faulty():
    assert bench_failures(case("shaper_tb_pass.log")) == 0
    assert bench_failures(case("shaper_tb_fault.log")) == 8650


def test_failure_lines_kept_in_order():
    lines = failure_lines(case("shaper_tb_fault.log"))
    assert len(lines) == 20
    assert lines[0].startswith("FAIL at 881250 ps")
    assert failure_lines(case("shaper_tb_pass.log")) == []


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures = 8650\n", ""),
    lambda text: text.replace("failures = 8650", "failures = 8650x"),
    lambda text: text.replace("failures = 8650", "failures = -8650"),
    lambda text: text.replace("failures = 8650", "failures ="),
    lambda text: text + "failures = 0\n",
    lambda text: text.replace("checks = 78253", "checks = 0"),
    lambda text: text.replace("checks = 78253\n", ""),
    lambda text: text.split("spread, round 0")[0],
    lambda text: "",
])
def test_bench_log_missing_or_garbled(edit):
    text = case("shaper_tb_fault.log")
    assert "checks = 78253\n" in text and "failures = 8650\n" in text
    with pytest.raises(BenchError):
        bench_failures(edit(text))


def test_reset_unknowns_clean_and_lost_reset():
    assert reset_unknowns(case("reset_gate.log")) == 0
    assert reset_unknowns(case("reset_lost.log")) == 16


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("reset_unknowns = 16\n", ""),
    lambda text: text.replace("reset_unknowns = 16", "reset_unknowns = 1.6"),
    lambda text: text.replace("reset_unknowns = 16", "reset_unknowns = x"),
    lambda text: text.replace("reset_samples = 6270", "reset_samples = 0"),
    lambda text: text.replace("reset_samples = 6270\n", ""),
    lambda text: text + "reset_unknowns = 0\n",
    lambda text: "",
])
def test_reset_log_missing_or_garbled(edit):
    text = case("reset_lost.log")
    assert "reset_samples = 6270\n" in text and "reset_unknowns = 16\n" in text
    with pytest.raises(BenchError):
        reset_unknowns(edit(text))
