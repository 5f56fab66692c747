* int1's ota held in phase 2 with its load, supplies and bias, for the ota and noise benches

.include $ROOT/blocks/wires.spice
.include int1_loads.spice

* int1 in phase 2 with ideal switches, which join a and t to the summing node x, h to vcmi and b to
* the reference
* the plate that faced the ota input ends on 0.6 pF, the gate capacitance of one input device
.subckt phase2 out x n vcmi ref
XINT1 out x n x x ref vcmi int1_phase2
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
Xota inp inn outp outn vcm ib1 p1 p1b p2 p2b 0 vdd vdd 0 ota_wired

* common-mode servo standing in for the cmfb at dc
* the sc cmfb node has no dc path, so the servo reaches it through an inductor that is open in every analysis.
Eocm ocm 0 vol='(v(outp)+v(outn))/2'
Gcm 0 cms ocm vcm 1u
Rcms cms 0 1e9
Ccms cms 0 1
Lcms cms xota.xota.cmc 1e12
