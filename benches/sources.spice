* bench drive for the modulator pins: the pins of pins.spice, the bias current and the clock
* with 1 ns edges; the bias current stays flat unless the deck starts it from ib0
.include pins.spice

.param ib0=10u
* clock cycles before CLK stays low, 0 for a free-running clock
.param clk_cycles=0

IBIAS vdd ibias pwl(0 {ib0} {tramp} 10u)
RBIAS vdd ibias 1Meg

VCLK clk_s 0 pulse(0 {vdd} 0 1n 1n {per/2 - 1n} {per} {clk_cycles})
RCLK clk_s clk 50
