* estimated wire loads of the blocks that the drawn int1 holds
* Their own files are read by int1's lvs, which refuses ideal elements, so the loads are added here
* through hierarchical net names such as xota.fp. An ota or dac outside int1 is placed as ota_wired
* or dac_wired, and each bsw gets its own bsw_wires.
* Each value is the capacitance of the same net in int1's extraction (make extract), to every other
* net except the far plate of its own capacitor, averaged over the instances in int1.

.subckt bsw_wires bottom gate VSS
CBOTTOM bottom VSS 14f $ bottom plate of the 0.2 pF bootstrap capacitor and its wire
CGATE gate VSS 10f
.ends bsw_wires

* ota with the wires of its own nets and of its five bsw
.subckt ota_wired INP INN OUTP OUTN VCM IB P1 P1B P2 P2B RST RSTB VDD VSS
XOTA INP INN OUTP OUTN VCM IB P1 P1B P2 P2B RST RSTB VDD VSS ota
CWIP INP VSS 52f
CWIN INN VSS 52f
CWOP OUTP VSS 49f $ sensing capacitor plates, output bsw and wires inside the ota
CWON OUTN VSS 49f
CBSP XOTA.OSP VSS 17f $ sampling capacitor bottom plates
CBSN XOTA.OSN VSS 17f
CWFP XOTA.FP VSS 88f $ half of it to the common source
CWFN XOTA.FN VSS 88f
CWS XOTA.S VSS 197f $ two thirds of it the input pair's own well
CWC XOTA.CMC VSS 52f
XWSOP XOTA.XSOP.bottom XOTA.XSOP.gate VSS bsw_wires
XWSON XOTA.XSON.bottom XOTA.XSON.gate VSS bsw_wires
XWSVP XOTA.XSVP.bottom XOTA.XSVP.gate VSS bsw_wires
XWSVN XOTA.XSVN.bottom XOTA.XSVN.gate VSS bsw_wires
XWSRV XOTA.XSRV.bottom XOTA.XSRV.gate VSS bsw_wires
.ends ota_wired

* dac with the wires of its two reference gates
.subckt dac_wired OUT REFP REFN Y YB P2D VDD VSS
XDAC OUT REFP REFN Y YB P2D VDD VSS dac
XWREFP XDAC.XREFP.bottom XDAC.XREFP.gate VSS bsw_wires
XWREFN XDAC.XREFN.bottom XDAC.XREFN.gate VSS bsw_wires
.ends dac_wired
