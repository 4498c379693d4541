# ==============================================================================
# fit.test  --  Known-answer tests of the branch fits
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench measure.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]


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
# Pump charge
# ------------------------------------------------------------------------------

set pumping  {reg 6.8e-12 boost 34e-12}
set branches {reg {4.2 480e3} boost {4.6 300e3}}

# Output of branches {vopen rout c_pump ...} that all pump every period, as
# the model's branches do: each conducts twice its mean current while the
# clock is high, and the pump charge adds to the node for the whole period
proc pumped_run {sources periods} {
    global period start capacitance sink divider
    set pumped $capacitance
    foreach {vopen rout c_pump} $sources { set pumped [expr {$pumped + $c_pump}] }
    set spans [list [list $start 0 $capacitance]]
    for {set k 0} {$k < $periods} {incr k} {
        lappend spans [list [expr {$period / 2}] 1 $pumped] [list [expr {$period / 2}] 0 $pumped]
    }
    set times {0.0}
    set values {0.0}
    set time 0.0
    set voltage 0.0
    foreach span $spans {
        lassign $span length high node
        set conductance [expr {1.0 / $divider}]
        set source [expr {-$sink}]
        if {$high} {
            foreach {vopen rout c_pump} $sources {
                set conductance [expr {$conductance + 2.0 / $rout}]
                set source [expr {$source + 2.0 * $vopen / $rout}]
            }
        }
        set settle [expr {$source / $conductance}]
        set step [expr {$length / 10.0}]
        for {set i 1} {$i <= 10} {incr i} {
            set voltage [expr {max(0.0, $settle + ($voltage - $settle) * exp(-$conductance * $step / $node))}]
            set time [expr {$time + $step}]
            lappend times $time
            lappend values $voltage
        }
    }
    return [list $times $values]
}

# Per-period samples up to 2 V of the named branches with pump charge gamma
# times their pumping capacitance, over at most 100 periods as in the bench
proc pumped {names gamma {settings {}}} {
    global period start pumping branches
    set sources {}
    foreach name $names {
        lassign [dict get [dict merge $branches $settings] $name] vopen rout
        lappend sources $vopen $rout [expr {$gamma * [dict get $pumping $name]}]
    }
    lassign [pumped_run $sources 100] times values
    set times_out {}
    set samples {}
    foreach mean [fit::period_means $times $values $start $period] {
        if {$mean > 2.0} break
        lappend times_out [expr {([llength $times_out] + 0.5) * $period}]
        lappend samples $mean
    }
    return [list $times_out $samples]
}

# Branch curves for fit::pump_charge, each with its free-running output
proc curves {gamma {settings {}}} {
    global pumping branches divider
    set result [dict create]
    foreach name {reg boost} {
        lassign [dict get [dict merge $branches $settings] $name] vopen rout
        lassign [pumped $name $gamma $settings] times samples
        dict set result $name [dict create final [expr {$vopen * $divider / ($divider + $rout)}] \
            pumping [dict get $pumping $name] times $times samples $samples]
    }
    return $result
}

proc joint {curves gamma {settings {}}} {
    global capacitance sink divider
    lassign [pumped {reg boost} $gamma $settings] times samples
    fit::pump_charge $curves $capacitance $sink $divider $times $samples
}

test parallel-known {two branches in parallel, in both orders} -body {
    list [lmap value [fit::parallel {4.0 200e3 6.0 100e3}] { format %.4g $value }] \
         [lmap value [fit::parallel {6.0 100e3 4.0 200e3}] { format %.4g $value }]
} -result {{5.333 6.667e+04} {5.333 6.667e+04}}

test pump-charge-known {gamma, Vopen and Rout of both branches are found within 2 %} -body {
    set result [joint [curves 0.5] 0.5]
    set fits [dict get $result fits]
    list [within [dict get $result gamma] 0.5 0.02] \
         [within [dict get $fits reg rout] 480e3 0.02] [within [dict get $fits reg vopen] 4.2 0.02] \
         [within [dict get $fits boost rout] 300e3 0.02] [within [dict get $fits boost vopen] 4.6 0.02] \
         [within [dict get $fits boost c_pump] 17e-12 0.02]
} -result {1 1 1 1 1 1}

test pump-charge-gamma-twice {curves made with twice the gamma give twice the gamma} -body {
    set result [joint [curves 1.0] 1.0]
    list [within [dict get $result gamma] 0.5 0.02] [within [dict get $result gamma] 1.0 0.02]
} -result {0 1}

