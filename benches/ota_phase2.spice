* int1's ota held in phase 2 with its load, supplies and bias, for the ota and noise benches

.subckt unit2p top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends unit2p

* int1 in phase 2, seen from one output
* the plate that faced the ota input ends on 0.6 pF, the gate capacitance of one input device
.subckt phase2 out x n vcmi ref
XCI1A x out unit2p
XCI1B x out unit2p
XCI1C x out unit2p
XCI1D x out unit2p
XC4 n x unit2p
XCS1 x ref unit2p
XC3 vcmi out unit2p
* capacitance to ground of int1's extraction (make extract), the ota's own part left out
* x joins the summing node, the C4 plate and the Cs1 top plate in phase 2
CBO out 0 200f
CBX x 0 259f
CBN n 0 71f
CIN n vcmi 0.6p
RX x vcmi 1g
RN n vcmi 1g
.ends phase2

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcms 0 0.9
Rcm vcms vcm 200
Vcmi vcmis 0 0.2
Rcmi vcmis vcmi 200
Vrefp refps 0 1.3
Rrefp refps refp 200
Ibias 0 ibias 10u
Rbias ibias 0 1meg

* phase 2 held
Vp1 p1s 0 0
Rp1 p1s p1 50
Vp1b p1bs 0 {vdd}
Rp1b p1bs p1b 50
Vp2 p2s 0 {vdd}
Rp2 p2s p2 50
Vp2b p2bs 0 0
Rp2b p2bs p2b 50

* other bias outputs to their own supply
Vaux vaux 0 {vdd}
Rib2 vaux ib2 80k
Ribc vaux ibc 160k

* the ota and its wires, loads left to the deck
Xbias ibias ib1 ib2 ibc vdd 0 bias
Xota inp inn outp outn vcm ib1 p1 p1b p2 p2b 0 vdd vdd 0 ota
.include $ROOT/blocks/wires.spice
XWxota inp inn outp outn xota.osp xota.osn xota.fp xota.fn xota.s xota.cmc 0 ota_wires
XWxotasop xota.xsop.bottom xota.xsop.gate 0 bsw_wires
XWxotason xota.xson.bottom xota.xson.gate 0 bsw_wires
XWxotasvp xota.xsvp.bottom xota.xsvp.gate 0 bsw_wires
XWxotasvn xota.xsvn.bottom xota.xsvn.gate 0 bsw_wires
XWxotasrv xota.xsrv.bottom xota.xsrv.gate 0 bsw_wires

* common-mode servo standing in for the cmfb at dc
* the sc cmfb node has no dc path, so the servo reaches it through an inductor that is open in every analysis.
Eocm ocm 0 vol='(v(outp)+v(outn))/2'
Gcm 0 cms ocm vcm 1u
Rcms cms 0 1e9
Ccms cms 0 1
Lcms cms xota.cmc 1e12
