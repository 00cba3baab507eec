# Sign-off timing of hesper_ctrl at one corner

foreach name {RESULTS LIBERTY CORNER REPORT} {
    if {![info exists ::env(STA_$name)]} {
        puts stderr "sta: STA_$name is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)

# Load the routed block, one corner's Liberty and the extracted parasitics
foreach library $::env(STA_LIBERTY) {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count signal nets that connect two pins or more and carry no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

# Show the worst paths and the limit checks in the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Write the figures the measurement reads
# The limit counts crash OpenROAD on a database that report_check_types has not seen, so they come after it
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
puts $report "unrouted_nets $unrouted"
close $report

exit