test pump-charge-rout-twice {a boost branch with twice the Rout is fitted with twice the Rout} -body {
    set settings {boost {4.6 600e3}}
    set result [joint [curves 0.5 $settings] 0.5 $settings]
    set rout [dict get $result fits boost rout]
    list [within $rout 300e3 0.02] [within $rout 600e3 0.02] [within [dict get $result gamma] 0.5 0.02]
} -result {0 1 1}

test pump-charge-none {a joint curve faster than any pump charge allows puts gamma at its edge} -body {
    joint [curves 0.5] 0.0
} -returnCodes error -match glob -result {*no gamma fits*edge*}

test pump-charge-joint-rout {a joint curve whose boost branch has half the Rout of its own curve is refused} -body {
    joint [curves 0.5 {boost {4.6 600e3}}] 0.5
} -returnCodes error -match glob -result {*no gamma fits*edge*}

test pump-charge-joint-flat {a joint curve that never moves is refused} -body {
    fit::pump_charge [curves 0.5] $capacitance $sink $divider {1e-8 3e-8 5e-8 7e-8} {0 0 0 0}
} -returnCodes error -match glob -result {*never moves*}

test pump-charge-joint-short {a joint curve of too few periods is refused} -body {
    fit::pump_charge [curves 0.5] $capacitance $sink $divider {1e-8 3e-8} {0.1 0.2}
} -returnCodes error -match glob -result {*too few*}

test pump-charge-no-pumping {a branch without pumping capacitance is refused} -body {
    set branch_curves [curves 0.5]
    dict set branch_curves reg pumping 0
    joint $branch_curves 0.5
} -returnCodes error -match glob -result {*pumping capacitance of reg*}

# ------------------------------------------------------------------------------
# Inner level
# ------------------------------------------------------------------------------

test matrix-exponential-known {exp of a diagonal and of a rotation generator} -body {
    set diagonal [fit::matrix_exponential {{-1.0 0.0} {0.0 2.0}}]
    set rotation [fit::matrix_exponential {{0.0 -1.5} {1.5 0.0}}]
    list [lmap value [concat {*}$diagonal] { format %.6f $value }] \
         [lmap value [concat {*}$rotation] { format %.6f $value }]
} -result {{0.367879 0.000000 0.000000 7.389056} {0.070737 -0.997495 0.997495 0.070737}}

test simplex-known {the minimum of a tilted bowl in three variables, from two starts} -body {
    set cost {apply {{x} {
        lassign $x a b c
        expr {($a - 1.0) ** 2 + 2.0 * ($b + 2.0) ** 2 + 0.5 * ($c - 0.5) ** 2 + 0.3 * ($a - 1.0) * ($b + 2.0)}
    }}}
    set first [lindex [fit::simplex $cost {0 0 0} {0.5 0.5 0.5}] 0]
    set second [lindex [fit::simplex $cost {3 -5 4} {-0.5 0.5 -0.5}] 0]
    lmap value [concat $first $second] { format %.3f $value }
} -result {1.000 -2.000 0.500 1.000 -2.000 0.500}

# Output of branches {vopen rout c_pump tau ...} that all pump every period,
# each conducting twice its mean current while the clock is high (or its mean
# current throughout, with pulsed 0), with the inner levels of the model
# stepped at 0.2 ns from their starts. A level above the output shares its
# charge with the output at once.
proc inner_run {sources starts periods {pulsed 1}} {
    global period start capacitance sink divider
    set step 0.2e-9
    set voltage 0.0
    set levels $starts
    set times {0.0}
    set values {0.0}
    set count [expr {int(round(($start + $periods * $period) / $step))}]
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $step}]
        set running [expr {$time >= $start}]
        set high [expr {$running && fmod($time - $start + 0.5 * $step, $period) < 0.5 * $period}]
        set share [expr {$pulsed ? ($high ? 2.0 : 0.0) : ($running ? 1.0 : 0.0)}]
        set shared {}
        foreach {vopen rout c_pump tau} $sources level $levels {
            if {$running && $level > $voltage} {
                set voltage [expr {($capacitance * $voltage + $c_pump * $level) / ($capacitance + $c_pump)}]
                set level $voltage
            }
            lappend shared $level
        }
        set levels $shared
        set current [expr {-$sink - $voltage / $divider}]
        set next {}
        foreach {vopen rout c_pump tau} $sources level $levels {
            set current [expr {$current + $share * ($vopen - $voltage) / $rout}]
            if {$running} {
                set current [expr {$current - $c_pump * ($voltage - $level) / $tau}]
                set level [expr {$level + ($voltage - $level) * $step / $tau}]
            }
            lappend next $level
        }
        set levels $next
        set voltage [expr {max(0.0, $voltage + $current * $step / $capacitance)}]
        lappend times [expr {$time + $step}]
        lappend values $voltage
    }
    return [list $times $values]
}

