* estimated wire loads of the blocks that the drawn int1 holds
* Their own files are read by int1's lvs, which refuses ideal elements, so each schematic instance
* elsewhere gets its loads here, reached through hierarchical net names such as xota.fp.
* Each value is the capacitance of the same net in int1's extraction (make extract), to every other
* net except the far plate of its own capacitor, averaged over the instances in int1.

.subckt bsw_wires bottom gate VSS
CBOTTOM bottom VSS 14f $ bottom plate of the 0.2 pF bootstrap capacitor and its wire
CGATE gate VSS 10f
.ends bsw_wires

.subckt ota_wires INP INN OUTP OUTN OSP OSN FP FN S CMC VSS
CWIP INP VSS 52f
CWIN INN VSS 52f
CWOP OUTP VSS 49f $ sensing capacitor plates, output bsw and wires inside the ota
CWON OUTN VSS 49f
CBSP OSP VSS 17f $ sampling capacitor bottom plates
CBSN OSN VSS 17f
CWFP FP VSS 88f $ half of it to the common source
CWFN FN VSS 88f
CWS S VSS 191f $ two thirds of it the input pair's own well
CWC CMC VSS 61f
.ends ota_wires
