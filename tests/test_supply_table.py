import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import supply_probe, supply_table_post
from benches.supply_table_post import WINDOW, routed_current_ua, run_load, supply_figures, write_table
from measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "supply"
PERIOD = 62.5e-9


# PROBED TOP
def test_probe_small_top():
    ports, elements, ammeters = supply_probe.probe((CASES / "top.spice").read_text(), "small")
    assert ports == ["VDD", "VSS", "VOUT", "VSENSE", "CLK"]
    assert ammeters == [
        "vam_xa_vdd VDD vdd_xa 0",
        "vam_xa_vout VOUT vout_xa 0",
        "vam_xb_vsense VSENSE vsense_xb 0",
        "vam_xc_vout VOUT vout_xc 0",
    ]
    assert elements[0] == "Xa vdd_xa VSS vout_xa CLK blocka"
    assert elements[2] == "Xc vout_xc VSS cap_cmim w=10u l=10u"
    assert "Rm MID VSS 1k" in elements and "Aclk [CLK] [clk_d] adc" in elements


def test_probe_refuses_two_terminals_on_one_net():
    text = (CASES / "top.spice").read_text()
    with pytest.raises(MeasureError, match="two terminals on VDD"):
        supply_probe.probe(text.replace("Rm MID", "Xd VDD VSS VDD blockd\nRm MID"), "small")


def test_probe_product_top():
    text = (ROOT / "cells" / "enkshapedpump.spice").read_text()
    probed = supply_probe.write_probed(text, "cells/enkshapedpump.spice", "xdut")
    names = [line.split()[0] for line in probed.splitlines() if line.startswith("vam_")]
    assert sorted(names) == sorted([
        "vam_xsu_vout", "vam_xsu_vdd", "vam_xota_vdd", "vam_xdiv_vsense", "vam_xgd_vout", "vam_xgd_vdd",
        "vam_xps_vdd", "vam_xps_vout", "vam_xco_vout", "vam_xss_vdd", "vam_xwv_vout", "vam_xws_vsense"])
    assert ".subckt enkshapedpump VDD VSS VOUT VSENSE VREF CLK EN SPREAD" in probed
    assert "i(v.xdut.vam_xps_vout)" in probed

    # Every instance keeps its node count, and no instance is left on a supply net
    _, body = supply_probe.top_body(text)
    _, elements, _ = supply_probe.probe(text)
    for before, after in zip(body, elements):
        assert len(before.split()) == len(after.split())
        if after[0] in "xX":
            assert not {"vdd", "vout", "vsense"} & {word.lower() for word in supply_probe.instance_nodes(after.split())}


@pytest.mark.parametrize("change, message", [
    (("Rm MID VSS 1k", "Rm VDD VSS 1k"), "not an instance"),
    (("Aclk [CLK]", "Aclk [VOUT]"), "code model"),
    ((".ends small", ""), "no .ends"),
    ((".subckt small VDD", ".subckt other VDD"), "no subcircuit small"),
    (("VSENSE CLK\n", "CLK\n"), "no port vsense"),
])
def test_probe_garbled_top(change, message):
    text = (CASES / "top.spice").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        supply_probe.probe(text, "small")


