* stability: ota loop gains in each phase of both integrators, by double injection
.include $ROOT/blocks/wires.spice
.include int1_loads.spice

* on-state bsw gates have no dc path, so each gets its bootstrapped level through an inductor
.subckt lift a gate vdd
Elift up 0 vol='v(a)+0.9*v(vdd)'
Llift up gate 1e12
.ends lift

* int1 phase 1, one side: c3 closes the loop, c4 holds the error, x floats
* int2's cs2 samples the output through its bsw
.subckt int1phi1 out n vcmi vdd
XINT1 out x n a h int1_phase1
XMH h vdd n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA a vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
LX x vcmi 1e12
XSL out b vdd 0 vdd 0 bsw
XWSL xsl.bottom xsl.gate 0 bsw_wires
XLIFT out xsl.gate vdd lift
XCS2A t b cap250f
XCS2B t b cap250f
XMT t vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBB b 0 10f $ int2's sampling plates as in int2
.ends int1phi1

* int1 phase 2, one side: ci1 from x, c4 from x to the input, cs1 to the reference through the dac
.subckt int1phi2 out n vcmi refp refn y yb vdd
XINT1 out x n a t b h int1_phase2
XMA a vdd x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT t vdd x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH h vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC b refp refn y yb vdd int1_dac
LX x vcmi 1e12
.ends int1phi2

* int2 phase 1, one side: the summing node floats on ci2, the comparator loads the output
.subckt int2phi1 out n vcmi vdd
XCI1 n out cap250f
XCI2 n out cap250f
XCI3 n out cap250f
XCI4 n out cap250f
XMT2 t 0 n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 t vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CCOMP out 0 50f
* bottom plates at int1's extracted 10 fF a 0.5 pF unit
CBO out 0 20f
CWO out 0 20f
CWN n 0 10f
.ends int2phi1

* int2 phase 2, one side: cs2 and cd2 hang from the summing node
.subckt int2phi2 out n b vcmi refp refn y yb vdd
XCI1 n out cap250f
XCI2 n out cap250f
XCI3 n out cap250f
XCI4 n out cap250f
XMT2 t vdd n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1 t b cap250f
XCS2 t b cap250f
XCD t d cap250f
XDAC d refp refn y yb vdd vdd 0 dac_wired
CCOMP out 0 50f
* bottom plates at int1's extracted 10 fF a 0.5 pF unit
CBO out 0 20f
CBB b 0 10f
CBD d 0 5f
CWO out 0 20f
CWN n 0 10f
CWT t 0 10f
.ends int2phi2

* one ota with its references, held phase and dc servos
* the sc cmfb node has no dc path, so a servo on the output common mode reaches it through an
* inductor that is open at every analysis frequency. a second servo holds the outputs balanced
* through the input inductors.
.subckt station inp inn outp outn vdd cmc params: p1v=0 p2v=0
Vcm vcms 0 0.9
Rcm vcms vcm 200
Vcmi vcmis 0 0.2
Rcmi vcmis vcmi 200
Vp1 p1s 0 {p1v}
Rp1 p1s p1 50
Vp1b p1bs 0 {vdd-p1v}
Rp1b p1bs p1b 50
Vp2 p2s 0 {p2v}
Rp2 p2s p2 50
Vp2b p2bs 0 {vdd-p2v}
Rp2b p2bs p2b 50
Eocm ocm 0 vol='(v(outp)+v(outn))/2'
Gcm 0 cms ocm vcm 1u
Rcms cms 0 1e9
Ccms cms 0 1
Lcms cms cmc 1e12
Eod vod 0 outp outn 1
Gdm dms 0 vod 0 1u
Rdm dms 0 1e9
Cdm dms 0 1
Eip ipd vcmi dms 0 0.5
Ein ind vcmi dms 0 -0.5
Lip ipd inp 1e12
Lin ind inn 1e12
.ends station

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}
Vrefp refps 0 1.3
Rrefp refps refp 200
Vrefn refns 0 0.5
Rrefn refns refn 200
Vy y 0 {vdd}
Vyb yb 0 0

