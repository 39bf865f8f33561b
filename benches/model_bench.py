import argparse
import math
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from benches.figures import print_figure
from measure import model_fit

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "enkshapedpump_model.sv", ROOT / "rtl" / "shaper.sv"]

ILOAD = 100e-6
PASS_TARGET = 110e-6          # balance point of the linearised OTA, near the load, divider and bleeder
IDIODE = PASS_TARGET / 40
PERIOD = 62.5e-9
BENCH_CLOCK = 25e-9
ROUND = 32e-6
ROUNDS = 13
RIPPLE_WINDOW = (8.1e-6, 24.1e-6)
ROUND_WINDOW = (8.1e-6, 40.1e-6)
STEP_NS = 0.125
SAMPLE_NS = 1.0
ENABLE_NS = 300.0
PLATEAU_HZ = 2e6

SPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)|timestep too small|simulation\(s\) aborted", re.MULTILINE)


class BenchError(Exception):
    pass


# SIMULATORS
def spice_init(run):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(name, **tokens):
    text = (DECKS / f"{name}.sp").read_text()
    values = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    values.update({key: str(value) for key, value in tokens.items()})
    return string.Template(text).safe_substitute(values)


def start_spice(run, name, text):
    (run / f"{name}.sp").write_text(text)
    log = open(run / f"{name}.log", "w")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT, env=env)


def finish_spice(run, name, process, outputs=()):
    status = process.wait()
    log = (run / f"{name}.log").read_text(errors="replace")
    error = SPICE_ERRORS.search(log)
    if status != 0 or error:
        where = error.group(0).strip() if error else f"exit status {status}"
        raise BenchError(f"ngspice {name}: {where} (see {run / (name + '.log')})")
    for output in outputs:
        if not (run / output).is_file():
            raise BenchError(f"ngspice {name}: {output} was not written")
    return log


def spice(run, name, text, outputs=()):
    return finish_spice(run, name, start_spice(run, name, text), outputs)


def build_model(run):
    build = run / "model_build"
    command = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--timescale", "1ns/1ps",
               "--top-module", "enkshapedpump_model", "-Mdir", str(build), "-o", "model"] + [str(s) for s in MODEL_SOURCES]
    with open(run / "model_build.log", "w") as log:
        status = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"verilator: exit status {status} (see {run / 'model_build.log'})")
    return build / "model"


def run_model(run, binary, parameters, name, spread, stop_ns):
    arguments = dict(parameters, spread=int(spread), clock_ns=(BENCH_CLOCK if spread else PERIOD) * 1e9,
                     step_ns=STEP_NS, sample_ns=SAMPLE_NS, enable_ns=ENABLE_NS, stop_ns=stop_ns)
    command = [str(binary)] + [f"+{key}={value:.9g}" for key, value in arguments.items()] + [f"+out={name}.txt"]
    with open(run / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"model {name}: exit status {status} (see {run / (name + '.log')})")
    table = np.loadtxt(run / f"{name}.txt", ndmin=2)
    if table.shape[0] < 1000 or not np.all(np.isfinite(table)):
        raise BenchError(f"model {name}: the record is short or not finite")
    marks = (run / f"{name}.txt.marks").read_text()
    rounds = [float(value) * 1e-9 for value in re.findall(r"^round (\S+)$", marks, re.MULTILINE)]
    first = re.search(r"^first_pclk (\S+)$", marks, re.MULTILINE)
    if first is None or float(first.group(1)) < 0:
        raise BenchError(f"model {name}: PCLK never rose")
    return table[:, 0] * 1e-9, table[:, 1], rounds, float(first.group(1)) * 1e-9


# CAPACITORS
CAP_LINE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(cap_cmim|cparasitic)\s+(.*)$", re.IGNORECASE)


def subcircuits(text):
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        elif words and words[0].lower() == ".ends" and name:
            blocks[name] = lines
            name = None
        elif name:
            lines.append(line)
    return blocks


def capacitors(lines, first, second):
    """Instance parameters of the capacitors between two nodes."""
    found = []
    for line in lines:
        match = CAP_LINE.match(line.strip())
        if match and {match.group(1).lower(), match.group(2).lower()} == {first.lower(), second.lower()}:
            found.append(f"{match.group(3)} {match.group(4)}")
    if not found:
        raise BenchError(f"no capacitor between {first} and {second}")
    return found


