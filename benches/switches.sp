switches: on-resistance of bsw, the virtual-ground nmos and the dac gates

.include clock.spice
.param ton=240n

VDD vdd 0 {vdd}

* enable, high 240 ns of each clock period
VEN enx 0 pulse(0 {vdd} 10n 1n 1n {ton} {per})
VENB enbx 0 pulse({vdd} 0 10n 1n 1n {ton} {per})
REN enx en 50
RENB enbx enb 50

* bsw from 0.5 to 1.3 V
* Each output carries the 2 pF sampling capacitor with its bottom plate (2.3 pF in all) and draws
* about 15 uA through 5 kohm from 0.1 V above its input.
VA0 ax0 0 0.5
RA0 ax0 a0 1k
XS0 a0 b0 en enb vdd 0 bsw
CB0 b0 0 2.3p
RB0 b0 c0 5k
VC0 c0 0 0.6

VA1 ax1 0 0.6
RA1 ax1 a1 1k
XS1 a1 b1 en enb vdd 0 bsw
CB1 b1 0 2.3p
RB1 b1 c1 5k
VC1 c1 0 0.7

VA2 ax2 0 0.7
RA2 ax2 a2 1k
XS2 a2 b2 en enb vdd 0 bsw
CB2 b2 0 2.3p
RB2 b2 c2 5k
VC2 c2 0 0.8

VA3 ax3 0 0.8
RA3 ax3 a3 1k
XS3 a3 b3 en enb vdd 0 bsw
CB3 b3 0 2.3p
RB3 b3 c3 5k
VC3 c3 0 0.9

VA4 ax4 0 0.9
RA4 ax4 a4 1k
XS4 a4 b4 en enb vdd 0 bsw
CB4 b4 0 2.3p
RB4 b4 c4 5k
VC4 c4 0 1.0

VA5 ax5 0 1.0
RA5 ax5 a5 1k
XS5 a5 b5 en enb vdd 0 bsw
CB5 b5 0 2.3p
RB5 b5 c5 5k
VC5 c5 0 1.1

VA6 ax6 0 1.1
RA6 ax6 a6 1k
XS6 a6 b6 en enb vdd 0 bsw
CB6 b6 0 2.3p
RB6 b6 c6 5k
VC6 c6 0 1.2

VA7 ax7 0 1.2
RA7 ax7 a7 1k
XS7 a7 b7 en enb vdd 0 bsw
CB7 b7 0 2.3p
RB7 b7 c7 5k
VC7 c7 0 1.3

VA8 ax8 0 1.3
RA8 ax8 a8 1k
XS8 a8 b8 en enb vdd 0 bsw
CB8 b8 0 2.3p
RB8 b8 c8 5k
VC8 c8 0 1.4

* virtual-ground switch
* This is the nmos that int1 places at each summing node, at VCMI with its gate driven to VDD.
VCMI vcmix 0 0.2
RCMI vcmix vcmi 200
XVG vcmi en x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CX x 0 2p $ top plate of the sampling capacitor
RX x cx 5k
VCX cx 0 0.3

* dac gates
* REFP is tried at 1.3 V and 0.9 V with Y set, REFN at 0.5 V and 0.9 V with Y clear. Each output
* carries the sampling capacitor's bottom plate (2.3 pF).
VHI hix 0 {vdd}
RHI hix hi 50
VLO lox 0 0
RLO lox lo 50

VP1 rp1x 0 1.3
RP1 rp1x rp1 200
VN1 rn1x 0 0.5
RN1 rn1x rn1 200
XD1 o1 rp1 rn1 hi lo en vdd 0 dac_wired
CO1 o1 0 2.3p
RO1 o1 co1 5k
VCO1 co1 0 1.4

VP2 rp2x 0 0.9
RP2 rp2x rp2 200
VN2 rn2x 0 0.9
RN2 rn2x rn2 200
XD2 o2 rp2 rn2 hi lo en vdd 0 dac_wired
CO2 o2 0 2.3p
RO2 o2 co2 5k
VCO2 co2 0 1.0

VP3 rp3x 0 1.3
RP3 rp3x rp3 200
VN3 rn3x 0 0.5
RN3 rn3x rn3 200
XD3 o3 rp3 rn3 lo hi en vdd 0 dac_wired
CO3 o3 0 2.3p
RO3 o3 co3 5k
VCO3 co3 0 0.6

VP4 rp4x 0 0.9
RP4 rp4x rp4 200
VN4 rn4x 0 0.9
RN4 rn4x rn4 200
XD4 o4 rp4 rn4 lo hi en vdd 0 dac_wired
CO4 o4 0 2.3p
RO4 o4 co4 5k
VCO4 co4 0 1.0

