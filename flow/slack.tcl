source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(PAPMOD_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 4
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 4

set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $out "$corner setup [format %.4f [worst_slack -max -corner $corner]]"
    puts $out "$corner hold [format %.4f [worst_slack -min -corner $corner]]"
}
close $out

report_checks -from [get_ports RST] -path_delay max -corner slow -format full_clock_expanded -digits 4
report_checks -from [get_ports RST] -path_delay min -corner fast -format full_clock_expanded -digits 4

# every register that RST reaches, with the clock edge that captures it
set out [open $::env(REPORTS_DIR)/6_reset_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set ends [find_timing_paths -from [get_ports RST] -path_delay $side -corner $corner \
                      -group_path_count 100 -endpoint_path_count 1 -unique_paths_to_endpoint]
        foreach end $ends {
            set edge [expr {[[$end target_clk_edge] transition] eq "v" ? "fall" : "rise"}]
            set slack [sta::time_sta_ui [$end slack]]
            puts $out "$corner $check [get_full_name [$end pin]] $edge [format %.4f $slack]"
        }
    }
}
close $out
