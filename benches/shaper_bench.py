import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from benches.figures import print_figure

ROOT = Path.cwd()
RTL = ROOT / "rtl" / "shaper.sv"
TESTBENCH = ROOT / "rtl" / "tests" / "shaper_tb.sv"
RESET_TESTBENCH = ROOT / "rtl" / "tests" / "shaper_reset_tb.sv"
NETLIST = ROOT / "build" / "shaper" / "shaper_synth.v"
FUNCTIONAL = ROOT / "build" / "shaper" / "sg13g2_functional.v"
SHOWN = 20


class BenchError(Exception):
    pass


# LOG FIGURES
def count(text, name, where):
    found = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise BenchError(f"{where}: '{name} = {found[0]}' is not a count")
    return int(found[0])


def bench_failures(text, where="shaper_tb"):
    if count(text, "checks", where) == 0:
        raise BenchError(f"{where}: the testbench made no checks")
    return count(text, "failures", where)


def reset_unknowns(text, where="shaper_reset_tb"):
    if count(text, "reset_samples", where) == 0:
        raise BenchError(f"{where}: the reset test took no samples")
    return count(text, "reset_unknowns", where)


# TOOLS
def run(command, log, cwd):
    with open(log, "w") as output:
        status = subprocess.run([str(part) for part in command], cwd=cwd, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{Path(str(command[0])).name}: exit status {status} (see {log})")
    return Path(log).read_text(errors="replace")


def require(*paths):
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make build first")


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")][:SHOWN]


# BENCHES
# Variable delays in the testbench draw ZERODLY from Verilator; they are never zero.
def verilator_bench(work):
    require(RTL, TESTBENCH)
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--timescale", "1ps/1ps", "--build-jobs", "1",
         "--top-module", "shaper_tb", "-Mdir", build, "-o", "shaper_tb", RTL, TESTBENCH],
        work / "verilator_build.log", work)
    text = run([build / "shaper_tb"], work / "shaper_tb.log", work)
    return bench_failures(text, "shaper_tb under Verilator"), text


def reset_test(work, name, sources):
    require(*sources, RESET_TESTBENCH)
    run(["iverilog", "-g2012", "-o", work / f"reset_{name}.vvp", *sources, RESET_TESTBENCH],
        work / f"reset_{name}_build.log", work)
    text = run(["vvp", "-n", work / f"reset_{name}.vvp"], work / f"reset_{name}.log", work)
    return reset_unknowns(text, f"reset test, {name}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="work folder, by default $SIGNOFF_DIR")
    arguments = parser.parse_args()
    work = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if work is None:
        print("shaper_bench: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    try:
        failures, log = verilator_bench(work)
        rtl = reset_test(work, "rtl", [RTL])
        gate = reset_test(work, "gate", [cells / "sg13g2_udp.v", FUNCTIONAL, NETLIST])
    except BenchError as error:
        print(f"shaper_bench: {error}", file=sys.stderr)
        return 1

    for line in failure_lines(log):
        print(line)
    print_figure("failures", failures)
    print_figure("reset_unknowns", rtl + gate)
    print_figure("reset_unknowns_rtl", rtl)
    print_figure("reset_unknowns_gate", gate)
    print_figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
