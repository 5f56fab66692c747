papmod startup: whole modulator, supply and bias ramp over 10 us with the clock running
.include sources.spice
.include $ROOT/blocks/dsm2.spice
* With trtol=20 and 10 ns steps the integrator states of the modulator, int1 extracted, agree with
* the default trtol and 5 ns within 0.3 mV (v1) and 0.9 mV (v2) over 12 cycles at tt, in 51% of the time.
.options trtol=20
* klu, as in the density bench
.options klu
.param vdd0=0 ib0=0 tramp=10u
.param refp_v=1.3 refn_v=0.5
* RST falls 1 ns after the start, before the supply is up, so the common-mode loops start on their own
.param trst=0

VIP inp_s 0 0.9
VIN inn_s 0 0.9

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam check_c={tramp + 50u}
.csparam per_c={per}
.csparam stop_c={tramp + 50u + 20n}
.save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm_s)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_c 0 10n
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2
let vcm = v(vcm_s)
let t_check = 0*time + check_c
let period = 0*time + per_c
wrdata startup.dat cm1 cm2 vcm t_check period
rusage time
.endc
.end
