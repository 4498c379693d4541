# ==============================================================================
# model.test  --  Model in Icarus: the inner level through a disable
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set work   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] milbo_model_test_[pid]]
file mkdir $work

# Settings from tests/cases/model_tt.plusargs, one "name value" a line
proc settings {} {
    global root
    set channel [open [file join $root tests cases model_tt.plusargs] r]
    set text [read $channel]
    close $channel
    set words {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} { error "model_tt.plusargs: unparsed line '$line'" }
        lappend words +$name=$value
    }
    return $words
}

set image [file join $work milbo_wake.vvp]
exec -ignorestderr iverilog -g2012 -o $image \
    [file join $root model milbo_wake_tb.sv] [file join $root model milbo_model.sv] \
    [file join $root model milbo_clock.sv] [file join $root rtl milbo_sequencer.sv] \
    [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] 2>@1
set common [settings]

# Wake-up in microseconds from rest, EN raised again off_for seconds after a
# disable when off_for is above 0
proc wake {off_for} {
    global image common
    set stop [format %.12g [expr {10e-6 + $off_for}]]
    set output [exec vvp -n $image {*}$common +milbo_start_at_rest=1 +milbo_off_for=$off_for +milbo_stop=$stop]
    if {![regexp -line {^model_wake_us = ([-0-9.]+)$} $output -> value]} { error "no wake-up in: $output" }
    return $value
}

set rest  [wake 0]
set quick [wake 1e-6]

# One clock period: the sequencer starts on the first CLK edge after its
# reset release, whose phase to EN differs between the runs
set period 0.020

test model-quick {1 us after a disable the level is v_disabled, above rest, and the model wakes sooner} -body {
    expr {$quick < $rest - 2 * $period}
} -result 1

test model-sleep-rest {after a disable and a 1000 s sleep the model wakes as from rest} -body {
    expr {abs([wake 1000] - $rest) <= $period}
} -result 1

test model-sleep-between {a 1 ms sleep, inside the fall to rest, wakes between the two} -body {
    set between [wake 1e-3]
    expr {$between >= $quick && $between <= $rest + $period}
} -result 1

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