* int1, phase 1
Iba 0 iba 10u
Rba iba 0 1meg
Xba iba ib1a ib2a ibca vdd 0 bias
Rib2a vaux ib2a 80k
Ribca vaux ibca 160k
Xoa inpa inna outpa outna xsta.vcm ib1a xsta.p1 xsta.p1b xsta.p2 xsta.p2b 0 vdd vdd 0 ota_wired
Xsta inpa inna outpa outna vdd xoa.xota.cmc station p1v={vdd} p2v=0
Xnpa outpa npa xsta.vcmi vdd int1phi1
Xnna outna nna xsta.vcmi vdd int1phi1
XLSOPA outpa xoa.xota.xsop.gate vdd lift
XLSONA outna xoa.xota.xson.gate vdd lift

* int1, phase 2
Ibb 0 ibb 10u
Rbb ibb 0 1meg
Xbb ibb ib1b ib2b ibcb vdd 0 bias
Rib2b vaux ib2b 80k
Ribcb vaux ibcb 160k
Xob inpb innb outpb outnb xstb.vcm ib1b xstb.p1 xstb.p1b xstb.p2 xstb.p2b 0 vdd vdd 0 ota_wired
Xstb inpb innb outpb outnb vdd xob.xota.cmc station p1v=0 p2v={vdd}
Xnpb outpb npb xstb.vcmi refp refn y yb vdd int1phi2
Xnnb outnb nnb xstb.vcmi refp refn yb y vdd int1phi2
XLSVPB xstb.vcm xob.xota.xsvp.gate vdd lift
XLSVNB xstb.vcm xob.xota.xsvn.gate vdd lift

* int2, phase 1
Ibc 0 ibc 10u
Rbc ibc 0 1meg
Xbc ibc ib1c ib2c ibcc vdd 0 bias
Rib1c vaux ib1c 80k
Ribcc vaux ibcc 160k
Xoc inpc innc outpc outnc xstc.vcm ib2c xstc.p1 xstc.p1b xstc.p2 xstc.p2b 0 vdd vdd 0 ota_wired
Xstc inpc innc outpc outnc vdd xoc.xota.cmc station p1v={vdd} p2v=0
Xnpc outpc npc xstc.vcmi vdd int2phi1
Xnnc outnc nnc xstc.vcmi vdd int2phi1
XLSOPC outpc xoc.xota.xsop.gate vdd lift
XLSONC outnc xoc.xota.xson.gate vdd lift

* int2, phase 2
Ibd 0 ibd 10u
Rbd ibd 0 1meg
Xbd ibd ib1d ib2d ibcd vdd 0 bias
Rib1d vaux ib1d 80k
Ribcd vaux ibcd 160k
Xod inpd innd outpd outnd xstd.vcm ib2d xstd.p1 xstd.p1b xstd.p2 xstd.p2b 0 vdd vdd 0 ota_wired
Xstd inpd innd outpd outnd vdd xod.xota.cmc station p1v=0 p2v={vdd}
Xnpd outpd npd bpd xstd.vcmi refp refn y yb vdd int2phi2
Xnnd outnd nnd bnd xstd.vcmi refp refn yb y vdd int2phi2
XSSH bpd bnd vdd 0 vdd 0 bsw
XWxssh xssh.bottom xssh.gate 0 bsw_wires
XLSSH bpd xssh.gate vdd lift
LBPD xstd.vcm bpd 1e12
LBND xstd.vcm bnd 1e12
XLSVPD xstd.vcm xod.xota.xsvp.gate vdd lift
XLSVND xstd.vcm xod.xota.xsvn.gate vdd lift

