# ==============================================================================
# final_checks.tcl  --  Routing checks and corner timing of 6_final.odb
# ==============================================================================
# Run in openroad by run_flow.tcl, which sets the flow's paths in the
# environment and reads FIGURES afterwards.

set results  $::env(RESULTS_DIR)
set reports  $::env(REPORTS_DIR)
set corners  {slow fast}

# Clock outputs with a load and no output delay
set clock_outputs {cmp_clk gclk_boost gclk_reg}

proc existing {path} {
    if {![file isfile $path]} { error "missing $path" }
    return $path
}

proc violations {report} {
    set count 0
    set channel [open [existing $report]]
    foreach line [split [read $channel] "\n"] {
        if {[string match "violation type:*" $line]} { incr count }
    }
    close $channel
    return $count
}

# ------------------------------------------------------------------------------
# Design at both corners
# ------------------------------------------------------------------------------
define_corners {*}$corners
foreach corner $corners {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner [existing $lib]
    }
}
read_db [existing $results/6_final.odb]
set block [ord::get_db_block]

# Clock gates of the RTL
set gates 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} { incr gates }
}
if {$gates != 2} { error "expected 2 sg13g2_lgcp_1 clock gates, found $gates" }

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
drt::check_drc -output_file $reports/6_final_drc.rpt
set drc [tcl::mathfunc::max [violations $reports/6_final_drc.rpt] \
                            [violations $reports/5_route_drc.rpt]]

set antenna [check_antennas -report_file $reports/6_final_antennas.log]

set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

# ------------------------------------------------------------------------------
# Timing from the project's constraints and the final extraction
# ------------------------------------------------------------------------------
read_sdc [existing $::env(SDC_FILE)]
set_propagated_clock [all_clocks]
foreach corner $corners {
    read_spef -corner $corner [existing $results/6_final.spef]
}

# Every endpoint constrained except the clock outputs
check_setup -verbose > $reports/6_final_check_setup.rpt
set channel [open $reports/6_final_check_setup.rpt]
foreach line [split [read $channel] "\n"] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[regexp {^Warning: There (is|are) \d+ (output ports? missing set_output_delay|unconstrained endpoints?)\.$} $line]} continue
    if {$line in $clock_outputs} continue
    error "check_setup: $line"
}
close $channel

set setup {}
set hold  {}
foreach corner $corners {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold  [sta::worst_slack -min -corner $corner]
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        -fields {slew cap} >> $reports/6_final_corners.rpt
}
foreach slack [concat $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no timed path: worst slack $slack"
    }
}
puts "final_checks: setup slack [join $setup { / }] ns, hold slack [join $hold { / }] ns ($corners)"
puts "final_checks: drc $drc, antenna $antenna, unrouted $unrouted"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set channel [open $::env(FIGURES) w]
puts $channel "route_violations [expr {$drc + $antenna + $unrouted}]"
puts $channel "setup_slack_ns [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts $channel "hold_slack_ns [format %.3f [tcl::mathfunc::min {*}$hold]]"
close $channel
