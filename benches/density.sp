papmod density: whole modulator, 400 cycles from reset at a DC input
.include sources.spice
VIP inp_s 0 {0.9 + vin/2}
VIN inn_s 0 {0.9 - vin/2}
.include $ROOT/blocks/dsm2.spice
* With trtol=20 and 10 ns steps the integrator states of the modulator, int1 extracted, agree with
* the default trtol and 5 ns within 0.3 mV (v1) and 0.9 mV (v2) over 12 cycles at tt, in 51% of the time.
.options trtol=20
* klu ran 12 modulator cycles at tt in 18 s, the default solver in 25 s
.options klu
.param vin=0.4 refp_v=1.3 refn_v=0.5
.param cycles=400 trst={3*per + 20n}

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam vin_c={vin}
.csparam vref_c={refp_v - refn_v}
.csparam cycles_c={cycles}
.csparam vdd_c={vdd}
.csparam stop_c={trst + (cycles + 1.5)*per}
.save v(clk) v(xdut.rsti) v(bit)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_c 0 10n
let clk = v(clk)
let rsti = v(xdut.rsti)
let bit = v(bit)
let vin = 0*time + vin_c
let vref = 0*time + vref_c
let vdd = 0*time + vdd_c
let cycles = 0*time + cycles_c
wrdata density.dat clk rsti bit vin vref vdd cycles
rusage time
.endc
.end