* estimated wires inside each switch
.include $ROOT/blocks/wires.spice
XWxs0 xs0.bottom xs0.gate 0 bsw_wires
XWxs1 xs1.bottom xs1.gate 0 bsw_wires
XWxs2 xs2.bottom xs2.gate 0 bsw_wires
XWxs3 xs3.bottom xs3.gate 0 bsw_wires
XWxs4 xs4.bottom xs4.gate 0 bsw_wires
XWxs5 xs5.bottom xs5.gate 0 bsw_wires
XWxs6 xs6.bottom xs6.gate 0 bsw_wires
XWxs7 xs7.bottom xs7.gate 0 bsw_wires
XWxs8 xs8.bottom xs8.gate 0 bsw_wires

.control
set num_threads=1
save v(a0) v(b0) v(c0) v(a1) v(b1) v(c1) v(a2) v(b2) v(c2) v(a3) v(b3) v(c3) v(a4) v(b4) v(c4) v(a5) v(b5) v(c5) v(a6) v(b6) v(c6) v(a7) v(b7) v(c7) v(a8) v(b8) v(c8) v(vcmi) v(x) v(cx) v(rp1) v(o1) v(co1) v(rp2) v(o2) v(co2) v(rn3) v(o3) v(co3) v(rn4) v(o4) v(co4)
save v(en) v(enb) v(vdd) v(rn1) v(rn2) v(rp3) v(rp4) v(xd1.xdac.refn_off) v(xd1.xdac.refn_on) v(xd1.xdac.refp_off) v(xd1.xdac.refp_on) v(xd1.xdac.xrefn.bottom) v(xd1.xdac.xrefn.cascode) v(xd1.xdac.xrefn.gate) v(xd1.xdac.xrefn.lift) v(xd1.xdac.xrefn.top) v(xd1.xdac.xrefp.bottom) v(xd1.xdac.xrefp.cascode) v(xd1.xdac.xrefp.gate) v(xd1.xdac.xrefp.lift) v(xd1.xdac.xrefp.top) v(xd2.xdac.refn_off) v(xd2.xdac.refn_on) v(xd2.xdac.refp_off) v(xd2.xdac.refp_on) v(xd2.xdac.xrefn.bottom) v(xd2.xdac.xrefn.cascode) v(xd2.xdac.xrefn.gate) v(xd2.xdac.xrefn.lift) v(xd2.xdac.xrefn.top) v(xd2.xdac.xrefp.bottom) v(xd2.xdac.xrefp.cascode) v(xd2.xdac.xrefp.gate) v(xd2.xdac.xrefp.lift) v(xd2.xdac.xrefp.top) v(xd3.xdac.refn_off) v(xd3.xdac.refn_on) v(xd3.xdac.refp_off) v(xd3.xdac.refp_on) v(xd3.xdac.xrefn.bottom) v(xd3.xdac.xrefn.cascode) v(xd3.xdac.xrefn.gate) v(xd3.xdac.xrefn.lift) v(xd3.xdac.xrefn.top) v(xd3.xdac.xrefp.bottom) v(xd3.xdac.xrefp.cascode) v(xd3.xdac.xrefp.gate) v(xd3.xdac.xrefp.lift) v(xd3.xdac.xrefp.top) v(xd4.xdac.refn_off) v(xd4.xdac.refn_on) v(xd4.xdac.refp_off) v(xd4.xdac.refp_on) v(xd4.xdac.xrefn.bottom) v(xd4.xdac.xrefn.cascode) v(xd4.xdac.xrefn.gate) v(xd4.xdac.xrefn.lift) v(xd4.xdac.xrefn.top) v(xd4.xdac.xrefp.bottom) v(xd4.xdac.xrefp.cascode) v(xd4.xdac.xrefp.gate) v(xd4.xdac.xrefp.lift) v(xd4.xdac.xrefp.top) v(xs0.bottom) v(xs0.cascode) v(xs0.gate) v(xs0.lift) v(xs0.top) v(xs1.bottom) v(xs1.cascode) v(xs1.gate) v(xs1.lift) v(xs1.top) v(xs2.bottom) v(xs2.cascode) v(xs2.gate) v(xs2.lift) v(xs2.top) v(xs3.bottom) v(xs3.cascode) v(xs3.gate) v(xs3.lift) v(xs3.top) v(xs4.bottom) v(xs4.cascode) v(xs4.gate) v(xs4.lift) v(xs4.top) v(xs5.bottom) v(xs5.cascode) v(xs5.gate) v(xs5.lift) v(xs5.top) v(xs6.bottom) v(xs6.cascode) v(xs6.gate) v(xs6.lift) v(xs6.top) v(xs7.bottom) v(xs7.cascode) v(xs7.gate) v(xs7.lift) v(xs7.top) v(xs8.bottom) v(xs8.cascode) v(xs8.gate) v(xs8.lift) v(xs8.top)
* Gear integration and 0.02 ns steps show the overshoot at each closing. The trapezoidal
* rule rang at these edges, and at ss, 1.98 V, -40 C gear read 2.024, 2.060 and 2.075 V at
* 0.2, 0.05 and 0.02 ns steps.
option method=gear
tran 0.01n 1.22u 0 0.02n

