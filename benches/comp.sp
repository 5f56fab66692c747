comp trip points by bisection over clock cycles, decision time and power

.include clock.spice
.param lead = 10n
.param release = {lead + 2*per + 20n}

* phase 1 from the bench with the generator's 1 ns edges
* The clock generator's delay chains took nine tenths of the run time, and the comparator sees
* only phase 1 and its complement.
Vp1 p1s 0 pulse(0 {vdd} {lead + 4n} 1n 1n {per/2 - 8n} {per})
Rp1 p1s p1 50
Vp1b p1bs 0 pulse({vdd} 0 {lead + 4n} 1n 1n {per/2 - 8n} {per})
Rp1b p1bs p1b 50

* reset over the first three clock rises, released 20 ns after the third
Vreset reset 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Rreset reset rst 50

* 2.5 uA into the bias block
Ibias ib 0 2.5u
Rbias ib 0 10meg $ about the output resistance of the bias block's mirror

* second integrator's output, about 10 kohm and its load
Vcm cm 0 0.9
Vplus drive_p cm dc 0.1
Vminus drive_n cm dc -0.1
Rplus drive_p inp 10k
Rminus drive_n inn 10k
Cplus inp 0 0.5p
Cminus inn 0 0.5p

Vsupply vdd 0 {vdd}
Xcomp inp inn p1 p1b rst y yb bit ib vdd 0 comp
Cy y 0 20f $ two gates of the reference switch logic
Cyb yb 0 20f
Cbit bit 0 10f $ decimator input

* Trip points are bisected to 0.05 mV, below what reltol=1e-4 resolves at the
* latch, so this deck tightens it.
.option reltol=1e-5

.csparam supply = {vdd}
.csparam period = {per}
.csparam lead = {lead}

* Each probe follows a cycle at -0.2 V (up trip) or +0.2 V (down trip), so the
* latch and the preamplifier carry the memory of an opposite full decision.
* Ten probes bisect +-25.6 mV to 0.05 mV. The decision time is then taken at
* 0.1 mV beyond each trip point.
.control
set num_threads=1
save v(p1) v(y) v(yb) i(Vsupply)
define larger(a, b) (a + b + abs(a - b))/2

let half = supply/2
let swing = 0.2
let range = 25.6e-3
let probes = 10
let overdrive = 0.1e-3
let up_low = -range
let up_high = range
let down_low = -range
let down_high = range
let steps = 4*probes + 4

* Step j decides at clock rise 3 + j, and its input is set 10 ns into the phase
* before. A stop at an exact time can be stepped over, so each stop is the first
* step past its time and the deck keeps how late it came.
let j = 0
let input = 0
let stop_at = lead + 2.5*period + 10e-9
let end_at = lead + (steps + 3.5)*period + 20e-9
stop when time > $&stop_at
tran 1n $&end_at 0 2n
let late = time[length(time) - 1] - stop_at
let preset_y_v = v(y)[length(v(y)) - 1]

while j le steps
  if j gt 0
    let last = j - 1
    let decided = v(y)[length(v(y)) - 1] gt half
    if last lt 2*probes
      if last % 2 eq 1
        if decided
          let up_high = input
        else
          let up_low = input
        end
      end
    end
    if last ge 2*probes
      if last lt 4*probes
        if last % 2 eq 1
          if decided
            let down_high = input
          else
            let down_low = input
          end
        end
      end
    end
    if last eq 4*probes + 1
      let rising_decided = decided
    end
    if last eq 4*probes + 3
      let falling_decided = 1 - decided
    end
  end
  if j eq steps
    break
  end

  if j lt 2*probes
    let input = -swing
    if j % 2 eq 1
      let input = (up_low + up_high)/2
    end
  end
  if j ge 2*probes
    if j lt 4*probes
      let input = swing
      if j % 2 eq 1
        let input = (down_low + down_high)/2
      end
    end
  end
  if j eq 4*probes
    let input = -swing
  end
  if j eq 4*probes + 1
    let input = (up_low + up_high)/2 + overdrive
  end
  if j eq 4*probes + 2
    let input = swing
  end
  if j eq 4*probes + 3
    let input = (down_low + down_high)/2 - overdrive
  end

  let plus = input/2
  let minus = -input/2
  alter Vplus dc = $&plus
  alter Vminus dc = $&minus
  let stop_at = lead + (j + 3.5)*period + 10e-9
  delete all
  stop when time > $&stop_at
  resume
  let late = larger(late, time[length(time) - 1] - stop_at)
  let j = j + 1
end

let trip_up = (up_low + up_high)/2
let trip_down = (down_low + down_high)/2
let trip_up_mv = 1e3*trip_up
let trip_down_mv = 1e3*trip_down
* signed, so that a sampled row sees the spread and not a folded magnitude
* The loop shapes a comparator offset like its quantisation error, so it costs no accuracy. It only
* moves the second integrator's output, which swings 0.73 V differential at 0.8 of full scale, so
* the +-10 mV row keeps that swing well inside the OTA's range.
let offset_mv = 1e3*(trip_up + trip_down)/2
let hysteresis_mv = 1e3*abs(trip_up - trip_down)

* a trip point at the end of the range is not a measurement
if abs(trip_up) gt range - 0.1e-3
  unlet offset_mv
end
if abs(trip_down) gt range - 0.1e-3
  unlet offset_mv
end

* decision time, clock rises 3 + 4 probes + 1 and + 3
let rising_at = lead + (4*probes + 4)*period - 5e-9
let falling_at = lead + (4*probes + 6)*period - 5e-9
meas tran rise_y trig v(p1) val=half rise=1 td=rising_at targ v(y) val=half rise=1 td=rising_at
meas tran fall_yb trig v(p1) val=half rise=1 td=rising_at targ v(yb) val=half fall=1 td=rising_at
meas tran fall_y trig v(p1) val=half rise=1 td=falling_at targ v(y) val=half fall=1 td=falling_at
meas tran rise_yb trig v(p1) val=half rise=1 td=falling_at targ v(yb) val=half rise=1 td=falling_at
if rising_decided and falling_decided
  let decision_ns = 1e9*larger(larger(rise_y, fall_yb), larger(fall_y, rise_yb))
end

* supply power over the measuring cycles
let power_from = lead + 3*period
let power_to = lead + (4*probes + 6)*period
meas tran supply_current avg i(Vsupply) from=power_from to=power_to
let power_mw = 1e3*supply*abs(supply_current)

* nor is anything read after a stop that came more than a step late
if late gt 2.5e-9
  unlet offset_mv
  unlet hysteresis_mv
  unlet decision_ns
end

echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
echo "power_mw = $&power_mw"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "preset_y_v = $&preset_y_v"
.endc

.end
