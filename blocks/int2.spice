.include wires.spice

.subckt int2 INP INN OUTP OUTN REFP REFN VCM VCMI Y YB RST IB P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* ota, outp - outn = a (inp - inn), so side p feeds its inn
XOTA XN XP OUTP OUTN VCM IB P1 P1B P2 P2B RSTS RSTSB VDD VSS ota_wired

* cs2 samples v1 in phi1, bottom plates shorted p to n in phi2
XSIP INP BP P1D P1DB VDD VSS bsw
XSIN INN BN P1D P1DB VDD VSS bsw
XSSH BP BN P2D P2DB VDD VSS bsw

* cd2 from vcm in phi1 to a reference in phi2
XSDP VCM DP P1D P1DB VDD VSS bsw
XSDN VCM DN P1D P1DB VDD VSS bsw
XDACP DP REFP REFN Y YB P2D VDD VSS dac_wired
XDACN DN REFP REFN YB Y P2D VDD VSS dac_wired

* shared top plates, vcmi in phi1 and the summing node in phi2
XMTP1 TP P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 TP P2 XP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1 TN P1 VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2 TN P2 XN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to the operating point in phi2 of each reset cycle, so the cmfb settles in phi1
* before release, as in int1
XMRXP XP RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRXN XN RSTS VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a bsw held on from power-up never lifts its gate, so the output short closes only in
* phi2 of each reset cycle and its bootstrap recharges in phi1
XSOUT OUTP OUTN RSTS RSTSB VDD VSS bsw
XMRG1 RSTSB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG2 RSTSB P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG3 RSTSB RST RSN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG4 RSN P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG5 RSTS RSTSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG6 RSTS RSTSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 0.25 pF units: cs2 two, cd2 one, ci2 four a side
XCSP1 TP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 TP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP1 TP DP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 TN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 TN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN1 TN DN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wiring and mim bottom plates, 5 fF a 0.25 pF unit
* The bottom plates of int1's 0.5 pF units extract at about 10 fF each (make extract).
CWXP XP VSS 10f
CWXN XN VSS 10f
CWTP TP VSS 10f
CWTN TN VSS 10f
CWBP BP VSS 15f
CWBN BN VSS 15f
CWDP DP VSS 10f
CWDN DN VSS 10f
CWOP OUTP VSS 40f
CWON OUTN VSS 40f

* estimated wires of the switches
XWXSIP XSIP.bottom XSIP.gate VSS bsw_wires
XWXSIN XSIN.bottom XSIN.gate VSS bsw_wires
XWXSSH XSSH.bottom XSSH.gate VSS bsw_wires
XWXSDP XSDP.bottom XSDP.gate VSS bsw_wires
XWXSDN XSDN.bottom XSDN.gate VSS bsw_wires
XWXSOUT XSOUT.bottom XSOUT.gate VSS bsw_wires

.ends int2
