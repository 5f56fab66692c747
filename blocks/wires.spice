* estimated wire loads of the blocks that the drawn int1 holds
* Their own files are read by int1's lvs, which refuses ideal elements, so each schematic instance
* elsewhere gets its loads here, reached through hierarchical net names such as xota.fp.

.subckt bsw_wires bottom gate VSS
CBOTTOM bottom VSS 30f $ bottom plate of the 0.2 pF bootstrap capacitor
CGATE gate VSS 2f
.ends bsw_wires

.subckt ota_wires OUTP OUTN OSP OSN FP FN S CMC VSS
CBCP OUTP VSS 15f $ bottom plates of the sensing capacitors
CBCN OUTN VSS 15f
CBSP OSP VSS 30f $ bottom plates of the sampling capacitors
CBSN OSN VSS 30f
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
CWFP FP VSS 5f
CWFN FN VSS 5f
CWS S VSS 5f
CWC CMC VSS 3f
.ends ota_wires
