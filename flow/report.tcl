proc fail {message} {
    puts stderr "report: $message"
    exit 1
}

proc need_file {path} {
    if {![file isfile $path]} { fail "missing $path" }
    return $path
}

proc finite {value what} {
    if {![string is double -strict $value] || abs($value) >= 1e29} { fail "no $what, the timer gave '$value'" }
    return $value
}

set corners {slow fast}

# LIBERTY AND LAYOUT
define_corners {*}$corners
read_liberty -corner slow [need_file $::env(SLOW_LIB_FILES)]
read_liberty -corner fast [need_file $::env(FAST_LIB_FILES)]
read_db [need_file $::env(RESULTS_DIR)/6_final.odb]
set block [ord::get_db_block]

# PARASITICS
# The technology LEF gives no via resistance, so the cuts take the kit's nominal ohms.
set tech [ord::get_db_tech]
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
    [$tech findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
    set rules [need_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre]
    extract_parasitics -ext_model_file $rules
    write_spef $::env(RESULTS_DIR)/7_$rc.spef
}
foreach {corner rc} {slow max fast min} {
    read_spef -corner $corner $::env(RESULTS_DIR)/7_$rc.spef
}

# CONSTRAINTS
set ::clock_tree_built 1
source [need_file $::env(MADSTEP_SDC)]
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# SLACK
set setup {}
set hold {}
foreach corner $corners {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    set scene [sta::find_scene $corner]
    lappend setup [sta::time_sta_ui [finite [sta::worst_slack_scene $scene max] "setup path at $corner"]]
    lappend hold [sta::time_sta_ui [finite [sta::worst_slack_scene $scene min] "hold path at $corner"]]
    puts "$corner: setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}

# ELECTRICAL
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

# ROUTING
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} { fail "the final database holds no detailed routing DRC markers" }
set drc [$category getMarkerCount]
set channel [open [need_file $::env(REPORTS_DIR)/5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set drc [expr {max($drc, $listed)}]

set antennas [check_antennas]
if {![string is integer -strict $antennas]} { fail "check_antennas gave '$antennas'" }

set open 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr open
    }
}

puts "drc $drc, antennas $antennas, unrouted $open, slew $slew, capacitance $capacitance, fanout $fanout"

# FIGURES
set violations [expr {$drc + $antennas + $open + $slew + $capacitance + $fanout}]
set out [open $::env(MADSTEP_FIGURES) w]
puts $out "violations = $violations"
puts $out [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts $out [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
close $out
