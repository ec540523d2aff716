# Slack and violations of the routed sequencer

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name has no finite value ($value)"
    }
    puts [format "%s = %.4f" $name $value]
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set route_metrics $::env(LOG_DIR)/5_2_route.json
foreach file [list $results/6_final.odb $results/6_final.spef $route_metrics] {
    if {![file exists $file]} { fail "missing $file" }
}

# Design and corners
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $results/6_final.odb

# The constraints need the extracted clock tree for the port reference, and a port load
# set after read_spef is not timed until the SPEF is read again.
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }

# Paths for the record
check_setup -verbose
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded > $reports/seq_flow_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded > $reports/seq_flow_hold_$corner.rpt
    puts "$corner: setup [worst_slack -corner $corner -max] ns, hold [worst_slack -corner $corner -min] ns"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst of both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -corner $corner -max]
    lappend hold [worst_slack -corner $corner -min]
}

# Router's last count, then antennas on the final database
set metrics [open $route_metrics]
set text [read $metrics]
close $metrics
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> route_errors]} {
    fail "no final DRC count in $route_metrics"
}
set antenna_errors [check_antennas -report_file $reports/seq_flow_antennas.log]
puts "detailed router: $route_errors, antenna nets: $antenna_errors"

figure setup_slack_ns [tcl::mathfunc::min {*}$setup]
figure hold_slack_ns [tcl::mathfunc::min {*}$hold]
puts "violations = [expr {$route_errors + $antenna_errors}]"