def measure_capacitors(run):
    netlist = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    top = subcircuits((ROOT / "cells" / "enkshapedpump.spice").read_text())
    for block in ("pump_switches", "ota"):
        if block not in netlist:
            raise BenchError(f"the netlist has no subcircuit {block}")
    groups = {
        "c_out": capacitors(top["enkshapedpump"], "VOUT", "VSS"),
        "c_fly": capacitors(netlist["pump_switches"], "ct", "cb"),
        "c_drv": capacitors(netlist["pump_switches"], "vdrv", "VSS"),
        "c_vg": capacitors(netlist["ota"], "VG", "VDD"),
        "cc": capacitors(netlist["ota"], "zero", "VSS"),
    }
    lines = ["model capacitors: the kit's capacitors of each group at 1 MHz",
             f".include {os.environ['SIGNOFF_HEADER']}"]
    for name, parts in groups.items():
        lines.append(f"V{name} n_{name} 0 DC 0 AC 1")
        lines += [f"X{name}_{k} n_{name} 0 {part}" for k, part in enumerate(parts)]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name in groups:
        lines += [f"let {name} = abs(imag(i(v{name})))/(2*pi*1e6)", f"print {name}"]
    lines += [".endc", ".end"]
    log = spice(run, "capacitors", "\n".join(lines) + "\n")
    return model_fit.printed_figures(log, list(groups))


# BLOCK RUNS
def block_parameters(run):
    p = measure_capacitors(run)
    p.update(model_fit.printed_figures(spice(run, "divider", deck_text("divider")), ["divider_ratio", "divider_r"]))
    p.update(model_fit.printed_figures(spice(run, "startup", deck_text("startup")), ["startup_r"]))

    # OTA
    spice(run, "ota_dc", deck_text("ota_dc"), ["ota_dc.txt"])
    dc = model_fit.read_columns(run / "ota_dc.txt", ["v-sweep", "v(xota.ctl)", "i(vpass)"])
    passing = np.abs(dc["i(vpass)"])
    vfb_balance = model_fit.crossing(dc["v-sweep"], passing, PASS_TARGET)
    ctl_balance = float(np.interp(vfb_balance, dc["v-sweep"], dc["v(xota.ctl)"]))
    order = np.argsort(dc["v(xota.ctl)"])
    pass_gm = model_fit.slope(dc["v(xota.ctl)"][order], passing[order], ctl_balance, 0.02)
    spice(run, "ota_ac", deck_text("ota_ac", VFB_BALANCE=f"{vfb_balance:.9g}"), ["ota_ac.txt"])
    ac = model_fit.read_columns(run / "ota_ac.txt", ["frequency", "gain"])
    dc_gain, pole, zero = model_fit.ota_transfer(ac["frequency"], ac["gain"], PLATEAU_HZ)
    ota_gm, ota_ro, rz = model_fit.ota_network(dc_gain, pole, zero, p["cc"])
    p.update(vref=vfb_balance, pass_gm=abs(pass_gm), ota_gm=ota_gm, ota_ro=ota_ro, rz=rz,
             ota_dc_gain=dc_gain, ota_pole=pole, ota_zero=zero)

    # PUMP
    spice(run, "pump", deck_text("pump", IDIODE=IDIODE), ["pump_diode.txt", "pump_tran.txt"])
    diode = model_fit.read_columns(run / "pump_diode.txt", ["i-sweep", "v(vg)", "v(vdd)"])
    source_gate = diode["v(vdd)"] - diode["v(vg)"]
    diode_gm = 1 / model_fit.slope(diode["i-sweep"], source_gate, IDIODE, 0.6e-6)
    waves = measure.read_wrdata(run / "pump_tran.txt")
    p.update(pump_timing(waves, p["c_fly"]))
    p.update(diode_gm=diode_gm, saturation_v=2 * IDIODE / diode_gm)
    p["diode_current"] = PASS_TARGET / p["mirror_ratio"]
    return p


def pump_timing(waves, c_fly):
    """Mirror ratio, switch resistances, phase delays and the gate driver's charge from the last four periods."""
    time = waves["time"]
    t1 = time[-1]
    t0 = t1 - 4 * PERIOD
    vdd = measure.mean(time, waves["v(vdd)"], t0, t1)
    delivered = -waves["i(vdeliver)"]
    i_out = measure.mean(time, delivered, t0, t1)
    if not i_out > 0:
        raise BenchError(f"pump: the mean output current {i_out:.4g} A is not positive")

    def mid(node):
        values = measure.clip(time, waves[node], t0, t1)[1]
        return 0.5 * (np.max(values) + np.min(values))

    def delay(rising_clock, node, rising):
        return model_fit.edge_delays(time, waves["v(pclk)"], vdd / 2, waves[node], mid(node), rising_clock, rising, t0, t1)

    # A half starts when the later of its two switches is on, and ends when the first is off
    charge_on = max(delay(False, "v(g1)", True), delay(False, "v(p1)", True))
    charge_off = min(delay(True, "v(g1)", False), delay(True, "v(p1)", False))
    transfer_on = max(delay(True, "v(g2)", False), delay(True, "v(p2b)", False))
    transfer_off = min(delay(False, "v(g2)", True), delay(False, "v(p2b)", True))

    # SWITCH RESISTANCES
    # The transfer path at the peak of the VDRV dump, the charge path from CT - CB closing on VDD
    inside = (time >= t0) & (time <= t1)
    k = np.nonzero(inside)[0][np.argmax(delivered[inside])]
    drop = (waves["v(xps.vdrv)"][k] - waves["v(xps.cb)"][k]) + (waves["v(xps.ct)"][k] - waves["v(out)"][k])
    r_transfer = drop / delivered[k]
    fly = waves["v(xps.ct)"] - waves["v(xps.cb)"]
    falls = measure.crossings(time, waves["v(pclk)"], vdd / 2, False, t0, t1)
    start = falls[0] + charge_on
    tau = model_fit.settling_tau(time, fly, vdd, start + 2e-9, start + 5e-9)
    return {
        "mirror_ratio": i_out / IDIODE,
        "driver_charge": measure.mean(time, waves["i(vdriver)"], t0, t1) * PERIOD,
        "r_transfer": r_transfer,
        "r_charge": tau / c_fly,
        "charge_on_ns": charge_on * 1e9,
        "charge_off_ns": charge_off * 1e9,
        "transfer_on_ns": transfer_on * 1e9,
        "transfer_off_ns": transfer_off * 1e9,
    }


