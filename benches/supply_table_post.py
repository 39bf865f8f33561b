import argparse
import os
import re
import sys
from pathlib import Path

import measure
from benches.datasheet_plots import post_figures, run_source
from benches.figures import print_figure, shaper_current_ua

WINDOW = (8.1e-6, 24.1e-6)
COUT = 300e-12
TOLERANCE_UA = 0.5
BENCH = "supply_table"
RECORD = "supply_table.raw"
SHAPER_FLOW = Path("build/signoff/enkshapedpump/spec/shaper_flow/tt")

# Ammeters of the probed top (benches/supply_probe.py), by instance
AMMETER = re.compile(r"^v\.xdut\.vam_(\w+)_(vdd|vout|vsense)#branch$")
BLOCKS = {
    "xsu": "startup",
    "xota": "ota",
    "xdiv": "divider",
    "xgd": "gate_driver",
    "xps": "pump_switches",
    "xss": "shaper_supply",
    "xco": "cout",
    "xwv": "wires",
    "xws": "wires",
}
ROWS = ("startup", "ota", "divider", "gate_driver", "pump_switches", "shaper_supply", "cout", "wires")
LABELS = {
    "startup": "startup",
    "ota": "ota",
    "divider": "divider (VSENSE)",
    "gate_driver": "gate_driver",
    "pump_switches": "pump_switches",
    "shaper_supply": "shaper_supply",
    "cout": "Cout (300 pF)",
    "wires": "wire loads (VOUT, VSENSE)",
}
DELIVERING = ("pump_switches", "vout")
EXPECTED = {("startup", "vdd"), ("startup", "vout"), ("ota", "vdd"), ("divider", "vout"), ("gate_driver", "vdd"),
            ("gate_driver", "vout"), ("pump_switches", "vdd"), ("pump_switches", "vout"), ("shaper_supply", "vdd"),
            ("cout", "vout")}


# BLOCK CURRENTS
def block_currents(waves, t0, t1):
    """Mean current in uA that each block draws, keyed by (row, supply); VSENSE counts as VOUT."""
    currents = {}
    for name in waves:
        found = AMMETER.match(name)
        if name.startswith("v.xdut.vam_") and found is None:
            raise measure.MeasureError(f"ammeter '{name}' is not named vam_INSTANCE_NET")
        if found is None:
            continue
        instance, net = found.groups()
        if instance not in BLOCKS:
            raise measure.MeasureError(f"ammeter '{name}' is on instance {instance}, which has no row in the table")
        key = (BLOCKS[instance], "vdd" if net == "vdd" else "vout")
        currents[key] = currents.get(key, 0.0) + measure.mean(waves["time"], waves[name], t0, t1) * 1e6

    missing = sorted(EXPECTED - set(currents))
    if missing:
        raise measure.MeasureError(
            f"no ammeter for {', '.join(f'{row} on {supply.upper()}' for row, supply in missing)}")
    return currents


def supply_figures(waves, t0, t1, tolerance=TOLERANCE_UA):
    """The table's figures in uA, and the two balances, which must each be within the tolerance."""
    time = waves["time"]
    currents = block_currents(waves, t0, t1)
    figures = {}
    for row in ROWS:
        for supply in ("vdd", "vout"):
            if (row, supply) == DELIVERING:
                figures["pump_switches_delivered_ua"] = -currents[row, supply]
            elif (row, supply) in currents:
                figures[f"{row}_{supply}_ua"] = currents[row, supply]

    # VDD
    # The threshold replicas have a supply of their own, so the VDD source carries the macro alone
    figures["vdd_source_ua"] = measure.supply_current(time, waves["vdd#branch"], t0, t1, delivering="negative") * 1e6
    figures["macro_vdd_ua"] = figures["vdd_source_ua"]
    figures["blocks_vdd_ua"] = sum(value for (row, supply), value in currents.items() if supply == "vdd")
    figures["vdd_mismatch_ua"] = figures["blocks_vdd_ua"] - figures["macro_vdd_ua"]

    # VOUT
    figures["iload_ua"] = measure.mean(time, waves["vload#branch"], t0, t1) * 1e6
    figures["blocks_vout_ua"] = sum(value for key, value in currents.items() if key[1] == "vout" and key != DELIVERING)
    figures["vout_drawn_ua"] = figures["blocks_vout_ua"] + figures["iload_ua"]
    figures["vout_mismatch_ua"] = figures["pump_switches_delivered_ua"] - figures["vout_drawn_ua"]
    start, stop = measure.clip(time, waves["vout"], t0, t1)[1][[0, -1]]
    figures["vout_change_mv"] = 1e3 * (stop - start)

    for name, total in (("vdd_mismatch_ua", "macro_vdd_ua"), ("vout_mismatch_ua", "pump_switches_delivered_ua")):
        if not abs(figures[name]) <= tolerance:
            raise measure.MeasureError(
                f"{name} is {figures[name]:.4g} uA against {figures[total]:.6g} uA measured, more than {tolerance} uA: "
                f"a terminal on the supply is not on an ammeter")
    return figures


