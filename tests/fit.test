# ==============================================================================
# fit.test  --  Known-answer tests of the branch fits
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]


# ------------------------------------------------------------------------------
# Synthetic branch
# ------------------------------------------------------------------------------

set period      20e-9
set start       5e-9
set capacitance 20.2e-12
set sink        2e-6
set divider     3.97e6
set vopen       5.0
set rout        200e3

# Output of a branch that conducts with twice its mean current while the
# clock is high, as the model's branch does, integrated exactly and sampled
# ten times a half period. The clock rises first at start. The output stops
# at floor, as the bench's output does at the drain junction of its switch.
proc pulsed_run {vopen rout periods {floor 0.0}} {
    global period start capacitance sink divider
    set times {0.0}
    set values {0.0}
    set voltage 0.0
    set spans [list [list $start 0]]
    for {set k 0} {$k < $periods} {incr k} {
        lappend spans [list [expr {$period / 2}] 1] [list [expr {$period / 2}] 0]
    }
    set time 0.0
    foreach span $spans {
        lassign $span length high
        set conductance [expr {1.0 / $divider + ($high ? 2.0 / $rout : 0.0)}]
        set source [expr {($high ? 2.0 * $vopen / $rout : 0.0) - $sink}]
        set settle [expr {$source / $conductance}]
        for {set i 1} {$i <= 10} {incr i} {
            set step [expr {$length / 10.0}]
            set voltage [expr {max($floor, $settle + ($voltage - $settle) * exp(-$conductance * $step / $capacitance))}]
            set time [expr {$time + $step}]
            lappend times $time
            lappend values $voltage
        }
    }
    return [list $times $values]
}

# Per-period samples of a pulsed run up to 2 V, timed from the first edge
proc charging {vopen rout {periods 400} {floor 0.0}} {
    global period start
    lassign [pulsed_run $vopen $rout $periods $floor] times values
    set times_out {}
    set samples {}
    foreach mean [fit::period_means $times $values $start $period] {
        if {$mean > 2.0} break
        lappend times_out [expr {([llength $times_out] + 0.5) * $period}]
        lappend samples $mean
    }
    return [list $times_out $samples]
}

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# ------------------------------------------------------------------------------
# Per-period means
# ------------------------------------------------------------------------------

test period-means-ramp {the mean of a ramp over each period is its midpoint value} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i * 1e-3}]
    }
    lmap mean [fit::period_means $times $values 5e-9 20e-9] { format %.6f $mean }
} -result {0.015000 0.035000 0.055000 0.075000}

test period-means-before-run {a first period before the run fails} -body {
    fit::period_means {1e-9 2e-9 3e-9} {0 0 0} 0 1e-9
} -returnCodes error -match glob -result {*starts before the run*}

# ------------------------------------------------------------------------------
# Rout
# ------------------------------------------------------------------------------

test rout-known {Rout of a pulsed curve is found within 2 %} -body {
    lassign [charging $vopen $rout] times samples
    set result [fit::rout $vopen $capacitance $sink $divider $times $samples]
    within [dict get $result rout] $rout 0.02
} -result 1

test rout-twice {a curve made with twice the Rout is not taken for the original} -body {
    lassign [charging $vopen [expr {2 * $rout}]] times samples
    set result [fit::rout $vopen $capacitance $sink $divider $times $samples]
    list [within [dict get $result rout] $rout 0.02] [within [dict get $result rout] [expr {2 * $rout}] 0.02]
} -result {0 1}

test rout-vopen-off {a curve made with a Vopen far off is not taken for the original} -body {
    lassign [charging [expr {1.5 * $vopen}] $rout] times samples
    set result [fit::rout $vopen $capacitance $sink $divider $times $samples]
    within [dict get $result rout] $rout 0.02
} -result 0

test rout-no-charge {a curve that never moves has no Rout} -body {
    fit::rout $vopen $capacitance $sink $divider {1e-8 3e-8 5e-8 7e-8} {0 0 0 0}
} -returnCodes error -match glob -result {*never moves*}

test rout-weak {a branch weaker than the sink, heading below 0 V, is fitted within 2 %} -body {
    lassign [charging 2.0 1.5e6 100 -inf] times samples
    set result [fit::rout 2.0 $capacitance $sink $divider $times $samples]
    list [expr {[lindex $samples end] < 0}] [within [dict get $result rout] 1.5e6 0.02]
} -result {1 1}

test rout-weak-factor {a weak branch's Rout off by 2 is caught} -body {
    lassign [charging 2.0 3e6 100 -inf] times samples
    set result [fit::rout 2.0 $capacitance $sink $divider $times $samples]
    list [within [dict get $result rout] 1.5e6 0.02] [within [dict get $result rout] 3e6 0.02]
} -result {0 1}

test rout-misfit {a curve of another shape is refused} -body {
    fit::rout $vopen $capacitance $sink $divider {1e-8 3e-8 5e-8 7e-8 9e-8 11e-8} {0 0 0 0 0 1}
} -returnCodes error -match glob -result {*misses the charging curve*}

# ------------------------------------------------------------------------------
# Vopen and Rout together
# ------------------------------------------------------------------------------

test branch-pair {Vopen and Rout from the free-running output and the curve} -body {
    set final [expr {$vopen * $divider / ($divider + $rout)}]
    lassign [charging $vopen $rout] times samples
    set result [fit::branch $final $capacitance $sink $divider $times $samples]
    list [within [dict get $result vopen] $vopen 0.02] [within [dict get $result rout] $rout 0.02]
} -result {1 1}

test branch-pair-twice {twice the Rout gives twice the Rout, not the original} -body {
    set final [expr {$vopen * $divider / ($divider + 2 * $rout)}]
    lassign [charging $vopen [expr {2 * $rout}]] times samples
    set result [fit::branch $final $capacitance $sink $divider $times $samples]
    list [within [dict get $result rout] $rout 0.02] [within [dict get $result rout] [expr {2 * $rout}] 0.02]
} -result {0 1}

# ------------------------------------------------------------------------------
# Asymptote
# ------------------------------------------------------------------------------

test asymptote-known {the asymptote of a geometric approach} -body {
    set samples {}
    for {set k 0} {$k < 100} {incr k} {
        lappend samples [expr {5.6 - 0.4 * exp(-$k / 70.0)}]
    }
    set result [fit::asymptote $samples]
    list [format %.4f [dict get $result final]] [format %.1f [dict get $result tau]]
} -result {5.6000 70.0}

test asymptote-unresolved {a straight ramp has no asymptote} -body {
    set samples {}
    for {set k 0} {$k < 100} {incr k} { lappend samples [expr {1.0 + 0.01 * $k}] }
    fit::asymptote $samples
} -returnCodes error -match glob -result {*not resolved*}

cleanupTests