* differential breaks at the ota inputs, + on the ota side
* each input is fed from the network of the opposite output
Vipa inpa nna dc 0 ac 0
Vina inna npa dc 0 ac 0 180
Iipa 0 inpa dc 0 ac 0
Iina 0 inna dc 0 ac 0 180
Vipb inpb nnb dc 0 ac 0
Vinb innb npb dc 0 ac 0 180
Iipb 0 inpb dc 0 ac 0
Iinb 0 innb dc 0 ac 0 180
Vipc inpc nnc dc 0 ac 0
Vinc innc npc dc 0 ac 0 180
Iipc 0 inpc dc 0 ac 0
Iinc 0 innc dc 0 ac 0 180
Vipd inpd nnd dc 0 ac 0
Vind innd npd dc 0 ac 0 180
Iipd 0 inpd dc 0 ac 0
Iind 0 innd dc 0 ac 0 180

* common-mode breaks in series with the cmfb sense capacitors at cmc
* a current across a kit mim, which is a pure capacitor, equals a series voltage of i/(jwc).
* in phase 1 the sampling capacitors are cut at their cmc-side plate, which ignores the on
* transmission gate between that plate and cmc.
Iccpa outpa xoa.xota.cmc dc 0 ac 0
Iccna outna xoa.xota.cmc dc 0 ac 0
Icspa xoa.xota.osp xoa.xota.csp dc 0 ac 0
Icsna xoa.xota.osn xoa.xota.csn dc 0 ac 0
Icma 0 xoa.xota.cmc dc 0 ac 0
Iccpb outpb xob.xota.cmc dc 0 ac 0
Iccnb outnb xob.xota.cmc dc 0 ac 0
Icmb 0 xob.xota.cmc dc 0 ac 0
Iccpc outpc xoc.xota.cmc dc 0 ac 0
Iccnc outnc xoc.xota.cmc dc 0 ac 0
Icspc xoc.xota.osp xoc.xota.csp dc 0 ac 0
Icsnc xoc.xota.osn xoc.xota.csn dc 0 ac 0
Icmc 0 xoc.xota.cmc dc 0 ac 0
Iccpd outpd xod.xota.cmc dc 0 ac 0
Iccnd outnd xod.xota.cmc dc 0 ac 0
Icmd 0 xod.xota.cmc dc 0 ac 0

* starting guesses, without which the four servoed otas need gmin stepping and can fail
.nodeset v(outpa)=0.9 v(outna)=0.9 v(inpa)=0.2 v(inna)=0.2 v(npa)=0.2 v(nna)=0.2
.nodeset v(xoa.xota.cmc)=0.65 v(xsta.cms)=0.65 v(xoa.xota.s)=1 v(xoa.xota.fn)=0.2 v(xoa.xota.fp)=0.2
.nodeset v(outpb)=0.9 v(outnb)=0.9 v(inpb)=0.2 v(innb)=0.2 v(npb)=0.2 v(nnb)=0.2
.nodeset v(xob.xota.cmc)=0.65 v(xstb.cms)=0.65 v(xob.xota.s)=1 v(xob.xota.fn)=0.2 v(xob.xota.fp)=0.2
.nodeset v(outpc)=0.9 v(outnc)=0.9 v(inpc)=0.2 v(innc)=0.2 v(npc)=0.2 v(nnc)=0.2
.nodeset v(xoc.xota.cmc)=0.65 v(xstc.cms)=0.65 v(xoc.xota.s)=1 v(xoc.xota.fn)=0.2 v(xoc.xota.fp)=0.2
.nodeset v(outpd)=0.9 v(outnd)=0.9 v(inpd)=0.2 v(innd)=0.2 v(npd)=0.2 v(nnd)=0.2
.nodeset v(xod.xota.cmc)=0.65 v(xstd.cms)=0.65 v(xod.xota.s)=1 v(xod.xota.fn)=0.2 v(xod.xota.fp)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inpa inna npa nna inpb innb npb nnb inpc innc npc nnc inpd innd npd nnd
save vipa#branch vina#branch vipb#branch vinb#branch vipc#branch vinc#branch vipd#branch vind#branch
save outpa outna xoa.xota.cmc xoa.xota.osp xoa.xota.csp xoa.xota.osn xoa.xota.csn outpb outnb xob.xota.cmc
save outpc outnc xoc.xota.cmc xoc.xota.osp xoc.xota.csp xoc.xota.osn xoc.xota.csn outpd outnd xod.xota.cmc

