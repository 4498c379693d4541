# ==============================================================================
# sequencer.test  --  Sequencer RTL in Icarus: the boost rule
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set work   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] milbo_sequencer_test_[pid]]
file mkdir $work

# Compile and run the boost-rule bench; return its output
proc boost_rule {} {
    global root models work
    set image [file join $work boost_rule.vvp]
    exec -ignorestderr iverilog -g2012 -o $image \
        [file join $root bench boost_rule_tb.sv] \
        [file join $root rtl milbo_sequencer.sv] \
        [file join $models sg13g2_udp.v] \
        [file join $models sg13g2_stdcell.v] 2>@1
    return [exec vvp -n $image]
}

# Value printed as "name = number"; an absent line is an error
proc figure {output name} {
    if {![regexp -line "^$name = (\[-0-9.\]+)\$" $output -> value]} {
        error "no line $name"
    }
    return $value
}

set output [boost_rule]

test boost-wake {the boost branch runs during wake-up} -body {
    expr {[figure $output boost_wake_pulses] > 0}
} -result 1

test boost-window {no boost pulse between the first high power-good and regulation decisions} -body {
    figure $output boost_window_pulses
} -result 0

test boost-failures {the bench counts no failure} -body {
    figure $output failures
} -result 0

test figure-missing {an absent figure is an error} -body {
    figure "failures = 0" boost_window_pulses
} -returnCodes error -result {no line boost_window_pulses}

file delete -force $work
cleanupTests
