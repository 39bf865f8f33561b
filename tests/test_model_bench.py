from pathlib import Path

import pytest

from benches.model_bench import ROOT, BenchError, aligned, capacitors, deck_includes, subcircuits

NETLIST = """* two blocks
.subckt pump_switches VDD VSS VOUT
X6 ct cb cap_cmim l=64.55u w=64.55u
X9 cb ct cap_cmim l=64.55u w=64.55u
X38 vdrv VSS cap_cmim l=0.163m w=32.6u
.ends
.subckt ota VG VDD
X26 zero VSS cap_cmim l=70u w=70u
.ends
"""


def test_capacitors_between_nodes_in_either_order():
    blocks = subcircuits(NETLIST)
    assert sorted(blocks) == ["ota", "pump_switches"]
    assert capacitors(blocks["pump_switches"], "CT", "cb") == ["cap_cmim l=64.55u w=64.55u"] * 2
    assert capacitors(blocks["ota"], "zero", "VSS") == ["cap_cmim l=70u w=70u"]


def test_capacitors_missing():
    with pytest.raises(BenchError):
        capacitors(subcircuits(NETLIST)["ota"], "VG", "VDD")


@pytest.mark.parametrize("reference, model, shift", [(300.7e-9, 375e-9, -75e-9), (375e-9, 300.7e-9, 75e-9),
                                                     (312.4e-9, 312.5e-9, 0.0)])
def test_aligned_in_whole_cycles(reference, model, shift):
    assert aligned(reference, model, 25e-9) == pytest.approx(shift, abs=1e-15)


# REGULATION DECK
def test_regulation_deck_includes_resolve_to_files(tmp_path):
    top = tmp_path / "top.spice"
    lines = deck_includes((ROOT / "benches" / "regulation.sp").read_text(), top)
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    # the top, the testbench parts and regulation's circuit, each by an absolute path
    assert includes[0] == str(top)
    assert str(ROOT / "benches" / "regulation_circuit.spice") in includes
    assert str(ROOT / "benches" / "tb_parts.spice") in includes
    assert all(Path(name).is_absolute() for name in includes)
    assert all(Path(name).is_file() for name in includes[1:])


def test_regulation_deck_refuses_an_unknown_include(tmp_path):
    with pytest.raises(BenchError, match="neither the top"):
        deck_includes("title\n.include other/parts.spice\n", tmp_path / "top.spice")
    with pytest.raises(BenchError, match="neither the top"):
        deck_includes("title\n.include benches/missing_file.spice\n", tmp_path / "top.spice")
    with pytest.raises(BenchError, match="not one file"):
        deck_includes("title\n.include\n", tmp_path / "top.spice")
