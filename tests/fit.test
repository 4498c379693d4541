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
