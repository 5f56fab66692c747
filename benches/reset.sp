papmod reset: summing nodes and Y through the first phi2 after the internal reset falls
.include sources.spice
* klu, as in the density bench
.options klu
.include $ROOT/blocks/dsm2.spice
* The analog leaves reset at the CLK fall at 3.5 periods (1709.0 ns). Its setup and hold let the pin
* fall from 5 ns after the fall before (1226.7 ns) to 5 ns before it (1704.0 ns), and the benches
* drive it 20 ns after a rise (1484.8 ns).
.param refp_v=1.3 refn_v=0.5 trst={3*per + 20n}

* full-scale input, so the first transfer is the largest
VIP inp_s 0 1.3
VIN inn_s 0 0.5

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam vdd_c={vdd}
.csparam stop_c={4*per + 30n}
.save v(clk) v(rst) v(xdut.rsti) v(xdut.p2) v(xdut.y) v(xdut.xint1.xp) v(xdut.xint1.xn) v(vcmi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 0.5 ns steps at most, so that a latch that fires in the release cycle is seen
tran 0.1n $&stop_c 0 0.5n
let clk = v(clk)
let rst = v(rst)
let rsti = v(xdut.rsti)
let p2 = v(xdut.p2)
let y = v(xdut.y)
let xcm = (v(xdut.xint1.xp) + v(xdut.xint1.xn))/2
let vcmi = v(vcmi)
let vdd = 0*time + vdd_c
wrdata reset.dat clk rst rsti p2 y xcm vcmi vdd
rusage time
.endc
.end