MODEL_KEYS = ["vdd", "vref", "iload", "divider_ratio", "divider_r", "startup_r", "driver_charge", "c_out", "c_fly",
              "c_drv", "c_vg", "r_charge", "r_transfer", "mirror_ratio", "saturation_v", "charge_on_ns",
              "charge_off_ns", "transfer_on_ns", "transfer_off_ns", "ota_gm", "ota_ro", "rz", "cc", "pass_gm",
              "diode_current", "diode_gm"]


def print_parameters(p):
    print_figure("c_out_pf", p["c_out"] * 1e12)
    print_figure("c_fly_pf", p["c_fly"] * 1e12)
    print_figure("c_drv_pf", p["c_drv"] * 1e12)
    print_figure("c_vg_pf", p["c_vg"] * 1e12)
    print_figure("cc_pf", p["cc"] * 1e12)
    print_figure("divider_ratio", p["divider_ratio"])
    print_figure("divider_kohm", p["divider_r"] * 1e-3)
    print_figure("startup_kohm", p["startup_r"] * 1e-3)
    print_figure("vfb_balance_mv", p["vref"] * 1e3)
    print_figure("ota_dc_gain_db", 20 * math.log10(p["ota_dc_gain"]))
    print_figure("ota_pole_hz", p["ota_pole"])
    print_figure("ota_zero_khz", p["ota_zero"] * 1e-3)
    print_figure("ota_gm_us", p["ota_gm"] * 1e6)
    print_figure("ota_ro_mohm", p["ota_ro"] * 1e-6)
    print_figure("rz_kohm", p["rz"] * 1e-3)
    print_figure("pass_gm_ms", p["pass_gm"] * 1e3)
    print_figure("mirror_ratio", p["mirror_ratio"])
    print_figure("diode_gm_us", p["diode_gm"] * 1e6)
    print_figure("saturation_mv", p["saturation_v"] * 1e3)
    print_figure("r_charge_ohm", p["r_charge"])
    print_figure("r_transfer_ohm", p["r_transfer"])
    print_figure("driver_charge_pc", p["driver_charge"] * 1e12)
    for name in ("charge_on_ns", "charge_off_ns", "transfer_on_ns", "transfer_off_ns"):
        print_figure(name, p[name])


# TRANSISTOR REGULATION
def deck_includes(text, top):
    """A deck's lines with its includes made absolute: the top to the given file, benches/ to the project's."""
    body = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"include line '{line}' is not one file")
            if words[1] == "cells/enkshapedpump.spice":
                line = f".include {top}"
            elif words[1].startswith("benches/") and (ROOT / words[1]).is_file():
                line = f".include {ROOT / words[1]}"
            else:
                raise BenchError(f"include {words[1]} is neither the top nor a file under benches/")
        body.append(line)
    return body


def regulation_deck(run):
    """The regulation testbench with this corner's header and netlist, and the top with $ROOT filled in."""
    top = (ROOT / "cells" / "enkshapedpump.spice").read_text().replace("$ROOT", str(ROOT))
    (run / "enkshapedpump_top.spice").write_text(top)
    lines = deck_includes((ROOT / "benches" / "regulation.sp").read_text(), run / "enkshapedpump_top.spice")
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(head + lines[1:]) + "\n"


def first_rise(time, pclk, vdd):
    edges = measure.crossings(time, pclk, vdd / 2, True, time[0], time[-1])
    if edges.size == 0:
        raise BenchError("PCLK never rose")
    return float(edges[0])


