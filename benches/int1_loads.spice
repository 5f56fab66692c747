* int1 seen from one output of its ota, for the ota, noise and stability benches, which also include
* blocks/wires.spice
* Each capacitance to ground is that of the same net in int1's extraction (make extract), the
* ota's own part left out.
.include capacitors.spice

* ci1, c3 and c4, the same in both phases
* n is the ota input, x the summing node, a and h the far plates of c4 and c3
.subckt int1_loop out x n a h
XCI x out cap8p
XC4 n a cap2p
XC3 h out cap2p
CBO out 0 200f
CBA a 0 84f
CWN n 0 71f
CWX x 0 101f
.ends int1_loop

* phase 1, c3 closing the loop while cs1 samples the input elsewhere
.subckt int1_phase1 out x n a h
XLOOP out x n a h int1_loop
CWH h 0 68f
.ends int1_phase1

* phase 2, cs1 from the summing node to its bottom plate b
.subckt int1_phase2 out x n a t b h
XLOOP out x n a h int1_loop
XCS t b cap2p
CWT t 0 74f
.ends int1_phase2

* dac on the bottom plate of cs1, for benches that model the reference gates
.subckt int1_dac b refp refn y yb vdd
XDAC b refp refn y yb vdd vdd 0 dac_wired
CBB b 0 83f
.ends int1_dac
