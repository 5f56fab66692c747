source /opt/signoff/sdc.tcl

create_clock -name CLK -period 488.28 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers, so they follow the tree.
set outside [at_mean_arrival CLK]

# BIT leaves the comparator's latch after CLK rises and is valid 50 ns later.
set_input_delay {*}$outside -max 50 [get_ports BIT]
set_input_delay {*}$outside -min 0 [get_ports BIT]

# RST is sampled at CLK fall, as in the modulator, and may change from 5 ns after one fall to
# 5 ns before the next.
set_input_delay {*}$outside -clock_fall -max [expr {488.28 - 5}] [get_ports RST]
set_input_delay {*}$outside -clock_fall -min 5 [get_ports RST]

# OSR_SEL changes 20 ns after a rising edge.
set_input_delay {*}$outside -max 20 [get_ports OSR_SEL]
set_input_delay {*}$outside -min 20 [get_ports OSR_SEL]

# DOUT and DRDY are taken at the next rising edge, with 100 ns of the period kept for the reader's logic.
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