* operating point, every output near vcm
op
foreach node outpa outna outpb outnb outpc outnc outpd outnd
  let away = abs(v($node)-0.9)
  if (away > 0.01)
    echo "error: $node is $&away V away from vcm at the operating point"
    quit 1
  end
end
let cc = @c.xoa.xota.xccp.c1[capacitance]
let cs = @c.xoa.xota.xcsp.c1[capacitance]
let ratio = cs/cc
set ccval = "$&cc"
set csval = "$&cs"
set ratio = "$&ratio"

* differential voltage injection
alter @vipa[acmag] = 0.5
alter @vina[acmag] = 0.5
alter @vipb[acmag] = 0.5
alter @vinb[acmag] = 0.5
alter @vipc[acmag] = 0.5
alter @vinc[acmag] = 0.5
alter @vipd[acmag] = 0.5
alter @vind[acmag] = 0.5
ac dec 40 1k 1g
let tva = -(v(nna)-v(npa))/(v(inpa)-v(inna))
let tvb = -(v(nnb)-v(npb))/(v(inpb)-v(innb))
let tvc = -(v(nnc)-v(npc))/(v(inpc)-v(innc))
let tvd = -(v(nnd)-v(npd))/(v(inpd)-v(innd))

* differential current injection
alter @vipa[acmag] = 0
alter @vina[acmag] = 0
alter @vipb[acmag] = 0
alter @vinb[acmag] = 0
alter @vipc[acmag] = 0
alter @vinc[acmag] = 0
alter @vipd[acmag] = 0
alter @vind[acmag] = 0
alter @iipa[acmag] = 0.5
alter @iina[acmag] = 0.5
alter @iipb[acmag] = 0.5
alter @iinb[acmag] = 0.5
alter @iipc[acmag] = 0.5
alter @iinc[acmag] = 0.5
alter @iipd[acmag] = 0.5
alter @iind[acmag] = 0.5
ac dec 40 1k 1g
let iya = i(vipa)-i(vina)
let iyb = i(vipb)-i(vinb)
let iyc = i(vipc)-i(vinc)
let iyd = i(vipd)-i(vind)
let tia = iya/(1-iya)
let tib = iyb/(1-iyb)
let tic = iyc/(1-iyc)
let tid = iyd/(1-iyd)

* common-mode voltage injection
alter @iipa[acmag] = 0
alter @iina[acmag] = 0
alter @iipb[acmag] = 0
alter @iinb[acmag] = 0
alter @iipc[acmag] = 0
alter @iinc[acmag] = 0
alter @iipd[acmag] = 0
alter @iind[acmag] = 0
alter @iccpa[acmag] = 1
alter @iccna[acmag] = 1
alter @icspa[acmag] = $ratio
alter @icsna[acmag] = $ratio
alter @iccpb[acmag] = 1
alter @iccnb[acmag] = 1
alter @iccpc[acmag] = 1
alter @iccnc[acmag] = 1
alter @icspc[acmag] = $ratio
alter @icsnc[acmag] = $ratio
alter @iccpd[acmag] = 1
alter @iccnd[acmag] = 1
ac dec 40 1k 1g
let series = 1/(j(2*pi*frequency)*$ccval)
let cva = -(v(xoa.xota.cmc)-series)/v(xoa.xota.cmc)
let cvb = -(v(xob.xota.cmc)-series)/v(xob.xota.cmc)
let cvc = -(v(xoc.xota.cmc)-series)/v(xoc.xota.cmc)
let cvd = -(v(xod.xota.cmc)-series)/v(xod.xota.cmc)

