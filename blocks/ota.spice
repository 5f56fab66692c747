.subckt ota INP INN OUTP OUTN VCM IB P1 P1B P2 P2B RST RSTB VDD VSS

* reference, IB is sunk by the bias block
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 um fingers, the unit of every pmos mirror

* tail, set by the cmfb
* high density puts CMC near 0.35 V at ss_cold, where the plain nmos switches of the cmfb
* still have 0.5 V of overdrive
XMT S CMC VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 100 uA, l=1 keeps the cm offset low over supply

* input pair in its own well
XM1 FN INP S S sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ near weak inversion for gbw at 125 C, l=0.5 for gain
XM2 FP INN S S sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ near weak inversion for gbw at 125 C, l=0.5 for gain

* folded cascode
XMN3 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 70 uA, fourteen units of the bias diode
XMN4 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 70 uA, fourteen units of the bias diode
XMN5 OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ saturated down to 0.5 V out
XMN6 OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ saturated down to 0.5 V out
XMP7 DN IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 uA at low density for headroom
XMP8 DP IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 uA at low density for headroom
XMP9 OUTN VBPC DN VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ vdsat under 0.1 V, saturated up to 1.3 V out at 1.62 V
XMP10 OUTP VBPC DP VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ vdsat under 0.1 V, saturated up to 1.3 V out at 1.62 V

* sink bias
XMPR1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
XMNR1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sink finger

* cascode bias
* the diodes run denser than the cascodes, so the current sources keep about vdsat plus 50 mV
* at every corner
XMPR2 VBNC IB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA
XMNC1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ puts FN and FP near 0.2 V
XMNR3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.9 uA
XMPC1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ puts DN and DP 0.1 to 0.18 V below VDD

* cmfb reference, a tail replica
XMPR0 VBREF VBREF VDD VDD sky130_fd_pr__pfet_01v8 w=4.1 l=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ narrower than a tail finger to centre the cm offset
XMNR2 RR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMNR4 VBREF VBNC RR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds RR at the sinks' vds

* cmfb sensing
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* cmfb sampling, on the outputs in phase 1 and refreshed in phase 2
XCSP CSP OSP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, a third of the cmc node per cycle
XCSN CSN OSN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, a third of the cmc node per cycle
XSOP OUTP OSP P1 P1B VDD VSS bsw
XSON OUTN OSN P1 P1B VDD VSS bsw
XSVP VCM OSP P2 P2B VDD VSS bsw
XSVN VCM OSN P2 P2B VDD VSS bsw

* cmc side switches are plain
* a bsw would draw its bootstrap charge from CMC every cycle and shift the common mode
XNCP CMC P1 CSP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCP CMC P1B CSP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts when CMC rises at ff_hot
XNCN CMC P1 CSN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN CMC P1B CSN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRP VBREF P2 CSP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRP VBREF P2B CSP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN VBREF P2 CSN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRN VBREF P2B CSN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to the operating point, RST here closes in phi1 of each reset cycle
* cmc at its replica level and the outputs at vcm, so the loop starts settled when reset ends
* instead of creeping a third of the way per cycle from wherever power-up left it
XNRC CMC RST VBREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRC CMC RSTB VBREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRV VCM OUTP RST RSTB VDD VSS bsw

.ends ota
