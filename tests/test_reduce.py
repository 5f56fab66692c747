import pytest

from papmod.reduce import reduce_netlist

NETLIST = """* int1, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 A VDD B VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 A VSS 1.5f
.ends
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if "fet_" in line]


def test_fingers_merge_with_their_count():
    lines = transistors(reduce_netlist(NETLIST))
    merged = [fields for fields in lines if "w=1" in fields and "sky130_fd_pr__nfet_01v8" in fields]
    assert len(merged) == 1
    assert "m=3" in merged[0] and "mult=3" in merged[0]
    assert "ad=0.241667" in merged[0]


def test_other_width_and_other_gate_stay_apart():
    lines = transistors(reduce_netlist(NETLIST))
    assert len(lines) == 3
    assert any("w=2" in fields and "m=1" in fields for fields in lines)
    assert any(fields[2] == "VDD" and fields[1] == "A" for fields in lines)


def test_dummy_with_one_net_is_dropped():
    assert not any(fields[1:5] == ["VDD"] * 4 for fields in transistors(reduce_netlist(NETLIST)))


def test_capacitors_and_subcircuit_lines_kept():
    text = reduce_netlist(NETLIST)
    assert "C0 A VSS 1.5f" in text and text.count(".subckt") == 1 and ".ends" in text


def test_already_multiplied_fails():
    with pytest.raises(ValueError):
        reduce_netlist(NETLIST.replace("w=2 l=0.15", "w=2 l=0.15 m=2"))


def test_missing_length_fails():
    with pytest.raises(KeyError):
        reduce_netlist(NETLIST.replace("w=2 l=0.15", "w=2"))