def aligned(first_reference, first_model, clock):
    """Shift that puts the model's first PCLK edge on the reference's, in whole bench-clock cycles."""
    return round((first_reference - first_model) / clock) * clock


# SPECTRA
def tone(time, vout, t0, t1):
    frequency, level = measure.welch(time, vout, t0, t1)
    return measure.largest_tone(frequency, level)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(run, transistors):
    spice_init(run)
    regulation = None
    if transistors:
        regulation = start_spice(run, "regulation", regulation_deck(run))

    p = block_parameters(run)
    p.update(vdd=float(os.environ["SIGNOFF_VDD"]), iload=ILOAD)
    print_parameters(p)
    parameters = {key: p[key] for key in MODEL_KEYS}
    binary = build_model(run)

    if not transistors:
        # Short record for the rows on the model's own mean
        time, vout, _, _ = run_model(run, binary, parameters, "model_short", True, RIPPLE_WINDOW[1] * 1e9 + 1000)
        print_figure("model_vout_mean_v", measure.mean(time, vout, *RIPPLE_WINDOW))
        print_figure("model_ripple_mv", 1e3 * measure.peak_to_peak(time, vout, *RIPPLE_WINDOW))
        print_figure("cpu_s", cpu_seconds())
        return

    # TONE ROWS
    # The spectrum window opens at the end of the first round, which is 32 us after the reset
    # release and far past the model's settling (a few us), and holds 13 whole rounds.
    stop_ns = (ENABLE_NS * 1e-9 + (ROUNDS + 1.5) * ROUND) * 1e9
    time, vout, rounds, first_model = run_model(run, binary, parameters, "model_spread", True, stop_ns)
    if len(rounds) < ROUNDS + 1:
        raise BenchError(f"model: {len(rounds)} rounds ended, {ROUNDS + 1} needed")
    t0, t1 = rounds[0], rounds[ROUNDS]
    spread_dbv, spread_hz = tone(time, vout, t0, t1)
    fixed_time, fixed_vout, _, _ = run_model(run, binary, parameters, "model_fixed", False, stop_ns)
    fixed_dbv, fixed_hz = tone(fixed_time, fixed_vout, t0, t1)
    print_figure("spread_window_us", (t1 - t0) * 1e6)
    print_figure("spread_tone_dbv", spread_dbv)
    print_figure("spread_tone_mhz", spread_hz * 1e-6)
    print_figure("fixed_tone_dbv", fixed_dbv)
    print_figure("fixed_tone_mhz", fixed_hz * 1e-6)
    print_figure("tone_reduction_db", measure.tone_reduction(fixed_dbv, spread_dbv))

    # RIPPLE AGAINST THE TRANSISTORS
    finish_spice(run, "regulation", regulation, ["regulation.txt"])
    waves = measure.read_wrdata(run / "regulation.txt")
    shift = aligned(first_rise(waves["time"], waves["v(xdut.pclk)"], p["vdd"]), first_model, BENCH_CLOCK)
    w0, w1 = RIPPLE_WINDOW
    transistor_mv = 1e3 * measure.peak_to_peak(waves["time"], waves["v(vout)"], w0, w1)
    model_mv = 1e3 * measure.peak_to_peak(time, vout, w0 - shift, w1 - shift)
    print_figure("model_shift_ns", shift * 1e9)
    print_figure("model_vout_mean_v", measure.mean(time, vout, w0 - shift, w1 - shift))
    print_figure("transistor_vout_mean_v", measure.mean(waves["time"], waves["v(vout)"], w0, w1))
    print_figure("model_ripple_mv", model_mv)
    print_figure("transistor_ripple_mv", transistor_mv)
    print_figure("ripple_error_pct", 100 * abs(model_mv - transistor_mv) / transistor_mv)
    print_figure("transistor_cpu_s", measure.cpu_seconds(run / "regulation.log"))
    print_figure("cpu_s", cpu_seconds())


def round_records(run):
    """Model records for the comparison with the transistors over one round, both clocks."""
    spice_init(run)
    p = block_parameters(run)
    p.update(vdd=float(os.environ["SIGNOFF_VDD"]), iload=ILOAD)
    print_parameters(p)
    parameters = {key: p[key] for key in MODEL_KEYS}
    binary = build_model(run)
    for name, spread in (("model_round_spread", True), ("model_round_fixed", False)):
        _, _, _, first = run_model(run, binary, parameters, name, spread, ROUND_WINDOW[1] * 1e9 + 2000)
        print_figure(f"{name}_first_pclk_ns", first * 1e9)
    print_figure("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--round", action="store_true", help="only the model records of one round, both clocks")
    arguments = parser.parse_args()
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        if arguments.round:
            round_records(run)
        else:
            bench(run, float(os.environ.get("SIGNOFF_TRANSISTORS", "1")) != 0)
    except (BenchError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
