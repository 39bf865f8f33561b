import pytest

from layout.merge_fingers import NetlistError, merge

NETLIST = """* cell, extracted by Magic
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.2u pre_layout=0
X4 Y VSS cap_cmim l=5u w=5u
Cw0 A Y 1e-16
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_two_fingers_become_one_device_with_their_areas_summed():
    found = devices(merge(NETLIST))
    nmos = [d for d in found if d[5] == "sg13_lv_nmos" and "l=0.13u" in d]
    assert len(nmos) == 1
    device = nmos[0]
    assert device[1:5] == ["VSS", "A", "Y", "VSS"]
    assert "w=2u" in device and "ng=2" in device
    # X0 runs Y to VSS, so its source and drain areas swap to join X1: as = 0.2 + 0.7, ad = 0.3 + 0.5
    assert "as=0.9p" in device and "ad=0.8p" in device
    assert "ps=9u" in device and "pd=8u" in device


def test_other_gate_or_length_stays_apart_and_the_rest_is_kept():
    text = merge(NETLIST)
    found = devices(text)
    assert len(found) == 4
    assert any(d[5] == "sg13_lv_pmos" and "ng=1" in d and "w=2u" in d for d in found)
    assert any("l=0.2u" in d and "ng=1" in d for d in found)
    assert "X4 Y VSS cap_cmim l=5u w=5u" in text and "Cw0 A Y 1e-16" in text
    assert text.splitlines()[1] == ".subckt cell A B Y VDD VSS" and text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(" as=0.7p", ""), "without as"),
    (lambda t: t.replace("w=2u l=0.13u", "w=2x l=0.13u"), "not a number"),
    (lambda t: t.replace(".ends cell\n", ""), "exactly one"),
    (lambda t: t.replace("X2 Y B VDD VDD", "X2 Y B VDD"), "unreadable"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        merge(change(NETLIST))
