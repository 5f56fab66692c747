.subckt ota INP INN OUTP OUTN VCM IB P1 P1B P2 P2B RST RSTB VDD VSS

* reference, IB is sunk by the bias block
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 um fingers at 5 uA, the unit of every pmos mirror

* tail, a mirror of the reference so that gm follows IB alone
XMT S IB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 90 uA

* input pair in its own well
XM1 FN INP S S sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ near weak inversion for gbw at 125 C, l=0.5 for gain
XM2 FP INN S S sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ near weak inversion for gbw at 125 C, l=0.5 for gain

* folded cascode
* the cmfb sets the sinks to a top plus half the tail, so their mismatch moves only the common mode
XMN3 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 75 uA, fourteen units of the replica
XMN4 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 75 uA, fourteen units of the replica
XMN5 OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ saturated down to 0.5 V out
XMN6 OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ saturated down to 0.5 V out
XMP7 DN IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 30 uA, the rising slew current
XMP8 DP IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 30 uA, the rising slew current
XMP9 OUTN VBPC DN VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ vdsat under 0.1 V, saturated up to 1.3 V out at 1.62 V
XMP10 OUTP VBPC DP VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ vdsat under 0.1 V, saturated up to 1.3 V out at 1.62 V

* cmfb reference, a sink replica at 5 uA
XMPR1 VBREF IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
XMNR1 VBREF VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sink finger

* cascode bias
* the diodes run denser than the cascodes, so the current sources keep about vdsat plus 50 mV
* at every corner
XMPR2 VBNC IB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA
XMNC1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ puts FN and FP near 0.2 V
XMNR3 VBPC VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.9 uA
XMPC1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ puts DN and DP 0.1 to 0.18 V below VDD

* cmfb sensing
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds cmc against the drain coupling of the sinks while a side slews
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds cmc against the drain coupling of the sinks while a side slews

* cmfb sampling, on the outputs in phase 1 and refreshed in phase 2
XCSP CSP OSP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XCSN CSN OSN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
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
