papmod settling of int1 alone: bench phases and bias current, four running cycles, then -0.8 V against y = +1
* klu, as in the density bench
.options klu
.options reltol=1e-4
.include pins.spice
.param refp_v=1.3 refn_v=0.5 trst={3*per + 20n}
.param running=4 cycles={running + 6}

* 10 uA drawn from IB as the bias block does, with its 1 MOhm
IIB ib1 0 10u
RIB ib1 0 1Meg

* phases with the clock generator's timing: each phase starts 8 ns after its clock edge, falls
* 1 ns after the next, and its delayed copy is 3 ns later on both edges. Phase 2 stays high after
* the step cycle, so the output settles to the end of the record.
VP1 p1_s 0 pulse(0 {vdd} 8n 1n 1n {per/2 - 8n} {per} {cycles})
VP1B p1b_s 0 pulse({vdd} 0 8n 1n 1n {per/2 - 8n} {per} {cycles})
VP1D p1d_s 0 pulse(0 {vdd} 11n 1n 1n {per/2 - 8n} {per} {cycles})
VP1DB p1db_s 0 pulse({vdd} 0 11n 1n 1n {per/2 - 8n} {per} {cycles})
VP2 p2_r 0 pulse(0 {vdd} {per/2 + 8n} 1n 1n {per/2 - 8n} {per} {cycles - 1})
VP2B p2b_r 0 pulse({vdd} 0 {per/2 + 8n} 1n 1n {per/2 - 8n} {per} {cycles - 1})
VP2D p2d_r 0 pulse(0 {vdd} {per/2 + 11n} 1n 1n {per/2 - 8n} {per} {cycles - 1})
VP2DB p2db_r 0 pulse({vdd} 0 {per/2 + 11n} 1n 1n {per/2 - 8n} {per} {cycles - 1})
VP2L p2_s p2_r pwl(0 0 {(cycles - 0.5)*per + 8n} 0 {(cycles - 0.5)*per + 9n} {vdd})
VP2BL p2b_s p2b_r pwl(0 0 {(cycles - 0.5)*per + 8n} 0 {(cycles - 0.5)*per + 9n} {-vdd})
VP2DL p2d_s p2d_r pwl(0 0 {(cycles - 0.5)*per + 11n} 0 {(cycles - 0.5)*per + 12n} {vdd})
VP2DBL p2db_s p2db_r pwl(0 0 {(cycles - 0.5)*per + 11n} 0 {(cycles - 0.5)*per + 12n} {-vdd})
RP1 p1_s p1 50
RP1B p1b_s p1b 50
RP1D p1d_s p1d 50
RP1DB p1db_s p1db 50
RP2 p2_s p2 50
RP2B p2b_s p2b 50
RP2D p2d_s p2d 50
RP2DB p2db_s p2db 50

.include settling_step.spice
.end
