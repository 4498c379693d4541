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

# Light load: the regulation branch alone carries it
test light-wake {the boost branch runs during wake-up} -body {
    expr {[figure $output light_wake_boosts] > 0}
} -result 1

test light-early {no boost pulse on a high power-good decision before the fourth request} -body {
    figure $output light_early_boosts
} -result 0

test light-rule {every boost pulse follows the rule} -body {
    figure $output light_rule_errors
} -result 0

# Heavy load: only with the boost branch joining on requests
test heavy-early {no boost pulse on a high power-good decision before the fourth request} -body {
    figure $output heavy_early_boosts
} -result 0

test heavy-late {the boost branch joins on the fourth request before the first high regulation decision} -body {
    expr {[figure $output heavy_late_boosts] > 0}
} -result 1

test heavy-joins {the boost branch keeps joining on requests in regulation} -body {
    expr {[figure $output heavy_join_boosts] > [figure $output heavy_late_boosts]}
} -result 1

test heavy-trip {VOUT holds the regulation trip, not the power-good trip} -body {
    set mean [figure $output heavy_mean_v]
    expr {$mean > 0.5 * (1.920 + 1.986) && $mean < 2.020}
} -result 1

test heavy-rule {every boost pulse follows the rule} -body {
    figure $output heavy_rule_errors
} -result 0

test boost-failures {the bench counts no failure} -body {
    figure $output failures
} -result 0

# Reader
test figure-missing {an absent figure is an error} -body {
    figure "failures = 0" heavy_early_boosts
} -returnCodes error -result {no line heavy_early_boosts}

test figure-garbled {a figure that is no number is an error} -body {
    figure "heavy_mean_v = 1.9x" heavy_mean_v
} -returnCodes error -result {no line heavy_mean_v}

file delete -force $work
cleanupTests
