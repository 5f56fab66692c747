* bench drive for the modulator's supply, reference, input and reset pins: real source impedances
* the deck sets trst, refp_v and refn_v, and drives inp_s and inn_s
* the supply stays flat unless the deck starts it from vdd0

.include clock.spice
.param vdd0={vdd} tramp=10u

VDD vdd 0 pwl(0 {vdd0} {tramp} {vdd})
VRP refp_s 0 {refp_v}
VRN refn_s 0 {refn_v}
VCM vcm_s 0 0.9
VCMI vcmi_s 0 0.2
RRP refp_s refp 200
RRN refn_s refn 200
RCM vcm_s vcm 200
RCMI vcmi_s vcmi 200

RIP inp_s inp 1k
RIN inn_s inn 1k

* synchronous reset, falling 20 ns after a clock rise
VRST rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst + 1n} 0)
RRST rst_s rst 50
