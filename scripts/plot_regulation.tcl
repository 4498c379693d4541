# ==============================================================================
# plot_regulation.tcl  --  Output and ripple in regulation
# ==============================================================================
# Usage: tclsh scripts/plot_regulation.tcl build/signoff/milbo/spec/sequence RUN
# Reads the sequence table of each corner and writes doc/regulation.png
# through gnuplot. Each corner's window is the last microsecond before EN falls,
# which the measurement averages, so time is taken from the window's start.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench measure.tcl]

lassign $argv folder run
if {$folder eq "" || $run eq ""} {
    puts stderr "usage: tclsh scripts/plot_regulation.tcl SEQUENCE_FOLDER RUN"
    exit 1
}

# Window of each corner, shifted to start at 0
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tables {}
foreach corner {tt ss_cold ff_cold ff_hot} {
    if {[catch {
        set table [measure::read_table [file join $folder $corner sequence.dat] {vout en}]
        lassign [measure::enable_edges $table] - - fall
        if {$fall eq ""} { measure::fail "EN never falls at $corner" }
        set from [expr {$fall - $measure::window}]
        lassign [measure::clip [dict get $table time] [dict get $table vout] $from $fall] times values
    } message]} {
        puts stderr "plot_regulation: $message"
        exit 1
    }
    set path [file join $temporary milbo_regulation_${corner}_[pid].dat]
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel "[expr {1e6 * ($time - $from)}] $value"
    }
    close $channel
    lappend tables $corner $path
}

# Whole window and a 0.3 us detail
set plots {}
foreach {corner path} $tables { lappend plots "\"$path\" using 1:2 with lines title \"$corner\"" }
set script [string map [list RUN $run PLOTS [join $plots ", "]] {
set terminal pngcairo size 800,420 font ",10" noenhanced
set output "doc/regulation.png"
set multiplot layout 1,2 title "VOUT over the regulation window, the microsecond before EN falls (RUN)"
set grid
set key bottom right
set ylabel "VOUT (V)"
set xlabel "time in the window (us)"
set yrange [1.96:2.02]
set xrange [0:1]
plot PLOTS
set xrange [0.5:0.8]
unset ylabel
plot PLOTS
unset multiplot
}]
set status [catch {exec gnuplot << $script} message]
foreach {corner path} $tables { file delete $path }
if {$status} {
    puts stderr "plot_regulation: gnuplot failed: $message"
    exit 1
}
