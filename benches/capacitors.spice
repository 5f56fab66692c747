* mim units of the integrators, for benches that rebuild their capacitor networks

* int1, 0.5 pF
.subckt cap500f top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends cap500f

.subckt cap2p top bot
XC1 top bot cap500f
XC2 top bot cap500f
XC3 top bot cap500f
XC4 top bot cap500f
.ends cap2p

.subckt cap8p top bot
XC1 top bot cap2p
XC2 top bot cap2p
XC3 top bot cap2p
XC4 top bot cap2p
.ends cap8p

* int2, 0.25 pF
.subckt cap250f top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends cap250f
