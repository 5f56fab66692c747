* int1's step: running cycles, then -0.8 V against y = +1, read to the end of a long phase 2
* the deck gives per, trst, running (even), the phases, ib1 and the pin drive
.param tstep={(5 + running)*per} long_phase=1.2u

* input steps to -0.8 V during phi2 of the cycle before the step
VIP inp_s 0 pwl(0 0.9 {tstep - per/2} 0.9 {tstep - per/2 + 1n} 0.5)
VIN inn_s 0 pwl(0 0.9 {tstep - per/2} 0.9 {tstep - per/2 + 1n} 1.3)

* y alternates over the running cycles, ending at v1 near zero, then +1 for the step
VYA y_a 0 pulse(0 {vdd} {4*per + 20n} 1n 1n {per - 1n} {2*per} {running/2})
VYS y_s y_a pwl(0 0 {(4 + running)*per + 20n} 0 {(4 + running)*per + 21n} {vdd})
VYBA yb_a 0 pulse({vdd} 0 {4*per + 20n} 1n 1n {per - 1n} {2*per} {running/2})
VYBS yb_s yb_a pwl(0 0 {(4 + running)*per + 20n} 0 {(4 + running)*per + 21n} {-vdd})
RY y_s y 50
RYB yb_s yb 50

XINT1 inp inn v1p v1n refp refn vcm vcmi y yb rst ib1 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
* next stage as load
.include int2_input.spice

.csparam vdd_c={vdd}
.csparam tstep_c={tstep + 3*per/4}
.csparam stop_c={tstep + per/2 + long_phase}
.save v(p1) v(p2) v(v1p) v(v1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop_c 0 1n
let p1 = v(p1)
let p2 = v(p2)
let v1 = v(v1p) - v(v1n)
let ustep = 0*time - 1.6
let tstep = 0*time + tstep_c
let vdd = 0*time + vdd_c
wrdata settle.dat p1 p2 v1 ustep tstep vdd
rusage time
.endc