# Per-period samples up to 2 V of the named branches, each branch of
# settings {name {vopen rout} ...} with c_pump = gamma C_b and tau = k rout C_b
proc inner_samples {names gamma factor level {settings {}}} {
    global period start pumping branches
    set sources {}
    foreach name $names {
        lassign [dict get [dict merge $branches $settings] $name] vopen rout
        set c_b [dict get $pumping $name]
        lappend sources $vopen $rout [expr {$gamma * $c_b}] [expr {$factor * $rout * $c_b}]
    }
    lassign [inner_run $sources [lrepeat [llength $names] $level] 100] times values
    set times_out {}
    set samples {}
    foreach mean [fit::period_means $times $values $start $period] {
        if {$mean > 2.0} break
        lappend times_out [expr {([llength $times_out] + 0.5) * $period}]
        lappend samples $mean
    }
    return [list $times_out $samples]
}

# The bench's four curves: each branch and both from an empty pump at level
# v_empty, both from rest at 0 V
proc inner_curves {gamma factor v_empty {settings {}}} {
    set curves {}
    foreach names {reg boost {reg boost}} {
        lassign [inner_samples $names $gamma $factor $v_empty $settings] times samples
        lappend curves [dict create names $names start empty times $times samples $samples]
    }
    lassign [inner_samples {reg boost} $gamma $factor 0.0 $settings] times samples
    lappend curves [dict create names {reg boost} start rest times $times samples $samples]
    return $curves
}

proc inner_branches {{settings {}}} {
    global pumping branches divider
    set result [dict create]
    foreach name {reg boost} {
        lassign [dict get [dict merge $branches $settings] $name] vopen rout
        dict set result $name [dict create final [expr {$vopen * $divider / ($divider + $rout)}] pumping [dict get $pumping $name]]
    }
    return $result
}

# A seed as the pump charge fit gives it, off the answer
set inner_seed {gamma 0.3 fits {reg {rout 400e3} boost {rout 250e3}}}

test inner-curve-quasi-static {with a short time constant the curve is the pump charge model's} -body {
    set times {}
    for {set k 0} {$k < 50} {incr k} { lappend times [expr {($k + 0.5) * $period}] }
    set inner [fit::inner_curve {4.6 300e3 17e-12 1e-12} $capacitance $sink $divider $times 0.0]
    set lumped [fit::charge_curve 4.6 300e3 [expr {$capacitance + 17e-12}] $sink $divider $times]
    expr {[fit::rms_error $inner $lumped] < 1e-3}
} -result 1

test inner-curve-known {a branch's curve follows a stepped integration within 0.5 %} -body {
    set sources {4.6 300e3 8e-12 400e-9}
    lassign [inner_run $sources -0.4 60 0] times values
    set means [fit::period_means $times $values $start $period]
    set sample_times {}
    for {set k 0} {$k < [llength $means]} {incr k} { lappend sample_times [expr {($k + 0.5) * $period}] }
    set curve [fit::inner_curve $sources $capacitance $sink $divider $sample_times -0.4]
    expr {[fit::rms_error $curve $means] < 0.005 * [lindex $means end]}
} -result 1

test inner-curve-start {a pump that starts above the output charges it sooner, one below later} -body {
    set times {2e-7 4e-7}
    set rest [fit::inner_curve {4.6 300e3 17e-12 200e-9} $capacitance $sink $divider $times 0.0]
    set above [fit::inner_curve {4.6 300e3 17e-12 200e-9} $capacitance $sink $divider $times 1.0]
    set below [fit::inner_curve {4.6 300e3 17e-12 200e-9} $capacitance $sink $divider $times -1.0]
    list [expr {[lindex $above 0] > [lindex $rest 0]}] [expr {[lindex $below 0] < [lindex $rest 0]}]
} -result {1 1}

