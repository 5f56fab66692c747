papmod overload: the modulator beyond full scale, then back inside it
.include sources.spice
.include $ROOT/blocks/dsm2.spice
.options trtol=20
.options klu
* 1.1 times full scale for 100 cycles, then 0.4 V for 300
.param vover=0.88 vin=0.4 refp_v=1.3 refn_v=0.5
.param over=100 cycles=400 trst={3*per + 20n} tback={trst + (over + 0.5)*per}

VIP inp_s 0 pwl(0 {0.9 + vover/2} {tback} {0.9 + vover/2} {tback + 1n} {0.9 + vin/2})
VIN inn_s 0 pwl(0 {0.9 - vover/2} {tback} {0.9 - vover/2} {tback + 1n} {0.9 - vin/2})

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam vin_c={vin}
.csparam vover_c={vover}
.csparam vref_c={refp_v - refn_v}
.csparam over_c={over}
.csparam cycles_c={cycles}
.csparam vdd_c={vdd}
.csparam stop_c={trst + (cycles + 1.5)*per}
.save v(clk) v(xdut.rsti) v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_c 0 10n
let clk = v(clk)
let rsti = v(xdut.rsti)
let bit = v(bit)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let vin = 0*time + vin_c
let vover = 0*time + vover_c
let vref = 0*time + vref_c
let vdd = 0*time + vdd_c
let over = 0*time + over_c
let cycles = 0*time + cycles_c
wrdata overload.dat clk rsti bit v1 v2 vin vover vref vdd over cycles
rusage time
.endc
.end
