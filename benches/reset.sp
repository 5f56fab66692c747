papmod reset: first integrator's summing nodes in the first phi2 after RST falls
.include sources.spice
* klu, as in the density bench
.options klu
.include $ROOT/blocks/dsm2.spice
.param refp_v=1.3 refn_v=0.5 trst={3*per + 20n}

* full-scale input, so the first transfer is the largest
VIP inp_s 0 1.3
VIN inn_s 0 0.5

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam vdd_c={vdd}
.csparam stop_c={trst + 2*per}
.save v(xdut.p2) v(rst) v(xdut.xint1.xp) v(xdut.xint1.xn) v(vcmi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_c 0 2n
let p2 = v(xdut.p2)
let rst = v(rst)
let xcm = (v(xdut.xint1.xp) + v(xdut.xint1.xn))/2
let vcmi = v(vcmi)
let vdd = 0*time + vdd_c
wrdata reset.dat p2 rst xcm vcmi vdd
rusage time
.endc
.end
