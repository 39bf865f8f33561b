import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import measure
from benches.figures import print_figure, shaper_current_ua
from flow import reports

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
UNROUTED = ROOT / "build" / "shaper"


class BenchError(Exception):
    pass


def run(name, command, folder, **environment):
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, **environment)).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchError(f"{name} failed with status {status} (see {log}):\n" + "\n".join(tail))


def flow(work, folder):
    """The stock flow into work, then the routed netlist's activity and current; returns its products."""
    results = work / "results" / "ihp-sg13g2" / "shaper" / "base"
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    run("flow", ["flow/flow.sh", work], folder)
    for product in (netlist, spef, results / "6_final.def", results / "6_final.gds"):
        if not product.is_file():
            raise BenchError(f"the flow left no {product}")

    # ACTIVITY AND POWER
    functional = UNROUTED / "sg13g2_functional.v"
    signature = UNROUTED / "activity_rtl.signature"
    for needed in (functional, signature):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing: run make shaper first")
    simulation, vcd = folder / "activity_gate.vvp", folder / "shaper_activity.vcd"
    run("activity_build", ["iverilog", "-g2012", "-o", simulation, KIT_CELLS / "verilog" / "sg13g2_udp.v", functional,
                           netlist, "rtl/tests/shaper_activity_tb.sv"], folder)
    run("activity_gate", ["vvp", "-n", simulation, f"+vcd={vcd}"], folder)
    reports.check_activity(folder / "activity_gate.log", signature)
    power = folder / "power.txt"
    run("power", ["sta", "-no_splash", "-exit", "flow/power.tcl"], folder, NETLIST=netlist, SPEF=spef, VCD=vcd, OUT=power)
    return results, netlist, spef, reports.routed_current_ua(power)


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    logs = work / "logs" / "ihp-sg13g2" / "shaper" / "base"
    flow_reports = work / "reports" / "ihp-sg13g2" / "shaper" / "base"

    start = time.monotonic()
    results, netlist, spef, current = flow(work, folder)
    wall = time.monotonic() - start

    # TIMING
    timing = []
    for corner, liberty in CORNERS.items():
        out = folder / f"timing_{corner}.txt"
        run(f"timing_{corner}", ["sta", "-no_splash", "-exit", "flow/timing.tcl"], folder,
            LIBERTY=KIT_CELLS / "lib" / f"sg13g2_stdcell_{liberty}.lib", NETLIST=netlist, SPEF=spef, OUT=out)
        timing.append(out)
    setup, hold = reports.worst_slacks(timing)

    # VIOLATIONS
    route_log = logs / "5_2_route.log"
    violations = (reports.router_violations(flow_reports / "5_route_drc.rpt", route_log)
                  + reports.antenna_violations(flow_reports / "drt_antennas.log", route_log))

    print_figure("setup_slack_ns", setup)
    print_figure("hold_slack_ns", hold)
    print_figure("violations", violations)
    print_figure("area_um2", reports.die_area_um2(results / "6_final.def"))
    print_figure("iop_routed_ua", current)
    print_figure("iop_unrouted_ua", shaper_current_ua(UNROUTED / "shaper_power.txt"))
    print_figure("flow_wall_s", wall)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("cpu_s", usage.ru_utime + usage.ru_stime)


def build(work, out):
    """make build: the routed block's current for the supply rows, in the unrouted figure's format."""
    work = work.resolve()
    folder = work / "power"
    folder.mkdir(parents=True, exist_ok=True)
    current = flow(work, folder)[3]
    out.write_text(f"shaper_iop_ua = {current:.3f}\n")
    print(f"shaper_iop_ua = {current:.3f} (routed)")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--build":
        build(Path(sys.argv[2]), Path(sys.argv[3]))
    elif len(sys.argv) == 1:
        bench()
    else:
        raise BenchError("usage: shaper_flow.py [--build WORK OUT]")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"shaper_flow: {error}", file=sys.stderr)
        sys.exit(1)