# TABLE
LOAD_LINE = re.compile(r"^\s*\.param\s+iload\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ROUTED_LINE = re.compile(r"(?m)^iop_routed_ua = (\S+)$")


def run_load(folder):
    """The load current in A that signoff set for one run, from its deck's last .param iload."""
    found = LOAD_LINE.findall((Path(folder) / "run.sp").read_text())
    if not found:
        raise measure.MeasureError(f"{folder}/run.sp: no .param iload line")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{folder}/run.sp: iload '{found[-1]}' is not a number") from None


def routed_current_ua(folder=SHAPER_FLOW):
    """The routed shaper's current from a shaper_flow run, or None where no such run is at hand."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        return None
    found = ROUTED_LINE.findall(path.read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: expected one line iop_routed_ua = number, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{path}: iop_routed_ua '{found[0]}' is not a number") from None


def load_label(amps):
    return "no load" if amps == 0 else f"{amps * 1e6:g} uA"


def cell(value):
    return "" if value is None else f"{value:.2f}"


def table_rows(runs):
    """Rows of the table: a label, then the VDD and VOUT figures of each run in turn."""
    rows = []
    for row in ROWS:
        line = [LABELS[row]]
        for figures in runs:
            line += [cell(figures.get(f"{row}_vdd_ua")), cell(figures.get(f"{row}_vout_ua"))]
        rows.append(line)
    for label, vdd, vout in (
            ("Sum of the blocks", "blocks_vdd_ua", "blocks_vout_ua"),
            ("Load", None, "iload_ua"),
            ("Measured at VDD, the macro alone (regulation's analog_iin_ua)", "macro_vdd_ua", None),
            ("Delivered by pump_switches into VOUT", None, "pump_switches_delivered_ua"),
            ("VDD source and the shaper (regulation's iin_ua)", "iin_ua", None)):
        line = [label]
        for figures in runs:
            line += [cell(figures[vdd]) if vdd else "", cell(figures[vout]) if vout else ""]
        rows.append(line)
    return rows


def grid(header, rows):
    widths = [max(len(line[i]) for line in [header] + rows) for i in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(line):
        return "| " + " | ".join(value.ljust(width) for value, width in zip(line, widths)) + " |"

    return [rule, text(header), rule.replace("-", "="), *[line for row in rows for line in (text(row), rule)]]


def averaging(runs, loads):
    """A note on the trapezoidal means of pulsed currents, with Cout's charge as the check."""
    window = WINDOW[1] - WINDOW[0]
    cases = [f"With {load_label(amps)}, Cout's row reads {figures['cout_vout_ua']:.2f} uA, while VOUT changed by "
             f"{figures['vout_change_mv']:.2f} mV over the window, which on {COUT * 1e12:.0f} pF is a mean of "
             f"{COUT * figures['vout_change_mv'] * 1e-3 / window * 1e6:.2f} uA."
             for figures, amps in zip(runs, loads)]
    return " ".join([
        "Every figure is the trapezoidal mean of the sampled current, as in regulation, so the rows and the sums "
        "agree point by point. For a pulsed current this mean differs from the charge that the simulator moved.",
        *cases,
        "The pulsed rows (pump_switches, gate_driver, Cout) can be off by errors of that order."])


def document(runs, loads, shaper_ua, routed_ua, source, command, run):
    """The reStructuredText page: the table, the shaper's line and where the figures come from."""
    header = ["Block (uA)"]
    for amps in loads:
        header += [f"VDD, {load_label(amps)}", f"VOUT, {load_label(amps)}"]
    if routed_ua is None:
        shaper = (f"The shaper's RTL draws nothing in d_cosim, so its current is in none of the block rows. OpenSTA gives "
                  f"{shaper_ua:.3f} uA from VDD for its routed block at typical with its gate-level activity (make "
                  f"build). No shaper_flow run was at hand, so that bench's routed figure is not given.")
    else:
        shaper = (f"The shaper's RTL draws nothing in d_cosim, so its current is in none of the block rows. OpenSTA gives "
                  f"{shaper_ua:.3f} uA from VDD for its routed block at typical with its gate-level activity (make "
                  f"build), and {routed_ua:.3f} uA for the routed block in the bench shaper_flow.")
    lines = [
        f".. Generated by {command} with benches/supply_table_post.py. Do not edit.",
        "",
        "Supply current by block",
        "=======================",
        "",
        "We measure the mean current that each block draws from VDD and from VOUT over the regulation "
        "window (8.1 to 24.1 us) with the spread clock, after a wake-up from power-down. "
        "Each block's supply pins sit behind a 0 V ammeter in a copy of the top that is written from its "
        "netlist at run time. VSENSE is tied to VOUT, so the divider's current is counted from VOUT.",
        "",
        *grid(header, table_rows(runs)),
        "",
        shaper,
        "",
        averaging(runs, loads),
        "",
        "The testbench's threshold references have a supply of their own, as in regulation, so the VDD source "
        "carries the macro alone. The run fails if "
        f"the blocks' sum differs from the measured current by more than {TOLERANCE_UA} uA, on VDD or on VOUT.",
        "",
        f"The runs were made {run} at corner {source}.",
        "",
    ]
    return "\n".join(lines)


def write_table(spec, out, command, run, flow=SHAPER_FLOW):
    folders = sorted(path for path in (Path(spec) / BENCH).glob("*") if path.is_dir())
    if not folders:
        raise measure.MeasureError(f"{spec}/{BENCH}: no run folders")
    runs = []
    for folder in folders:
        source = run_source(spec, BENCH, folder.name)
        figures = post_figures(folder, ["blocks_vdd_ua", "blocks_vout_ua", "macro_vdd_ua", "vdd_source_ua",
                                        "pump_switches_delivered_ua", "iload_ua", "shaper_iop_ua",
                                        "iin_ua", "cout_vout_ua", "vout_change_mv"])
        runs.append((run_load(folder), source, figures))
    runs.sort(key=lambda run: run[0])
    loads = [run[0] for run in runs]
    if len(set(loads)) != len(loads):
        raise measure.MeasureError(f"{spec}/{BENCH}: two runs at the same load")
    shaper = {run[2]["shaper_iop_ua"] for run in runs}
    if len(shaper) != 1:
        raise measure.MeasureError(f"{spec}/{BENCH}: the runs print different shaper currents {sorted(shaper)}")

    sources = [run[1] for run in runs]
    extracted = {source.extracted for source in sources}
    if len(extracted) != 1:
        raise measure.MeasureError(f"{spec}/{BENCH}: the runs differ in their extracted blocks")
    blocks = extracted.pop()
    netlists = f"{', '.join(blocks)} extracted and the other blocks schematic" if blocks else "every block schematic"
    corners = {(source.process, source.vdd, source.temp) for source in sources}
    if len(corners) != 1:
        raise measure.MeasureError(f"{spec}/{BENCH}: the runs are at different corners {sorted(corners)}")
    process, vdd, temp = corners.pop()
    source = f"{process} ({vdd} V, {temp} C), with {netlists}"
    text = document([run[2] for run in runs], loads, shaper.pop(), routed_current_ua(flow), source, command, run)
    Path(out).write_text(text)
    return text


# POST
def post(run):
    waves = measure.read_raw(Path(run) / RECORD)
    figures = supply_figures(waves, *WINDOW)
    figures["shaper_iop_ua"] = shaper_current_ua()
    figures["iin_ua"] = figures["vdd_source_ua"] + figures["shaper_iop_ua"]
    for name in figures:
        print_figure(name, figures[name])
    print_figure("cpu_s", measure.cpu_seconds(Path(run) / "run.log"))


def main():
    parser = argparse.ArgumentParser(description="Per-block supply currents of the supply_table bench")
    parser.add_argument("--table", nargs=2, metavar=("SPEC", "OUT"),
                        help="write the reStructuredText table from the runs under SPEC/supply_table")
    parser.add_argument("--command", default="make supply-table", help="the command named in the table's first line")
    parser.add_argument("--run", default="", help="when and from what the runs were made, for the table's last line")
    arguments = parser.parse_args()
    try:
        if arguments.table:
            if not arguments.run:
                parser.error("--table needs --run")
            print(write_table(*arguments.table, arguments.command, arguments.run))
        else:
            post(os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as error:
        sys.exit(f"supply_table: {error}")


if __name__ == "__main__":
    main()
