papmod settling: first integrator, four running cycles, then -0.8 V against y = +1
.include sources.spice
* no klu: on int1's extraction with its reset in phase 2, klu held the step near 36 ps from the
* start and the run took over 30 minutes, where the default solver takes under two
.param refp_v=1.3 refn_v=0.5 trst={3*per + 20n}
* the clock stops low after the step cycle's phase 1, so its phase 2 lasts until the end of
* the record and the output is read where it has settled
* four running cycles read within 0.3 ns of eight at ss, 1.62 V, 125 C, extracted or alone
.param running=4 clk_cycles={running + 6}
.options reltol=1e-4

XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
XBIAS ibias ib1 ib2 ibc vdd 0 bias
.include settling_step.spice
.end