* common-mode current injection
alter @iccpa[acmag] = 0
alter @iccna[acmag] = 0
alter @icspa[acmag] = 0
alter @icsna[acmag] = 0
alter @iccpb[acmag] = 0
alter @iccnb[acmag] = 0
alter @iccpc[acmag] = 0
alter @iccnc[acmag] = 0
alter @icspc[acmag] = 0
alter @icsnc[acmag] = 0
alter @iccpd[acmag] = 0
alter @iccnd[acmag] = 0
alter @icma[acmag] = 1
alter @icmb[acmag] = 1
alter @icmc[acmag] = 1
alter @icmd[acmag] = 1
ac dec 40 1k 1g
let jw = j(2*pi*frequency)
let iya = jw*$ccval*(2*v(xoa.xota.cmc)-v(outpa)-v(outna)) + jw*$csval*(v(xoa.xota.csp)-v(xoa.xota.osp)+v(xoa.xota.csn)-v(xoa.xota.osn))
let iyb = jw*$ccval*(2*v(xob.xota.cmc)-v(outpb)-v(outnb))
let iyc = jw*$ccval*(2*v(xoc.xota.cmc)-v(outpc)-v(outnc)) + jw*$csval*(v(xoc.xota.csp)-v(xoc.xota.osp)+v(xoc.xota.csn)-v(xoc.xota.osn))
let iyd = jw*$ccval*(2*v(xod.xota.cmc)-v(outpd)-v(outnd))
let cia = iya/(1-iya)
let cib = iyb/(1-iyb)
let cic = iyc/(1-iyc)
let cid = iyd/(1-iyd)

* loop gains, closed loop 1/(1+t)
let ta = (ac1.tva*ac2.tia-1)/(ac1.tva+ac2.tia+2)
let tb = (ac1.tvb*ac2.tib-1)/(ac1.tvb+ac2.tib+2)
let tc = (ac1.tvc*ac2.tic-1)/(ac1.tvc+ac2.tic+2)
let td = (ac1.tvd*ac2.tid-1)/(ac1.tvd+ac2.tid+2)
let ka = (ac3.cva*cia-1)/(ac3.cva+cia+2)
let kb = (ac3.cvb*cib-1)/(ac3.cvb+cib+2)
let kc = (ac3.cvc*cic-1)/(ac3.cvc+cic+2)
let kd = (ac3.cvd*cid-1)/(ac3.cvd+cid+2)

let tre = real(ta)
let tim = imag(ta)
wrdata loop_int1_phi1.dat tre tim
let tre = real(tb)
let tim = imag(tb)
wrdata loop_int1_phi2.dat tre tim
let tre = real(tc)
let tim = imag(tc)
wrdata loop_int2_phi1.dat tre tim
let tre = real(td)
let tim = imag(td)
wrdata loop_int2_phi2.dat tre tim

* common mode: the phase with the lower margin at the first crossing
let magka = mag(ka)
let magkb = mag(kb)
let magkc = mag(kc)
let magkd = mag(kd)
let phka = 180+cph(ka)*180/pi
let phkb = 180+cph(kb)*180/pi
let phkc = 180+cph(kc)*180/pi
let phkd = 180+cph(kd)*180/pi
meas ac marginka find phka when magka=1
meas ac marginkb find phkb when magkb=1
meas ac marginkc find phkc when magkc=1
meas ac marginkd find phkd when magkd=1
if (marginka < marginkb)
  let tre = real(ka)
  let tim = imag(ka)
else
  let tre = real(kb)
  let tim = imag(kb)
end
wrdata loop_cm_int1.dat tre tim
if (marginkc < marginkd)
  let tre = real(kc)
  let tim = imag(kc)
else
  let tre = real(kd)
  let tim = imag(kd)
end
wrdata loop_cm_int2.dat tre tim
.endc

.end
