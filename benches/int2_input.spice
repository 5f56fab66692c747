.include $ROOT/blocks/wires.spice
.include capacitors.spice
* int2's sampling network as the load of int1's outputs, its summing nodes taken as vcmi
XLSP v1p lbp p1d p1db vdd 0 bsw
XLSN v1n lbn p1d p1db vdd 0 bsw
XLSH lbp lbn p2d p2db vdd 0 bsw
XLCP1 ltp lbp cap250f
XLCP2 ltp lbp cap250f
XLCN1 ltn lbn cap250f
XLCN2 ltn lbn cap250f
XLTP ltp vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTN ltn vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plates at int1's extracted 10 fF a 0.5 pF unit, with their wires
CLBP lbp 0 15f
CLBN lbn 0 15f
CLV1P v1p 0 20f
CLV1N v1n 0 20f
XWXLSP XLSP.bottom XLSP.gate 0 bsw_wires
XWXLSN XLSN.bottom XLSN.gate 0 bsw_wires
XWXLSH XLSH.bottom XLSH.gate 0 bsw_wires