test inner-curve-starts {one start level is needed for each branch} -body {
    fit::inner_curve {4.6 300e3 17e-12 200e-9} $capacitance $sink $divider {1e-8} {0.0 0.0}
} -returnCodes error -match glob -result {*one start level*}

test pump-inner-known {Rout and the empty level are found within 3 %, gamma and the factor within 10 %} -body {
    set result [fit::pump_inner [inner_branches] $capacitance $sink $divider [inner_curves 0.4 0.12 -0.4] $inner_seed]
    list [within [dict get $result gamma] 0.4 0.1] [within [dict get $result factor] 0.12 0.1] \
         [within [dict get $result v_empty] -0.4 0.03] \
         [within [dict get $result fits reg rout] 480e3 0.03] [within [dict get $result fits boost rout] 300e3 0.03] \
         [within [dict get $result fits boost tau] [expr {0.12 * 300e3 * 34e-12}] 0.1]
} -result {1 1 1 1 1 1}

test pump-inner-empty-twice {curves from an empty level twice as low give it, not the original} -body {
    set result [fit::pump_inner [inner_branches] $capacitance $sink $divider [inner_curves 0.4 0.12 -0.8] $inner_seed]
    list [within [dict get $result v_empty] -0.4 0.03] [within [dict get $result v_empty] -0.8 0.03]
} -result {0 1}

test pump-inner-no-rest {curves from an empty pump alone are refused} -body {
    fit::pump_inner [inner_branches] $capacitance $sink $divider [lrange [inner_curves 0.4 0.12 -0.4] 0 2] $inner_seed
} -returnCodes error -match glob -result {*from an empty pump and from rest*}

test pump-inner-short {a curve of too few periods is refused} -body {
    set curves [inner_curves 0.4 0.12 -0.4]
    lset curves 3 [dict create names {reg boost} start rest times {1e-8 3e-8} samples {0.1 0.2}]
    fit::pump_inner [inner_branches] $capacitance $sink $divider $curves $inner_seed
} -returnCodes error -match glob -result {*too few*}

test pump-inner-misfit {a rest curve of another shape is refused} -body {
    set curves [inner_curves 0.4 0.12 -0.4]
    set rest [lindex $curves 3]
    set index 0
    dict set rest samples [lmap value [dict get $rest samples] { expr {[incr index] % 2 ? 0.2 : 1.8} }]
    lset curves 3 $rest
    fit::pump_inner [inner_branches] $capacitance $sink $divider $curves $inner_seed
} -returnCodes error -match glob -result {*misses the curve of*}

set inner_sources [list 4.2 480e3 [expr {0.4 * 6.8e-12}] [expr {0.12 * 480e3 * 6.8e-12}] \
                        4.6 300e3 [expr {0.4 * 34e-12}] [expr {0.12 * 300e3 * 34e-12}]]

test disabled-level-known {the level of a curve after a disable, in both orders of size} -body {
    set found {}
    foreach level {1.2 0.4} {
        lassign [inner_run $inner_sources [list $level $level] 100] times values
        set samples {}
        set sample_times {}
        foreach mean [fit::period_means $times $values $start $period] {
            if {$mean > 2.0} break
            lappend sample_times [expr {([llength $samples] + 0.5) * $period}]
            lappend samples $mean
        }
        lappend found [format %.1f [dict get [fit::disabled_level $inner_sources $capacitance $sink $divider \
                                                  $sample_times $samples -0.5 1.98] level]]
    }
    set found
} -result {1.2 0.4}

test disabled-level-edge {a curve faster than the highest level allows puts the level at its edge} -body {
    lassign [inner_run $inner_sources {1.9 1.9} 100] times values
    set samples {}
    set sample_times {}
    foreach mean [fit::period_means $times $values $start $period] {
        if {$mean > 2.0} break
        lappend sample_times [expr {([llength $samples] + 0.5) * $period}]
        lappend samples $mean
    }
    fit::disabled_level $inner_sources $capacitance $sink $divider $sample_times $samples -0.5 1.0
} -returnCodes error -match glob -result {*at the edge*}

test rest-time-known {shares on the logarithmic law give back its rest time} -body {
    set rest 2.5e-2
    set times {1e-5 1e-4 1e-3 1e-2 1e-1}
    set shares [lmap time $times { expr {max(0.0, log($rest / $time) / log($rest / 1e-6))} }]
    format %.4g [fit::rest_time 1e-6 $times $shares]
} -result 0.025

