.subckt bsw A B EN ENB VDD VSS

* pass devices
XMN0 A gate B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 520 ohm at ss, 1.62 v, 125 c
XMP0 A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps only above 1 v

* bootstrap capacitor
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, about seven times the gate load

* recharge while EN is low
* The recharge device is long because at l=0.15 its leakage drains the lifted gate within a few
* microseconds at 125 C, and RST can hold a switch on for longer than that.
XMP1 top gate VDD top sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds top near vdd when xmn7 moves the bottom plate before xmp2 is on
XMN1 bottom ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the capacitor onto A and the gate
* A must be the driven side, because the bottom plate is charged from A each time the switch closes.
XMP2 top lift gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate up in 0.5 ns at ss
XMN2 bottom gate A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 bottom EN A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the bottom plate from A while xmp2 charges the gate, else it dips 0.35 v below vss
XMN3 lift EN bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 lift gate bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lift follows the rising bottom plate, and a fast en edge lifts it less
XMP3 VDD EN lift VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate discharge
* The cascode's source is pulled to VDD while on, so the cascode carries only the input voltage.
XMN5 gate VDD cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xmn6, so cascode stays near vdd and this device under 2 v while the gate falls
XMN6 cascode ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak for the same reason, still opens the switch 0.4 ns after en falls at ss
XMP4 VDD ENB cascode VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bsw
