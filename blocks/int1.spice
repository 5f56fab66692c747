.subckt int1 INP INN OUTP OUTN REFP REFN VCM VCMI Y YB RST IB P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* ota, outp - outn = a (inp - inn), so side p feeds its inn
XOTA NN NP OUTP OUTN VCM IB P1 P1B P2 P2B RSTS RSTSB VDD VSS ota

* bottom-plate sampling, input gates open on the delayed phase
XSIP INP BP P1D P1DB VDD VSS bsw
XSIN INN BN P1D P1DB VDD VSS bsw
XDACP BP REFP REFN Y YB P2D VDD VSS dac
XDACN BN REFP REFN YB Y P2D VDD VSS dac

* virtual-ground switches, 2/0.15 keeps injection mismatch near 6 uV on 2 pF
XMTP1 TP P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP2 TP P2 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN1 TN P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN2 TN P2 XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* c4 plate: error stored against vcmi in phi1, in series from x in phi2
XMAP1 AP P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2 AP P2 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN1 AN P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN2 AN P2 XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* c3 plate: closes the hold loop in phi1, tracks v1 against vcmi in phi2
XMHP1 HP P1 NP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP2 HP P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHN1 HN P1 NN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHN2 HN P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to the operating point in phi2 of each reset cycle: summing nodes and plates at vcmi,
* outputs shorted. phi1 runs as in conversion, so the auto-zero and the cmfb settle before
* release, and the release at a CLK fall late in phi1 moves no switch.
* small devices, since they only need to settle over the reset cycles and add leakage at x
XMRXP XP RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRXN XN RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRNP NP RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRNN NN RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRAP AP RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRAN AN RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRHP HP RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRHN HN RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a bsw held on from power-up never lifts its gate, so the output short closes only in
* phi2 of each reset cycle and its bootstrap recharges in phi1
XSOUT OUTP OUTN RSTS RSTSB VDD VSS bsw
XMRG1 RSTSB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG2 RSTSB P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG3 RSTSB RST RSN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG4 RSN P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG5 RSTS RSTSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG6 RSTS RSTSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* side p: Cs1, four units
XCSP1 TP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP2 TP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP3 TP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP4 TP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Ci1, sixteen units, bottom plates on the output
XCIP1 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP2 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP3 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP4 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP5 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP6 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP7 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP8 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP9 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP10 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP11 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP12 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP13 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP14 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP15 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP16 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* C3, four units, bottom plates on the output
XCHP1 HP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHP2 HP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHP3 HP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHP4 HP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* C4, four units, top plates on the ota input
XCAP1 NP AP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAP2 NP AP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAP3 NP AP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAP4 NP AP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* side n: Cs1, four units
XCSN1 TN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN2 TN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN3 TN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN4 TN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Ci1, sixteen units, bottom plates on the output
XCIN1 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN2 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN3 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN4 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN5 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN6 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN7 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN8 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN9 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN10 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN11 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN12 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN13 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN14 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN15 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIN16 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* C3, four units, bottom plates on the output
XCHN1 HN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHN2 HN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHN3 HN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHN4 HN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* C4, four units, top plates on the ota input
XCAN1 NN AN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAN2 NN AN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAN3 NN AN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAN4 NN AN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends int1
