clkgen non-overlap clock generator into its switch loads

.include clock.spice
.param lead = 10n

Vsupply vdd 0 {vdd}
Vclock clock 0 pulse(0 {vdd} {lead} 1n 1n {per/2 - 1n} {per})
Rclock clock clk 50

Xclkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* switch loads until the modulator is wired
Cp1 p1 0 0.4p $ gates of the phase switches and their wiring
Cp1b p1b 0 0.4p
Cp2 p2 0 0.4p
Cp2b p2b 0 0.4p
Cp1d p1d 0 0.25p $ gates of the delayed switches and their wiring
Cp1db p1db 0 0.25p
Cp2d p2d 0 0.25p
Cp2db p2db 0 0.25p

* clock edges seen by the measurements
.csparam supply = {vdd}
.csparam rise1 = {lead + per}
.csparam rise2 = {lead + 2*per}
.csparam fall2 = {lead + 2.5*per}
.csparam rise3 = {lead + 3*per}
.csparam stop = {lead + 3*per + 30n}

.control
set num_threads=1
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vsupply)
* 200 ps steps at most, because the edges and gaps are read to 10 ps
tran 20p $&stop 0 200p

define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* a phase counts as on while any of its four switch gates is past half supply
let phase1 = larger(larger(v(p1), supply - v(p1b)), larger(v(p1d), supply - v(p1db)))
let phase2 = larger(larger(v(p2), supply - v(p2b)), larger(v(p2d), supply - v(p2db)))
meas tran open1 when phase1=half fall=1 td=fall2
meas tran close2 when phase2=half rise=1 td=fall2
meas tran open2 when phase2=half fall=1 td=rise3
meas tran close1 when phase1=half rise=1 td=rise3
let gap_ns = 1e9*smaller(close2 - open1, close1 - open2)

* high times
meas tran high_p1 trig v(p1) val=half rise=1 td=rise2 targ v(p1) val=half fall=1 td=fall2
meas tran high_p1d trig v(p1d) val=half rise=1 td=rise2 targ v(p1d) val=half fall=1 td=fall2
meas tran high_p2 trig v(p2) val=half rise=1 td=fall2 targ v(p2) val=half fall=1 td=rise3
meas tran high_p2d trig v(p2d) val=half rise=1 td=fall2 targ v(p2d) val=half fall=1 td=rise3
let phase_ns = 1e9*smaller(smaller(high_p1, high_p1d), smaller(high_p2, high_p2d))

* delayed phases against their own phase
meas tran lag_p1 trig v(p1) val=half fall=1 td=fall2 targ v(p1d) val=half fall=1 td=fall2
meas tran lag_p2 trig v(p2) val=half fall=1 td=rise3 targ v(p2d) val=half fall=1 td=rise3
let lag_min_ns = 1e9*smaller(lag_p1, lag_p2)
let lag_max_ns = 1e9*larger(lag_p1, lag_p2)

* 10 to 90% edges, one of each direction in the third cycle
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran up_$node trig v($node) val=low rise=1 td=rise2 targ v($node) val=high rise=1 td=rise2
  meas tran down_$node trig v($node) val=high fall=1 td=rise2 targ v($node) val=low fall=1 td=rise2
  let edge_$node = larger(up_$node, down_$node)
end
let edge_ns = 1e9*larger(larger(larger(edge_p1, edge_p1b), larger(edge_p1d, edge_p1db)), larger(larger(edge_p2, edge_p2b), larger(edge_p2d, edge_p2db)))

* supply power over two whole cycles
meas tran supply_current avg i(Vsupply) from=rise1 to=rise3
let power_mw = 1e3*supply*abs(supply_current)

echo "gap_ns = $&gap_ns"
echo "phase_ns = $&phase_ns"
echo "edge_ns = $&edge_ns"
echo "power_mw = $&power_mw"
echo "lag_min_ns = $&lag_min_ns"
echo "lag_max_ns = $&lag_max_ns"
.endc

.end
