papmod power: whole modulator at -6 dBFS, average over 100 cycles after 50
.include sources.spice
.include $ROOT/blocks/dsm2.spice
* With trtol=20 and 10 ns steps the integrator states of the modulator, int1 extracted, agree with
* the default trtol and 5 ns within 0.3 mV (v1) and 0.9 mV (v2) over 12 cycles at tt, in 51% of the time.
.options trtol=20
* klu, as in the density bench
.options klu
.param refp_v=1.3 refn_v=0.5 trst={3*per + 20n}
.param fin=16k

* -6 dBFS is 0.4 V peak differential
VIP inp_s 0 sin(0.9 0.2 {fin})
VIN inn_s 0 sin(0.9 -0.2 {fin})

XDUT inp inn refp refn vcm vcmi ibias clk rst bit vdd 0 dsm2
CBIT bit 0 20f

.csparam from_c={trst + 50*per}
.csparam to_c={trst + 150*per}
.csparam stop_c={trst + 150*per + 20n}
.save v(vdd) i(VDD) v(refp_s) i(VRP) v(refn_s) i(VRN) v(vcm_s) i(VCM) v(vcmi_s) i(VCMI)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_c 0 10n
let p_vdd = -v(vdd)*i(VDD)
let p_refp = -v(refp_s)*i(VRP)
let p_refn = -v(refn_s)*i(VRN)
let p_vcm = -v(vcm_s)*i(VCM)
let p_vcmi = -v(vcmi_s)*i(VCMI)
let t_from = 0*time + from_c
let t_to = 0*time + to_c
wrdata power.dat t_from t_to p_vdd p_refp p_refn p_vcm p_vcmi
rusage time
.endc
.end