* resistance 10 ns before the end of the third on phase
foreach k 0 1 2 3 4 5 6 7 8
  meas tran sa$k find v(a$k) at=1.217u
  meas tran sb$k find v(b$k) at=1.217u
  meas tran sc$k find v(c$k) at=1.217u
  let r$k = (sb$k - sa$k) / ((sc$k - sb$k) / 5k)
end
let bsw_ohm = r0
let least = r0
foreach k 1 2 3 4 5 6 7 8
  if r$k > bsw_ohm
    let bsw_ohm = r$k
  end
  if r$k < least
    let least = r$k
  end
end

meas tran vga find v(vcmi) at=1.217u
meas tran vgb find v(x) at=1.217u
meas tran vgc find v(cx) at=1.217u
let vg_ohm = (vgb - vga) / ((vgc - vgb) / 5k)

foreach k 1 2
  meas tran pa$k find v(rp$k) at=1.217u
  meas tran pb$k find v(o$k) at=1.217u
  meas tran pc$k find v(co$k) at=1.217u
  let p$k = (pb$k - pa$k) / ((pc$k - pb$k) / 5k)
end
let refp_ohm = p1
if p2 > p1
  let refp_ohm = p2
end

foreach k 3 4
  meas tran na$k find v(rn$k) at=1.217u
  meas tran nb$k find v(o$k) at=1.217u
  meas tran nc$k find v(co$k) at=1.217u
  let n$k = (nb$k - na$k) / ((nc$k - nb$k) / 5k)
end
let refn_ohm = n3
if n4 > n3
  let refn_ohm = n4
end

