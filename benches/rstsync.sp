rstsync setup and hold of the RST pin against the CLK fall, by bisection
* setup and hold do not depend on the clock period, and a 50 ns clock of its own keeps fine
* steps cheap
.param tclk=50n

* the pin's edge, in its 50% time after the second CLK fall, and its direction
.param shift=0 rising=1
.param before={vdd*(1 - rising)} after={vdd*rising}
VRESET reset_s 0 pwl(0 {before} {1.5*tclk + shift} {before} {1.5*tclk + shift + 1n} {after})
RRESET reset_s reset 50

VCLK clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_s clk 50

Vsupply vdd 0 {vdd}
XDUT clk reset rsti vdd 0 rstsync
* gates of the reset devices in int1, int2 and the comparator, and the net across the modulator
CRSTI rsti 0 60f

.csparam tclk_c={tclk}
.csparam supply={vdd}

* An edge is taken at the second CLK fall when the output is within 10% of its new level 5 ns
* after that fall. An edge is left to the next fall when the output stays within 10% of its old
* level for 20 ns after it. Each limit is bisected to 10 ps. The step is 21 ps and not 20 ps, because
* uniform steps that reach a source corner exactly in rounding stopped runs with a vanishing step.
.control
set num_threads=1
save v(clk) v(rsti)
let fall = 1.5*tclk_c + 0.5e-9
let settle_at = fall + 5e-9
let stop_at = fall + 20e-9
let after_first = 0.5*tclk_c + 20e-9
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* setup: latest edge before the fall that is taken, rising and falling
let setup = 0
let direction = 0
while direction le 1
  let early = -10e-9
  let late = 5e-9
  while late - early gt 10e-12
    let middle = (early + late)/2
    alterparam shift = $&middle
    alterparam rising = $&direction
    reset
    tran 10p $&stop_at 0 21p
    meas tran level find v(rsti) at=settle_at
    let taken = level lt low
    if direction eq 1
      let taken = level gt high
    end
    if taken
      let early = middle
    else
      let late = middle
    end
    destroy all
  end
  if -early gt setup
    let setup = -early
  end
  let direction = direction + 1
end

* hold: earliest edge after the fall that is left to the next one, rising and falling
let hold = -1
let direction = 0
while direction le 1
  let early = -5e-9
  let late = 10e-9
  while late - early gt 10e-12
    let middle = (early + late)/2
    alterparam shift = $&middle
    alterparam rising = $&direction
    reset
    tran 10p $&stop_at 0 21p
    meas tran lowest min v(rsti) from=after_first to=stop_at
    meas tran highest max v(rsti) from=after_first to=stop_at
    let kept = lowest gt high
    if direction eq 1
      let kept = highest lt low
    end
    if kept
      let late = middle
    else
      let early = middle
    end
    destroy all
  end
  if late gt hold
    let hold = late
  end
  let direction = direction + 1
end

* delay from the CLK fall to the output, both directions, with the edge 20 ns ahead
let delay = 0
let direction = 0
while direction le 1
  alterparam shift = -20e-9
  alterparam rising = $&direction
  reset
  tran 10p $&stop_at 0 21p
  if direction eq 1
    meas tran taken trig v(clk) val=half fall=2 targ v(rsti) val=half rise=1 td=after_first
  else
    meas tran taken trig v(clk) val=half fall=2 targ v(rsti) val=half fall=1 td=after_first
  end
  if taken gt delay
    let delay = taken
  end
  destroy all
  let direction = direction + 1
end

let setup_ns = 1e9*setup
let hold_ns = 1e9*hold
let delay_ns = 1e9*delay
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