test rest-time-envelope {the share furthest below the law for its time sets the rest time} -body {
    format %.4g [fit::rest_time 1e-6 {1e-4 1e-2} {0.5 0.9}]
} -result 0.01

test rest-time-held {a pump that never drains fails} -body {
    fit::rest_time 1e-6 {1e-4 1e-2} {1.0 1.02}
} -returnCodes error -match glob -result {*does not drain*}

# ------------------------------------------------------------------------------
# Charging waveforms
# ------------------------------------------------------------------------------

proc write_table {name times values} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel "time vout"
    foreach time $times value $values { puts $channel "$time $value" }
    close $channel
    return $path
}

test charging-samples-known {samples read from a table equal those of the waveform} -body {
    lassign [pumped_run [list 4.6 300e3 17e-12] 100] times values
    set path [write_table charge_known.dat $times $values]
    lassign [fit::charging_samples $path $period $start 2.0] read_times read_samples
    lassign [pumped boost 0.5] direct_times direct_samples
    list [expr {$read_times eq $direct_times}] [expr {$read_samples eq $direct_samples}]
} -cleanup {
    removeFile charge_known.dat
} -result {1 1}

test charging-samples-missing {a missing charging table fails} -body {
    fit::charging_samples [file join [temporaryDirectory] charge_none.dat] $period $start 2.0
} -returnCodes error -match glob -result {*no table*}

test charging-samples-garbled {a garbled charging table fails} -body {
    fit::charging_samples [file join $cases table_garbled.dat] 5e-10 0 2.0
} -returnCodes error -match glob -result {*not a number*}

test charging-samples-empty {an empty charging table fails} -body {
    fit::charging_samples [file join $cases table_empty.dat] 5e-10 0 2.0
} -returnCodes error -match glob -result {*empty*}

test charging-samples-early {a run that passes the top within three periods fails} -body {
    set path [write_table charge_early.dat {0 2e-8 4e-8 6e-8 8e-8 1e-7} {0 1.0 2.1 2.2 2.3 2.4}]
    fit::charging_samples $path $period 0 2.0
} -cleanup {
    removeFile charge_early.dat
} -returnCodes error -match glob -result {*periods below 2.0 V*}

# ------------------------------------------------------------------------------
# Pumping capacitors and numbers from the netlist
# ------------------------------------------------------------------------------

set netlist {* extracted
.subckt milbo_pump_core VDD VOUT PH1_REG PH2_REG PH1_BOOST PH2_BOOST DIS VSS
X0 VSS VSS cap_cmim l=15u w=15u
X1 reg1 PH1_REG cap_cmim l=15u w=15u
X2 PH2_REG reg2
+ cap_cmim l=15u w=15u
X3 boost9 PH1_BOOST cap_cmim l=15u w=30u
X4 reg1 reg2 reg2 well sg13_hv_pmos w=5u l=0.5u
C0 reg1 boost1 2f
.ends
.subckt other A B
X0 reg1 A cap_cmim l=15u w=15u
.ends
}

test pumping-known {capacitors on each branch's nodes, dummies and other cells left out} -body {
    set found [fit::pumping_capacitors $netlist milbo_pump_core {reg boost}]
    list [llength [dict get $found reg]] [dict get $found boost] [lindex [dict get $found reg] 1]
} -result {2 {{boost9 PH1_BOOST {l=15u w=30u}}} {PH2_REG reg2 {l=15u w=15u}}}

test pumping-no-cell {a netlist without the core fails} -body {
    fit::pumping_capacitors $netlist milbo_core {reg boost}
} -returnCodes error -match glob -result {*no subcircuit milbo_core*}

test pumping-no-branch {a branch without capacitors fails} -body {
    fit::pumping_capacitors [string map {boost9 node9} $netlist] milbo_pump_core {reg boost}
} -returnCodes error -match glob -result {*no cap_cmim on a node of branch boost*}

test spice-number-known {numbers with and without a scale} -body {
    lmap text {30p 10e-12 1.5meg 2k 3M 0.5u} { format %.4g [fit::spice_number $text] }
} -result {3e-11 1e-11 1.5e+06 2000 0.003 5e-07}

test spice-number-garbled {a garbled number fails} -body {
    fit::spice_number 3Op
} -returnCodes error -match glob -result {*not a number*}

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
