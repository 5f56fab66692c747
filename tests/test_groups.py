import pytest

from papmod import groups

MODELS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mn d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ delvto = {MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.ends sky130_fd_pr__nfet_01v8_lvt
"""

NETLIST = """.subckt int1 IB VDD VSS
X1 xota_fn xota_cmc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=14
X2 xota_s IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=18
X3 xota_dn IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=6
X4 xota_vbref IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=1
X5 xp OUTP sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
.ends int1
.subckt bias IBIAS IB1 VSS
XM11 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
.ends bias
"""


def test_models_gain_mask_and_shift_in_the_named_subcircuit_only():
    text = groups.patch_models(MODELS, ["sky130_fd_pr__nfet_01v8"])
    first, second = text.split(".ends sky130_fd_pr__nfet_01v8\n")
    assert "mult=1 mm=1 dvt=0" in first
    assert "MC_MM_SWITCH*mm*AGAUSS" in first
    assert "+dvt}" in first
    assert "mm" not in second and "dvt" not in second


@pytest.mark.parametrize("group, kept", [("sinks", "X1"), ("tail", "X2"), ("pmos_mirror", "X3"),
                                         ("reference", "X4"), ("capacitors", "X5"), ("bias", "XM11")])
def test_only_the_group_keeps_its_mismatch(group, kept):
    text, count = groups.mask_netlist(NETLIST, {group}, 0.002)
    assert count == 1
    for line in text.splitlines():
        if line.startswith("X"):
            name = line.split()[0]
            assert line.endswith(" mm=0") != (name == kept)
            assert ("dvt=0.002" in line) == (name == kept and group != "capacitors")