def test_probe_command_fails_on_missing_top(tmp_path):
    result = subprocess.run([sys.executable, "benches/supply_probe.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# BLOCK CURRENTS
DRAWN = {  # uA, positive into the block
    "xsu_vdd": 20.0, "xsu_vout": 5.0, "xota_vdd": 12.0, "xdiv_vsense": 2.5, "xgd_vdd": 9.0, "xgd_vout": 3.0,
    "xps_vdd": 300.0, "xss_vdd": 0.5, "xco_vout": 0.0, "xwv_vout": 0.1, "xws_vsense": 0.0,
}
LOAD = 100.0


def record(drawn=DRAWN, extra_vdd=0.0, extra_vout=0.0):
    """Pump-like currents: the switches' VDD current and Cout's swing at the pump period, the rest steady."""
    time = np.arange(0, 24.1e-6 + 1e-12, PERIOD / 20)
    swing = np.sin(2 * np.pi * time / PERIOD)
    waves = {"time": time}
    for name, value in drawn.items():
        wave = value * (1 + swing) if name == "xps_vdd" else np.full(time.size, value)
        if name == "xco_vout":
            wave = wave + 50 * swing
        waves[f"v.xdut.vam_{name}#branch"] = wave * 1e-6
    delivered = sum(value for name, value in drawn.items() if not name.endswith("vdd")) + LOAD
    waves["v.xdut.vam_xps_vout#branch"] = np.full(time.size, -(delivered + extra_vout) * 1e-6)
    source = sum(value for name, value in drawn.items() if name.endswith("vdd")) + extra_vdd
    waves["vdd#branch"] = np.full(time.size, -source * 1e-6)
    waves["vload#branch"] = np.full(time.size, LOAD * 1e-6)
    waves["vout"] = 1.8 + 100 * time
    return waves


def test_figures_known_answer():
    figures = supply_figures(record(), *WINDOW)
    assert figures["startup_vdd_ua"] == pytest.approx(20.0)
    assert figures["startup_vout_ua"] == pytest.approx(5.0)
    assert figures["pump_switches_vdd_ua"] == pytest.approx(300.0, abs=1e-3)
    assert figures["divider_vout_ua"] == pytest.approx(2.5)
    assert figures["wires_vout_ua"] == pytest.approx(0.1)
    assert figures["cout_vout_ua"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pump_switches_delivered_ua"] == pytest.approx(110.6)
    assert figures["blocks_vdd_ua"] == pytest.approx(341.5, abs=1e-3)
    assert figures["vdd_source_ua"] == pytest.approx(341.5)
    assert figures["macro_vdd_ua"] == pytest.approx(341.5)
    assert figures["iload_ua"] == pytest.approx(100.0)
    assert figures["blocks_vout_ua"] == pytest.approx(10.6, abs=1e-3)
    assert figures["vout_change_mv"] == pytest.approx(1.6)
    assert abs(figures["vdd_mismatch_ua"]) < 1e-3 and abs(figures["vout_mismatch_ua"]) < 1e-3


@pytest.mark.parametrize("extra", [0.8, -0.8])
def test_figures_fail_on_vdd_mismatch(extra):
    with pytest.raises(MeasureError, match="vdd_mismatch_ua"):
        supply_figures(record(extra_vdd=extra), *WINDOW)
    assert supply_figures(record(extra_vdd=extra / 2), *WINDOW)["vdd_mismatch_ua"] == pytest.approx(-extra / 2)


@pytest.mark.parametrize("extra", [0.8, -0.8])
def test_figures_fail_on_vout_mismatch(extra):
    with pytest.raises(MeasureError, match="vout_mismatch_ua"):
        supply_figures(record(extra_vout=extra), *WINDOW)


def test_figures_missing_or_unknown_ammeter():
    waves = record()
    del waves["v.xdut.vam_xss_vdd#branch"]
    with pytest.raises(MeasureError, match="shaper_supply on VDD"):
        supply_figures(waves, *WINDOW)
    waves = record()
    waves["v.xdut.vam_xnew_vdd#branch"] = np.full(waves["time"].size, 2e-6)
    with pytest.raises(MeasureError, match="xnew"):
        supply_figures(waves, *WINDOW)
    waves = record()
    waves["v.xdut.vam_xsu#branch"] = waves.pop("v.xdut.vam_xsu_vdd#branch")
    with pytest.raises(MeasureError, match="not named"):
        supply_figures(waves, *WINDOW)


def test_figures_refuse_an_absorbing_source():
    waves = record()
    waves["vdd#branch"] = -waves["vdd#branch"]
    with pytest.raises(MeasureError, match="absorbs"):
        supply_figures(waves, *WINDOW)


def test_post_fails_without_record(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        supply_table_post.post(tmp_path)


# TABLE
FIGURES = {
    "startup_vdd_ua": 20.0, "startup_vout_ua": 5.0, "ota_vdd_ua": 12.0, "divider_vout_ua": 2.5, "gate_driver_vdd_ua": 9.0,
    "gate_driver_vout_ua": 3.0, "pump_switches_vdd_ua": 300.0, "pump_switches_delivered_ua": 110.6,
    "shaper_supply_vdd_ua": 0.5, "cout_vout_ua": 0.004, "wires_vout_ua": 0.1,
    "vdd_source_ua": 341.5, "macro_vdd_ua": 341.5, "blocks_vdd_ua": 341.5, "blocks_vout_ua": 10.6, "vdd_mismatch_ua": 0.0, "iload_ua": 100.0,
    "vout_drawn_ua": 110.604, "vout_change_mv": -3.0, "vout_mismatch_ua": -0.004, "shaper_iop_ua": 27.136, "iin_ua": 368.636,
}


def write_runs(spec, loads=((0.0, "tt_iload_0.0"), (1e-4, "tt_iload_0.0001")), scale=None):
    for load, name in loads:
        folder = spec / "supply_table" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text((CASES / "run.sp").read_text().replace("ILOAD", repr(load)))
        (folder / "cells.spice").write_text((CASES / "cells.spice").read_text())
        figures = {name: value * (2 if scale and load and name != "shaper_iop_ua" else 1) for name, value in FIGURES.items()}
        (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return spec


def test_table_known_answer(tmp_path):
    spec = write_runs(tmp_path / "spec", scale=True)
    text = write_table(spec, tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000", tmp_path / "no_flow")
    assert text.splitlines()[0] == ".. Generated by make supply-table with benches/supply_table_post.py. Do not edit."
    assert (tmp_path / "table.rst").read_text() == text
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ")}
    assert list(rows)[0] == "Block (uA)"
    assert rows["Block (uA)"] == ["VDD, no load", "VOUT, no load", "VDD, 100 uA", "VOUT, 100 uA"]
    assert rows["startup"] == ["20.00", "5.00", "40.00", "10.00"]
    assert rows["pump_switches"] == ["300.00", "", "600.00", ""]
    assert rows["Delivered by pump_switches into VOUT"] == ["", "110.60", "", "221.20"]
    assert rows["Measured at VDD, the macro alone (regulation's analog_iin_ua)"] == ["341.50", "", "683.00", ""]
    assert rows["Sum of the blocks"] == ["341.50", "10.60", "683.00", "21.20"]
    assert rows["VDD source and the shaper (regulation's iin_ua)"] == ["368.64", "", "737.27", ""]
    assert "Testbench threshold references" not in rows
    assert "27.136 uA" in text and "routed figure is not given" in text
    assert ("With no load, Cout's row reads 0.00 uA, while VOUT changed by -3.00 mV over the window, which on 300 pF "
            "is a mean of -0.06 uA.") in text
    assert "With 100 uA, Cout's row reads 0.01 uA, while VOUT changed by -6.00 mV" in text
    assert "is a mean of -0.11 uA." in text
    assert text.splitlines()[-1] == ("The runs were made on 2026-12-25 from commit 0000000 at corner tt (1.2 V, 25 C), "
                                     "with ota, pump_switches extracted and the other blocks schematic.")


def test_table_routed_figure(tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "command.log").write_text("iop_routed_ua = 31.806\niop_unrouted_ua = 27.136\n")
    text = write_table(write_runs(tmp_path / "spec"), tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000", flow)
    assert "31.806 uA for the routed block" in text
    assert routed_current_ua(tmp_path / "elsewhere") is None
    (flow / "command.log").write_text("iop_routed_ua = many\n")
    with pytest.raises(MeasureError, match="not a number"):
        routed_current_ua(flow)


def test_table_garbled_runs(tmp_path):
    with pytest.raises(MeasureError, match="no run folders"):
        write_table(tmp_path, tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000")

    spec = write_runs(tmp_path / "twice", loads=((1e-4, "a"), (1e-4, "b")))
    with pytest.raises(MeasureError, match="same load"):
        write_table(spec, tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000", tmp_path)

    spec = write_runs(tmp_path / "garbled")
    log = spec / "supply_table" / "tt_iload_0.0" / "post.log"
    log.write_text(log.read_text().replace("macro_vdd_ua = 341.5", "macro_vdd_ua = 341.5 uA"))
    with pytest.raises(MeasureError, match="macro_vdd_ua"):
        write_table(spec, tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000", tmp_path)
    log.unlink()
    with pytest.raises(MeasureError, match="post.log"):
        write_table(spec, tmp_path / "table.rst", "make supply-table", "on 2026-12-25 from commit 0000000", tmp_path)
    assert not (tmp_path / "table.rst").exists()


def test_run_load(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text((CASES / "run.sp").read_text().replace("ILOAD", "0.0001"))
    assert run_load(tmp_path) == pytest.approx(1e-4)
    deck.write_text((CASES / "run.sp").read_text().replace("ILOAD", "heavy"))
    with pytest.raises(MeasureError, match="not a number"):
        run_load(tmp_path)
    deck.write_text("* run at tt, 1.2 V, 25 C\n")
    with pytest.raises(MeasureError, match="no .param iload"):
        run_load(tmp_path)
