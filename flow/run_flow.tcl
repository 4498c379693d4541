#!/usr/bin/env tclsh
# ==============================================================================
# run_flow.tcl  --  Sequencer through the stock OpenROAD flow
# ==============================================================================
# Run from the project root: tclsh flow/run_flow.tcl

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc tail {path {count 30}} {
    if {![file isfile $path]} return
    set channel [open $path]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-[expr {$count - 1}] end] "\n"]
}

set root      [pwd]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set config    [file join $root flow config.mk]
set work      [file join $root build flow]
set figures   [file join $work figures.txt]

if {![file isfile [file join $root rtl milbo_sequencer.sv]] || ![file isfile $config]} {
    fail "run from the project root"
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no OpenROAD-flow-scripts at FLOW_HOME=$flow_home"
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(FLOW_HOME) $flow_home
# Yosys's abc can hang with a long TMPDIR
set env(TMPDIR) /tmp

set make [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work]

# ------------------------------------------------------------------------------
# Stock flow from a clean work folder
# ------------------------------------------------------------------------------
file delete -force $work
file mkdir $work

set start [clock seconds]
if {[catch {exec {*}$make >& [file join $work flow.log]}]} {
    tail [file join $work flow.log]
    fail "the flow failed, see build/flow/flow.log"
}
set flow_seconds [expr {[clock seconds] - $start}]

# ------------------------------------------------------------------------------
# Own checks on the final design
# ------------------------------------------------------------------------------
if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-SDC_FILE \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES} settings]} {
    fail "cannot read the flow's settings: $settings"
}
foreach line [split $settings "\n"] {
    if {[regexp {^(\w+): (.+)$} $line -> name value]} { set env($name) [string trim $value] }
}
foreach name {RESULTS_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists env($name)]} { fail "the flow does not give $name" }
}
set env(FIGURES) $figures

set start [clock seconds]
set log [file join $work final_checks.log]
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit \
        [file join $root flow final_checks.tcl] >& $log}]} {
    tail $log
    fail "final checks failed, see build/flow/final_checks.log"
}
set check_seconds [expr {[clock seconds] - $start}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
if {![file isfile $figures]} { fail "final checks wrote no figures" }
set channel [open $figures]
set text [read $channel]
close $channel

set patterns {
    route_violations {^\d+$}
    setup_slack_ns   {^-?\d+\.\d+$}
    hold_slack_ns    {^-?\d+\.\d+$}
}
set values {}
foreach line [split [string trim $text] "\n"] {
    lassign $line name value
    if {![dict exists $patterns $name] || ![regexp [dict get $patterns $name] $value]} {
        fail "cannot parse figure line '$line'"
    }
    dict set values $name $value
}
foreach name [dict keys $patterns] {
    if {![dict exists $values $name]} { fail "figure $name is missing" }
}

puts stderr "run_flow: flow $flow_seconds s, final checks $check_seconds s"
foreach name [dict keys $patterns] {
    puts "$name = [dict get $values $name]"
}
