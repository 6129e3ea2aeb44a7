# ----------------------------------------------------------------------------
# test_netlist.py    Loop-break probes
# ----------------------------------------------------------------------------

import pytest

from sasket.netlist import NetlistError, break_net, drivers, node_name

CELL = """\
.subckt cell VDD VSS OUT BIAS
XM1 OUT BIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XM2 BIAS A VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM3 A BIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
+ as=1p
.ends
.subckt top VDD VSS OUT
Xcell VDD VSS OUT NB cell
.ends
Xtop vdd 0 vout top
"""


def test_return_side_moves_to_inner_node():
    text = break_net(CELL, "cell", "BIAS", ["XM2"], "BIAS_LOOP", "return")
    assert "XM2 BIAS_LOOP A VSS VSS" in text
    assert "XM1 OUT BIAS VDD VDD" in text
    assert "Vloopprobe BIAS BIAS_LOOP dc 0 ac {loop_v}" in text
    assert "Iloopprobe 0 BIAS_LOOP dc 0 ac {loop_i}" in text
    assert text.index("Vloopprobe") < text.index(".ends")


def test_forward_side_orientation():
    text = break_net(CELL, "cell", "BIAS", ["XM1", "XM3"], "GATES", "forward")
    assert "Vloopprobe GATES BIAS" in text
    assert "Iloopprobe 0 BIAS" in text
    assert "XM3 A GATES VDD VDD" in text


@pytest.mark.parametrize("subckt, net, instances, side", [
    ("cell", "BIAS", ["XM9"], "return"),
    ("cell", "OUT", ["XM2"], "return"),
    ("nocell", "BIAS", ["XM2"], "return"),
    ("cell", "BIAS", ["XM2"], "sideways"),
])
def test_wrong_break_fails(subckt, net, instances, side):
    with pytest.raises(NetlistError):
        break_net(CELL, subckt, net, instances, "INNER", side)


def test_node_names_through_ports():
    chain = [("xtop", "top"), ("xcell", "cell")]
    assert node_name(CELL, chain, "A") == "xtop.xcell.a"
    assert node_name(CELL, chain, "BIAS") == "xtop.nb"
    assert node_name(CELL, chain, "VSS") == "0"
    assert node_name(CELL, chain, "OUT") == "vout"
    with pytest.raises(NetlistError):
        node_name(CELL, [("xtop", "top"), ("xgone", "cell")], "BIAS")


EXTRACTED = """\
.subckt core VDD VSS VBP A
X0 VDD VBP A VDD sg13_lv_pmos w=10u l=10u
X1 s7 x VBP VDD sg13_lv_pmos w=12u l=2u
X2 VBP d9 VSS VSS sg13_lv_nmos w=4u l=8u
X3 VBP cz VSS rppd l=30u w=1u b=4
X4 VBP VSS cparasitic C=60f
C0 VBP VSS 3.5f
.ends
"""


def test_drivers_by_role():
    assert drivers(EXTRACTED, "core", "vbp") == ["X1", "X2", "X3"]
    assert drivers(CELL, "cell", "BIAS") == ["XM2"]


def test_drivers_of_a_gate_only_net_fail():
    with pytest.raises(NetlistError):
        drivers(EXTRACTED, "core", "x")
    with pytest.raises(NetlistError):
        drivers(EXTRACTED, "nocore", "VBP")


def test_break_by_role_keeps_gates_and_wire_loads():
    text = break_net(EXTRACTED, "core", "VBP", drivers(EXTRACTED, "core", "VBP"), "VBP_AMP",
                     "return")
    assert "X0 VDD VBP A VDD" in text
    assert "X1 s7 x VBP_AMP VDD" in text
    assert "X3 VBP_AMP cz VSS rppd" in text
    assert "C0 VBP VSS 3.5f" in text
    assert "X4 VBP VSS cparasitic" in text