* voltage stress of every bsw device over the run, gate to either channel end and drain to source
define larger(a, b) (a + b + abs(a - b))/2
define channel(g, d, s) larger(vecmax(abs(g - d)), vecmax(abs(g - s)))
set inst = ( xs0 xs1 xs2 xs3 xs4 xs5 xs6 xs7 xs8 xd1.xdac.xrefp xd1.xdac.xrefn xd2.xdac.xrefp xd2.xdac.xrefn xd3.xdac.xrefp xd3.xdac.xrefn xd4.xdac.xrefp xd4.xdac.xrefn )
set na = ( a0 a1 a2 a3 a4 a5 a6 a7 a8 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 )
set nb = ( b0 b1 b2 b3 b4 b5 b6 b7 b8 o1 o1 o2 o2 o3 o3 o4 o4 )
set nen = ( en en en en en en en en en xd1.xdac.refp_on xd1.xdac.refn_on xd2.xdac.refp_on xd2.xdac.refn_on xd3.xdac.refp_on xd3.xdac.refn_on xd4.xdac.refp_on xd4.xdac.refn_on )
set nenb = ( enb enb enb enb enb enb enb enb enb xd1.xdac.refp_off xd1.xdac.refn_off xd2.xdac.refp_off xd2.xdac.refn_off xd3.xdac.refp_off xd3.xdac.refn_off xd4.xdac.refp_off xd4.xdac.refn_off )
set ng = ( xs0.gate xs1.gate xs2.gate xs3.gate xs4.gate xs5.gate xs6.gate xs7.gate xs8.gate xd1.xdac.xrefp.gate xd1.xdac.xrefn.gate xd2.xdac.xrefp.gate xd2.xdac.xrefn.gate xd3.xdac.xrefp.gate xd3.xdac.xrefn.gate xd4.xdac.xrefp.gate xd4.xdac.xrefn.gate )
set nt = ( xs0.top xs1.top xs2.top xs3.top xs4.top xs5.top xs6.top xs7.top xs8.top xd1.xdac.xrefp.top xd1.xdac.xrefn.top xd2.xdac.xrefp.top xd2.xdac.xrefn.top xd3.xdac.xrefp.top xd3.xdac.xrefn.top xd4.xdac.xrefp.top xd4.xdac.xrefn.top )
set nbt = ( xs0.bottom xs1.bottom xs2.bottom xs3.bottom xs4.bottom xs5.bottom xs6.bottom xs7.bottom xs8.bottom xd1.xdac.xrefp.bottom xd1.xdac.xrefn.bottom xd2.xdac.xrefp.bottom xd2.xdac.xrefn.bottom xd3.xdac.xrefp.bottom xd3.xdac.xrefn.bottom xd4.xdac.xrefp.bottom xd4.xdac.xrefn.bottom )
set nl = ( xs0.lift xs1.lift xs2.lift xs3.lift xs4.lift xs5.lift xs6.lift xs7.lift xs8.lift xd1.xdac.xrefp.lift xd1.xdac.xrefn.lift xd2.xdac.xrefp.lift xd2.xdac.xrefn.lift xd3.xdac.xrefp.lift xd3.xdac.xrefn.lift xd4.xdac.xrefp.lift xd4.xdac.xrefn.lift )
set nc = ( xs0.cascode xs1.cascode xs2.cascode xs3.cascode xs4.cascode xs5.cascode xs6.cascode xs7.cascode xs8.cascode xd1.xdac.xrefp.cascode xd1.xdac.xrefn.cascode xd2.xdac.xrefp.cascode xd2.xdac.xrefn.cascode xd3.xdac.xrefp.cascode xd3.xdac.xrefn.cascode xd4.xdac.xrefp.cascode xd4.xdac.xrefn.cascode )
let gate_stress_v = 0
let ds_stress_v = 0
let i = 1
while i le 17
  set p = $inst[$&i]
  set a = $na[$&i]
  set b = $nb[$&i]
  set en = $nen[$&i]
  set enb = $nenb[$&i]
  set g = $ng[$&i]
  set t = $nt[$&i]
  set bt = $nbt[$&i]
  set l = $nl[$&i]
  set c = $nc[$&i]
  let va = v($a)
  let vb = v($b)
  let ven = v($en)
  let venb = v($enb)
  let vg = v($g)
  let vt = v($t)
  let vbt = v($bt)
  let vl = v($l)
  let vc = v($c)
  let vs = v(vdd)
  let v0 = 0*vs
  let gates = vector(13)
  let drains = vector(13)
  let gates[0] = channel(vg, va, vb)
  let drains[0] = vecmax(abs(va - vb))
  let gates[1] = channel(venb, va, vb)
  let drains[1] = vecmax(abs(va - vb))
  let gates[2] = channel(vg, vt, vs)
  let drains[2] = vecmax(abs(vt - vs))
  let gates[3] = channel(venb, vbt, v0)
  let drains[3] = vecmax(abs(vbt))
  let gates[4] = channel(vl, vt, vg)
  let drains[4] = vecmax(abs(vt - vg))
  let gates[5] = channel(vg, vbt, va)
  let drains[5] = vecmax(abs(vbt - va))
  let gates[6] = channel(ven, vl, vbt)
  let drains[6] = vecmax(abs(vl - vbt))
  let gates[7] = channel(vg, vl, vbt)
  let drains[7] = vecmax(abs(vl - vbt))
  let gates[8] = channel(ven, vs, vl)
  let drains[8] = vecmax(abs(vs - vl))
  let gates[9] = channel(vs, vg, vc)
  let drains[9] = vecmax(abs(vg - vc))
  let gates[10] = channel(venb, vc, v0)
  let drains[10] = vecmax(abs(vc))
  let gates[11] = channel(venb, vs, vc)
  let drains[11] = vecmax(abs(vs - vc))
  let gates[12] = channel(ven, vbt, va)
  let drains[12] = vecmax(abs(vbt - va))
  if vecmax(gates) > gate_stress_v
    let gate_stress_v = vecmax(gates)
    set gate_worst = $p
  end
  if vecmax(drains) > ds_stress_v
    let ds_stress_v = vecmax(drains)
    set ds_worst = $p
  end
  let i = i + 1
end
let stress_v = larger(gate_stress_v, ds_stress_v)

* A failed measure is already an error. A resistance that is not positive, which only a broken
* bench gives, is made one here.
if least <= 0 | vg_ohm <= 0 | p1 <= 0 | p2 <= 0 | n3 <= 0 | n4 <= 0
  echo resistance not positive
  let stop = no_such_vector
else
  foreach k 0 1 2 3 4 5 6 7 8
    let level = r$k
    echo bsw_ohm_step$k = $&level
  end
  echo refp_1v3_ohm = $&p1
  echo refp_0v9_ohm = $&p2
  echo refn_0v5_ohm = $&n3
  echo refn_0v9_ohm = $&n4
  echo bsw_ohm = $&bsw_ohm
  echo vg_ohm = $&vg_ohm
  echo refp_ohm = $&refp_ohm
  echo refn_ohm = $&refn_ohm
  echo gate_stress_v = $&gate_stress_v
  echo ds_stress_v = $&ds_stress_v
  echo stress_v = $&stress_v
  echo worst gate stress in $gate_worst, drain-source in $ds_worst
end
.endc

.end
