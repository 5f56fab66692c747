.include $ROOT/blocks/wires.spice
* int2's sampling network as the load of int1's outputs, its summing nodes taken as vcmi
XLSP v1p lbp p1d p1db vdd 0 bsw
XLSN v1n lbn p1d p1db vdd 0 bsw
XLSH lbp lbn p2d p2db vdd 0 bsw
XLCP1 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XLCP2 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XLCN1 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XLCN2 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XLTP ltp vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTN ltn vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CLBP lbp 0 15f
CLBN lbn 0 15f
CLV1P v1p 0 20f
CLV1N v1n 0 20f
XWXLSP XLSP.bottom XLSP.gate 0 bsw_wires
XWXLSN XLSN.bottom XLSN.gate 0 bsw_wires
XWXLSH XLSH.bottom XLSH.gate 0 bsw_wires
* estimated wires of the ota and switches inside int1, while it is a schematic
XWINT1XOTA v1p v1n xint1.XOTA.OSP xint1.XOTA.OSN xint1.XOTA.FP xint1.XOTA.FN xint1.XOTA.S xint1.XOTA.CMC 0 ota_wires
XWINT1XOTASOP xint1.XOTA.XSOP.bottom xint1.XOTA.XSOP.gate 0 bsw_wires
XWINT1XOTASON xint1.XOTA.XSON.bottom xint1.XOTA.XSON.gate 0 bsw_wires
XWINT1XOTASVP xint1.XOTA.XSVP.bottom xint1.XOTA.XSVP.gate 0 bsw_wires
XWINT1XOTASVN xint1.XOTA.XSVN.bottom xint1.XOTA.XSVN.gate 0 bsw_wires
XWINT1XOTASRV xint1.XOTA.XSRV.bottom xint1.XOTA.XSRV.gate 0 bsw_wires
XWINT1XSIP xint1.XSIP.bottom xint1.XSIP.gate 0 bsw_wires
XWINT1XSIN xint1.XSIN.bottom xint1.XSIN.gate 0 bsw_wires
XWINT1XDACPXREFP xint1.XDACP.XREFP.bottom xint1.XDACP.XREFP.gate 0 bsw_wires
XWINT1XDACPXREFN xint1.XDACP.XREFN.bottom xint1.XDACP.XREFN.gate 0 bsw_wires
XWINT1XDACNXREFP xint1.XDACN.XREFP.bottom xint1.XDACN.XREFP.gate 0 bsw_wires
XWINT1XDACNXREFN xint1.XDACN.XREFN.bottom xint1.XDACN.XREFN.gate 0 bsw_wires
XWINT1XSOUT xint1.XSOUT.bottom xint1.XSOUT.gate 0 bsw_wires
