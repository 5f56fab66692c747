papmod offset: first integrator drift with the input at common mode and both dac branches at vcm
.include sources.spice
* klu, as in the density bench
.options klu
VIP inp_s 0 {0.9 + vin/2}
VIN inn_s 0 {0.9 - vin/2}
.param vin=0 refp_v=0.9 refn_v=0.9
.param settle=3 cycles=8 trst={3*per + 20n}
* Reset leaves int1 at its operating point, so three cycles settle it. On eight mismatch samples
* of the extracted int1 at ff_hot this reads within 13 uV of ten settling and 32 drift cycles, in
* a third of the time. trtol stays at its default, because trtol=20 moved the same samples by up
* to 85 uV.
* default reltol: on one mismatch sample at tt, reltol 1e-3, 1e-4 and 1e-5 read within 40 uV
* of each other, far under the 0.5 mV row, and 1e-4 takes two and a half times as long

XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
XRST clk rst rsti vdd 0 rstsync
XBIAS ibias ib1 ib2 ibc vdd 0 bias
XINT1 inp inn v1p v1n refp refn vcm vcmi y yb rsti ib1 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
* next stage as load
.include int2_input.spice
* y held as the reset preset leaves it
VY y 0 0
VYB yb 0 {vdd}

.csparam vdd_c={vdd}
.csparam settle_c={settle}
.csparam cycles_c={cycles}
.csparam stop_c={trst + (settle + cycles + 1.5)*per}
.save v(clk) v(rsti) v(v1p) v(v1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_c 0 5n
let clk = v(clk)
let rsti = v(rsti)
let v1 = v(v1p) - v(v1n)
let vdd = 0*time + vdd_c
let settle = 0*time + settle_c
let cycles = 0*time + cycles_c
let ratio = 0*time + 0.25
wrdata offset.dat clk rsti v1 vdd settle cycles ratio
rusage time
.endc
.end
