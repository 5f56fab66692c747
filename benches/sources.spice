* bench drive for the modulator pins: real source impedances and 1 ns edges
* the deck sets trst, refp_v and refn_v, and drives inp_s and inn_s
* supply and bias stay flat unless the deck starts them from vdd0 and ib0

.param per={1/2.048e6}
.param vdd0={vdd} ib0=10u tramp=10u
* clock cycles before CLK stays low, 0 for a free-running clock
.param clk_cycles=0

VDD vdd 0 pwl(0 {vdd0} {tramp} {vdd})
VRP refp_s 0 {refp_v}
VRN refn_s 0 {refn_v}
VCM vcm_s 0 0.9
VCMI vcmi_s 0 0.2
RRP refp_s refp 200
RRN refn_s refn 200
RCM vcm_s vcm 200
RCMI vcmi_s vcmi 200

IBIAS vdd ibias pwl(0 {ib0} {tramp} 10u)
RBIAS vdd ibias 1Meg

RIP inp_s inp 1k
RIN inn_s inn 1k

VCLK clk_s 0 pulse(0 {vdd} 0 1n 1n {per/2 - 1n} {per} {clk_cycles})
RCLK clk_s clk 50
* synchronous reset, falling 20 ns after a clock rise
VRST rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst + 1n} 0)
RRST rst_s rst 50
