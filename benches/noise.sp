papmod noise: sampled noise of the first integrator's capacitors and of its ota in phase 2
.include ota_phase2.spice

* phase 2, int1's ota closed around its capacitors
Xloadp outp xp inn vcmi refp phase2
Xloadn outn xn inp vcmi refp phase2

* phase 1 sampling, a bootstrapped input device, the capacitor and a virtual-ground device
* The lifted gate has no dc path, so it is held at vdd above the input, where the bsw holds it while on.
Vboot boot 0 {vdd + 0.9}
XMI1 vcm boot b1 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCS1 t1 b1 cap2p
XMV1 t1 vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 vcm boot b2 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCS2A t2 b2 cap250f
XCS2B t2 b2 cap250f
XMV2 t2 vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference of the noise analyses, the output totals are what is read
Vref nref 0 dc 0 ac 1
Rref nref 0 1k

.control
set num_threads=1

* integrated from 1 khz, above the corner of the 1 gohm dc paths of the phase 2 network
noise v(t1,b1) vref dec 10 1k 100g
let cs1_uv = noise2.onoise_total * 1e6
echo "sampled_cs1_uv = $&cs1_uv"
noise v(t2,b2) vref dec 10 1k 100g
let cs2_uv = noise4.onoise_total * 1e6
echo "sampled_cs2_uv = $&cs2_uv"
noise v(outp,outn) vref dec 10 1k 100g
let ota_uv = noise6.onoise_total * 1e6
echo "phase2_output_uv = $&ota_uv"
noise v(xp,xn) vref dec 10 1k 100g
let x_uv = noise8.onoise_total * 1e6
echo "phase2_summing_uv = $&x_uv"
.endc
.end
