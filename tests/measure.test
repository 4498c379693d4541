# ==============================================================================
# measure.test  --  Known-answer tests of the bench measurements
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# Piecewise-linear signal sampled every step
proc pwl {points times} {
    set values {}
    foreach time $times {
        set t0 [lindex $points 0]
        set v0 [lindex $points 1]
        set value $v0
        foreach {t1 v1} [lrange $points 2 end] {
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
            set t0 $t1
            set v0 $v1
            set value $v1
        }
        lappend values $value
    }
    return $values
}

# A whole sequence run: EN at 1 us, output ramp, 40 mV square ripple, EN low at 9 us
proc sequence_table {{pg_rise 3.5e-6} {pg_fall 9.01e-6}} {
    set times {}
    for {set i 0} {$i <= 10000} {incr i} { lappend times [expr {$i * 1e-9}] }
    set vout {}
    foreach time $times {
        if {$time < 1e-6} {
            set value 0.0
        } elseif {$time < 3e-6} {
            set value [expr {2.0 * ($time - 1e-6) / 2e-6}]
        } elseif {$time < 9e-6} {
            set value [expr {(int(round($time * 1e9)) / 10) % 2 ? 2.02 : 1.98}]
        } elseif {$time < 9.4e-6} {
            set value [expr {2.0 * (9.4e-6 - $time) / 0.4e-6}]
        } else {
            set value 0.0
        }
        lappend vout $value
    }
    set table [dict create time $times vout $vout]
    dict set table en    [pwl {0 0 1e-6 0 1.001e-6 1.2 9e-6 1.2 9.001e-6 0 10e-6 0} $times]
    dict set table pgood [pwl [list 0 0 $pg_rise 0 [expr {$pg_rise + 1e-9}] 1.2 $pg_fall 1.2 [expr {$pg_fall + 1e-9}] 0 10e-6 0] $times]
    dict set table vdd   [lrepeat [llength $times] 1.2]
    dict set table idd   [lrepeat [llength $times] 50e-6]
    dict set table stress [pwl {0 0 5e-6 2.5 6e-6 2.0 10e-6 2.0} $times]
    dict set table floor [pwl {0 0 1.5e-6 -0.3 3e-6 0.5 9.2e-6 0.4 10e-6 0} $times]
    dict set table wells [pwl {0 0 1.4e-6 0.2 1.6e-6 -0.12 3e-6 0.5 10e-6 0} $times]
    return $table
}

proc write_table {path table} {
    set channel [open $path w]
    puts $channel [dict keys $table]
    set columns [dict values $table]
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        puts $channel [lmap column $columns { lindex $column $i }]
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

test crossing-rising {a ramp crosses at its known time} -body {
    lindex [measure::crossings {0 1 2} {0 1 2} 0.25 rising] 0
} -result 0.25

test crossing-direction {a falling edge is not a rising one} -body {
    list [measure::crossings {0 1 2} {2 1 0} 0.5 rising] [measure::crossings {0 1 2} {2 1 0} 0.5 falling]
} -result {{} 1.5}

test mean-trapezoid {the mean of a ramp over part of it} -body {
    near [measure::mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} -result 1

test mean-uneven-steps {uneven steps are weighted by time, not by count} -body {
    near [measure::mean {0 0.1 0.2 0.3 10} {1 1 1 1 1} 0 10] 1.0 1e-12
} -result 1

test window-outside {a window beyond the run fails} -body {
    measure::mean {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*outside the run*}

# ------------------------------------------------------------------------------
# Sequence figures
# ------------------------------------------------------------------------------

test sequence-figures {every figure of a known run} -body {
    set figures [measure::sequence [sequence_table]]
    list [near [dict get $figures wake_us] 2.5 0.01] \
         [near [dict get $figures vout_mean_v] 2.0 0.002] \
         [near [dict get $figures ripple_mv] 40.0 0.5] \
         [near [dict get $figures idd_avg_ua] 50.0 0.01] \
         [near [dict get $figures efficiency_pct] 6.667 0.01] \
         [near [dict get $figures toff_us] 0.38 0.002] \
         [near [dict get $figures vstress_max_v] 2.5 1e-9] \
         [near [dict get $figures vnode_min_v] -0.3 1e-9] \
         [near [dict get $figures vwell_min_v] -0.12 1e-9] \
         [near [dict get $figures vout_peak_pg_v] 2.02 1e-9] \
         [dict get $figures function_ok]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test wake-later-of-two {wake-up takes the later of band entry and PGOOD, in either order} -body {
    set early [dict get [measure::sequence [sequence_table 2.0e-6]] wake_us]
    set late  [dict get [measure::sequence [sequence_table 3.5e-6]] wake_us]
    list [near $early 1.88 0.01] [near $late 2.5 0.01]
} -result {1 1}

test pgood-never {PGOOD that never rises gives no wake-up and no function} -body {
    set figures [measure::sequence [sequence_table 20e-6 21e-6]]
    list [dict exists $figures wake_us] [dict get $figures function_ok]
} -result {0 0}

test pgood-held {PGOOD still high after EN falls fails the function} -body {
    dict get [measure::sequence [sequence_table 3.5e-6 9.5e-6]] function_ok
} -result 0

test enable-swapped {an EN that falls and never rises fails} -body {
    set table [sequence_table]
    dict set table en [lreverse [dict get $table en]]
    set times [dict get $table time]
    dict set table en [pwl {0 1.2 1e-6 1.2 1.001e-6 0 10e-6 0} $times]
    measure::sequence $table
} -returnCodes error -match glob -result {*EN never*}

# ------------------------------------------------------------------------------
# Regulate and power-down figures
# ------------------------------------------------------------------------------

# A regulate run from its preset state: EN high throughout, 0.6 us long. VOUT
# sits at 1.95 V until the first high regulation decision at 0.1 us, then
# ramps from 1.97 to 2.01 V.
proc regulate_table {decision_points en_points {pgood_points {0 1.2 0.6e-6 1.2}} {reset_points {0 1.2 0.6e-6 1.2}} {over_points {0 0 0.6e-6 0}}} {
    set times {}
    for {set i 0} {$i <= 600} {incr i} { lappend times [expr {$i * 1e-9}] }
    set table [dict create time $times]
    dict set table vout  [pwl {0 1.95 0.09999e-6 1.95 0.1e-6 1.97 0.6e-6 2.01} $times]
    dict set table pgood [pwl $pgood_points $times]
    dict set table en    [pwl $en_points $times]
    dict set table vdd   [pwl {0 1.2 0.6e-6 1.2} $times]
    dict set table idd   [pwl {0 100e-6 0.6e-6 100e-6} $times]
    dict set table load  [pwl {0 2e-6 0.6e-6 2e-6} $times]
    dict set table decision [pwl $decision_points $times]
    dict set table reset [pwl $reset_points $times]
    dict set table over  [pwl $over_points $times]
    foreach {name value} {run 1.2 armed 1.2 pgood_state 1.2 streak_0 0 streak_1 1.2 pg_count_0 1.2 pg_count_1 0 over_flag 0} {
        dict set table $name [lrepeat [llength $times] $value]
    }
    return $table
}

set decision_at_100ns {0 0 0.1e-6 0 0.10001e-6 1.2 0.2e-6 1.2 0.20001e-6 0 0.6e-6 0}
set enable_high {0 1.2 0.6e-6 1.2}

test regulate-window {the window runs from the first high regulation decision to the end} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high]]
    list [near [dict get $figures vout_mean_v] 1.99 1e-4] \
         [near [dict get $figures reg_high_us] 0.1 0.001] \
         [near [dict get $figures window_us] 0.5 0.001] \
         [near [dict get $figures ripple_mv] 40.0 0.1] \
         [near [dict get $figures vout_max_v] 2.01 1e-4]
} -result {1 1 1 1 1}

test regulate-edges {the first and last 100 ns of a rising window, in order} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high]]
    list [near [dict get $figures vout_first_v] 1.974 1e-4] \
         [near [dict get $figures vout_last_v] 2.006 1e-4] \
         [near [dict get $figures drift_mv] 32.0 0.1]
} -result {1 1 1}

test regulate-efficiency {supply current and efficiency over the window} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high]]
    set vout [dict get $figures vout_mean_v]
    list [near [dict get $figures idd_avg_ua] 100 0.01] \
         [near [dict get $figures load_ua] 2 0.0001] \
         [near [dict get $figures efficiency_pct] [expr {100.0 * $vout * 2e-6 / (1.2 * 100e-6)}] 0.001]
} -result {1 1 1}

test regulate-state {the preset state is read as logic levels, each bit in its place} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high]]
    lmap name {state_run state_armed state_pgood state_streak state_pg_count state_over} { dict get $figures $name }
} -result {1 1 1 2 1 0}

test regulate-state-between {a state that starts between the rails fails} -body {
    set table [regulate_table $decision_at_100ns $enable_high]
    dict set table armed [lrepeat 601 0.6]
    measure::regulate $table
} -returnCodes error -match glob -result {*armed starts at 0.6 V*}

test regulate-pgood-low {the time PGOOD spends low} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high {0 1.2 0.3e-6 1.2 0.30001e-6 0 0.35e-6 0 0.35001e-6 1.2 0.6e-6 1.2}]]
    near [dict get $figures pgood_low_ns] 50.0 0.05
} -result 1

test regulate-reset-low {the time a protection holds the sequencer in reset} -body {
    set low {0 1.2 0.4e-6 1.2 0.40001e-6 0 0.42e-6 0 0.42001e-6 1.2 0.6e-6 1.2}
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high $low $low]]
    list [near [dict get $figures reset_low_ns] 20.0 0.05] [near [dict get $figures pgood_low_ns] 20.0 0.05]
} -result {1 1}

test regulate-reset-high {no reset or over-voltage time while the protections hold still} -body {
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high]]
    list [dict get $figures reset_low_ns] [dict get $figures over_high_ns] [dict get $figures over_decisions]
} -result {0.0 0.0 0}

test regulate-over-high {the time the over-voltage decision stands high} -body {
    set over {0 0 0.3e-6 0 0.30001e-6 1.2 0.33e-6 1.2 0.33001e-6 0 0.6e-6 0}
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high {0 1.2 0.6e-6 1.2} {0 1.2 0.6e-6 1.2} $over]]
    near [dict get $figures over_high_ns] 30.0 0.05
} -result 1

test regulate-over-count {each rise of the over-voltage decision counts once} -body {
    set over {0 0 0.3e-6 0 0.30001e-6 1.2 0.32e-6 1.2 0.32001e-6 0 0.4e-6 0 0.40001e-6 1.2 0.42e-6 1.2 0.42001e-6 0 0.6e-6 0}
    set figures [measure::regulate [regulate_table $decision_at_100ns $enable_high {0 1.2 0.6e-6 1.2} {0 1.2 0.6e-6 1.2} $over]]
    list [dict get $figures over_decisions] [near [dict get $figures over_high_ns] 40.0 0.05]
} -result {2 1}

test regulate-no-decision {no window without a high regulation decision} -body {
    measure::regulate [regulate_table {0 0 0.6e-6 0} $enable_high]
} -returnCodes error -match glob -result {*no high regulation decision*}

test regulate-decision-high {a decision that starts high is no first decision} -body {
    measure::regulate [regulate_table {0 1.2 0.6e-6 1.2} $enable_high]
} -returnCodes error -match glob -result {*starts high*}

test regulate-short-window {a window shorter than 0.4 us fails} -body {
    measure::regulate [regulate_table {0 0 0.25e-6 0 0.25001e-6 1.2 0.6e-6 1.2} $enable_high]
} -returnCodes error -match glob -result {*shorter than 0.4 us*}

test regulate-enable-low {EN falling inside the run fails} -body {
    measure::regulate [regulate_table $decision_at_100ns {0 1.2 0.5e-6 1.2 0.50001e-6 0 0.6e-6 0}]
} -returnCodes error -match glob -result {*EN is not high*}

# A load step run from the regulation preset: 2 uA, 10 uA from 0.5 to 1.5 us,
# 2 uA again; VOUT dips to the given level at 0.55 us and to the other one
# at 1.8 us, and peaks at 2.01 V after the load returns
proc load_step_table {first_dip second_dip {pgood_points {0 1.2 2.5e-6 1.2}}} {
    set times {}
    for {set i 0} {$i <= 2500} {incr i} { lappend times [expr {$i * 1e-9}] }
    set table [dict create time $times]
    dict set table vout  [pwl [list 0 1.98 0.5e-6 1.98 0.55e-6 $first_dip 0.7e-6 1.96 1.5e-6 1.96 1.55e-6 2.01 1.7e-6 1.98 1.8e-6 $second_dip 1.9e-6 1.98 2.5e-6 1.98] $times]
    dict set table pgood [pwl $pgood_points $times]
    dict set table en    [pwl {0 1.2 2.5e-6 1.2} $times]
    dict set table load  [pwl {0 2e-6 0.5e-6 2e-6 0.51e-6 10e-6 1.5e-6 10e-6 1.51e-6 2e-6 2.5e-6 2e-6} $times]
    foreach {name value} {run 1.2 armed 1.2 pgood_state 1.2 streak_0 0 streak_1 0 pg_count_0 0 pg_count_1 0 over_flag 0} {
        dict set table $name [lrepeat [llength $times] $value]
    }
    return $table
}

test load-step-figures {every figure of a known load step} -body {
    set figures [measure::load_step [load_step_table 1.90 1.95]]
    list [near [dict get $figures vout_min_v] 1.90 1e-6] \
         [near [dict get $figures vout_mean_high_v] 1.96 1e-4] \
         [near [dict get $figures vout_max_after_v] 2.01 1e-6] \
         [near [dict get $figures load_low_ua] 2.0 1e-6] \
         [near [dict get $figures load_high_ua] 10.0 1e-6] \
         [near [dict get $figures pgood_low_ns] 0.0 1e-9]
} -result {1 1 1 1 1 1}

test load-step-lowest {the lowest VOUT is found in either segment} -body {
    list [near [dict get [measure::load_step [load_step_table 1.90 1.95]] vout_min_v] 1.90 1e-9] \
         [near [dict get [measure::load_step [load_step_table 1.95 1.90]] vout_min_v] 1.90 1e-9]
} -result {1 1}

test load-step-pgood {PGOOD low for 50 ns is counted} -body {
    set figures [measure::load_step [load_step_table 1.90 1.95 {0 1.2 0.6e-6 1.2 0.60001e-6 0 0.65e-6 0 0.65001e-6 1.2 2.5e-6 1.2}]]
    near [dict get $figures pgood_low_ns] 50.0 0.05
} -result 1

test load-step-none {a load that never steps fails} -body {
    set table [load_step_table 1.90 1.95]
    dict set table load [lrepeat 2501 2e-6]
    measure::load_step $table
} -returnCodes error -match glob -result {*never steps*}

test load-step-no-return {a load that never returns fails} -body {
    set table [load_step_table 1.90 1.95]
    dict set table load [pwl {0 2e-6 0.5e-6 2e-6 0.51e-6 10e-6 2.5e-6 10e-6} [dict get $table time]]
    measure::load_step $table
} -returnCodes error -match glob -result {*never steps back*}

test supply-not-positive {a supply current that is not positive fails} -body {
    set times {0 1e-6 2e-6}
    measure::supply [dict create time $times idd {0 -1e-6 0} vdd {1.2 1.2 1.2}] 0 2e-6 2.0 2e-6
} -returnCodes error -match glob -result {*not positive*}

test supply-known {supply current and efficiency of a known window} -body {
    set times {0 1e-6 2e-6}
    set figures [measure::supply [dict create time $times idd {20e-6 40e-6 60e-6} vdd {1.0 1.0 1.0}] 1e-6 2e-6 2.0 5e-6]
    list [near [dict get $figures idd_avg_ua] 50 1e-6] [near [dict get $figures efficiency_pct] 20 1e-6]
} -result {1 1}

test powerdown-rails {the mean current of each rail over the last microsecond} -body {
    set times {0 1e-6 2e-6 3e-6}
    set figures [measure::powerdown [dict create time $times idd {1e-6 1e-6 2e-7 4e-7} idd_rail {0 0 1e-8 1e-8}]]
    list [near [dict get $figures idd_pd_na] 300.0 1e-6] [near [dict get $figures idd_rail_pd_na] 10.0 1e-6]
} -result {1 1}


# ------------------------------------------------------------------------------
# Protections
# ------------------------------------------------------------------------------

# 1 ns grid over 0 to 2 us
proc grid {} {
    set times {}
    for {set i 0} {$i <= 2000} {incr i} { lappend times [expr {$i * 1e-9}] }
    return $times
}

test out-of-band-below {PGOOD high for 300 ns with VOUT below the band} -body {
    set times [grid]
    set table [dict create time $times \
        vout  [pwl {0 1.0 0.5e-6 1.0 0.5e-6 2.0 2e-6 2.0} $times] \
        pgood [pwl {0 0 0.2e-6 0 0.2e-6 1.2 2e-6 1.2} $times] \
        vdd   [lrepeat [llength $times] 1.2]]
    near [expr {1e9 * [measure::out_of_band_time $table]}] 300 2
} -result 1

test out-of-band-above {PGOOD high for 500 ns with VOUT above the band, low while it is out} -body {
    set times [grid]
    set table [dict create time $times \
        vout  [pwl {0 2.0 1e-6 2.0 1e-6 2.5 2e-6 2.5} $times] \
        pgood [pwl {0 1.2 1.5e-6 1.2 1.5e-6 0 2e-6 0} $times] \
        vdd   [lrepeat [llength $times] 1.2]]
    near [expr {1e9 * [measure::out_of_band_time $table]}] 500 2
} -result 1

test out-of-band-supply {PGOOD counts as high against the supply of the moment, above 0.1 V} -body {
    set times [grid]
    set table [dict create time $times \
        vout  [lrepeat [llength $times] 0.0] \
        pgood [pwl {0 0 2e-6 0.5} $times] \
        vdd   [pwl {0 0 2e-6 1.2} $times]]
    list [measure::out_of_band_time $table] \
         [near [expr {1e9 * [measure::out_of_band_time [dict replace $table pgood [pwl {0 0 2e-6 0.7} $times]]]}] 1833 2]
} -result {0.0 1}

test vdd-ramp-release {reset released at the last rise above half the supply} -body {
    set times [grid]
    set vdd [pwl {0 0 2e-6 1.2} $times]
    set rst {}
    foreach time $times supply $vdd {
        lappend rst [expr {($time < 0.3e-6 || ($time > 0.8e-6 && $time < 1.5e-6)) ? 0.0 : $supply}]
    }
    set table [dict create time $times vout [lrepeat [llength $times] 0.0] pgood [lrepeat [llength $times] 0.0] \
                   vdd $vdd rst $rst stress [pwl {0 0 1e-6 2.9 2e-6 2.5} $times]]
    set figures [measure::vdd_ramp $table]
    list [near [dict get $figures vdd_release_v] 0.9 0.002] [dict get $figures vstress_max_v] [dict get $figures pgood_out_of_band_ns]
} -result {1 2.9 0.0}

test vdd-ramp-held {reset never released fails} -body {
    set times [grid]
    measure::vdd_ramp [dict create time $times vout [lrepeat [llength $times] 0.0] pgood [lrepeat [llength $times] 0.0] \
                           vdd [pwl {0 0 2e-6 1.2} $times] rst [lrepeat [llength $times] 0.0] stress [lrepeat [llength $times] 0.0]]
} -returnCodes error -match glob -result {*never released*}

test late-vref-wake {wake-up from VREF settled, the later of PGOOD and band entry} -body {
    set times [grid]
    set table [dict create time $times \
        en    [pwl {0 0 0.1e-6 0 0.1e-6 1.2 2e-6 1.2} $times] \
        vdd   [lrepeat [llength $times] 1.2] \
        vref  [pwl {0 0 0.5e-6 0 0.6e-6 0.6 2e-6 0.6} $times] \
        vout  [pwl {0 0 0.6e-6 0 1.6e-6 2.0 2e-6 2.0} $times] \
        pgood [pwl {0 0 1.7e-6 0 1.7e-6 1.2 2e-6 1.2} $times]]
    set figures [measure::late_vref $table]
    list [near [dict get $figures vref_settled_us] 0.595 0.002] [near [dict get $figures wake_vref_us] 1.105 0.002] \
         [dict get $figures pgood_out_of_band_ns]
} -result {1 1 0.0}

test late-vref-early {VREF present at the start fails} -body {
    set times [grid]
    measure::late_vref [dict create time $times en [pwl {0 0 0.1e-6 0 0.1e-6 1.2 2e-6 1.2} $times] vdd [lrepeat [llength $times] 1.2] \
                            vref [lrepeat [llength $times] 0.6] vout [lrepeat [llength $times] 2.0] pgood [lrepeat [llength $times] 1.2]]
} -returnCodes error -match glob -result {*there at the start*}

test vref-fault-figures {highest VOUT, stress and out-of-band time after a VREF step} -body {
    set times [grid]
    set table [dict create time $times \
        en    [lrepeat [llength $times] 1.2] \
        vdd   [lrepeat [llength $times] 1.32] \
        vref  [pwl {0 0.6 0.2e-6 0.6 0.201e-6 1.32 2e-6 1.32} $times] \
        vout  [pwl {0 2.0 0.3e-6 2.2 2e-6 2.0} $times] \
        pgood [pwl {0 1.2 0.25e-6 1.2 0.25e-6 0 2e-6 0} $times] \
        stress [pwl {0 2.9 0.3e-6 3.1 2e-6 2.4} $times]]
    set figures [measure::vref_fault $table]
    list [dict get $figures vout_max_v] [dict get $figures vstress_max_v] [near [dict get $figures pgood_out_of_band_ns] 70 2]
} -result {2.2 3.1 1}

test vref-fault-no-step {a VREF that never reaches the supply fails} -body {
    set times [grid]
    measure::vref_fault [dict create time $times en [lrepeat [llength $times] 1.2] vdd [lrepeat [llength $times] 1.32] \
                             vref [lrepeat [llength $times] 0.6] vout [lrepeat [llength $times] 2.0] \
                             pgood [lrepeat [llength $times] 1.2] stress [lrepeat [llength $times] 2.9]]
} -returnCodes error -match glob -result {*does not step*}

# VREF stepped from 0.6 to 0.7 V at 0.2 us: VOUT rises from 2.0 V to 2.3 V by
# 1 us and holds, with PGOOD high throughout
proc vref_window_table {{vref_points {0 0.6 0.2e-6 0.6 0.201e-6 0.7 2e-6 0.7}}} {
    set times [grid]
    return [dict create time $times \
        en     [lrepeat [llength $times] 1.2] \
        vdd    [lrepeat [llength $times] 1.32] \
        vref   [pwl $vref_points $times] \
        vout   [pwl {0 2.0 0.2e-6 2.0 1e-6 2.3 2e-6 2.3} $times] \
        pgood  [lrepeat [llength $times] 1.32] \
        stress [pwl {0 2.9 1e-6 3.35 2e-6 3.35} $times]]
}

test vref-window-figures {level, end and peak of VOUT, stress, PGOOD and out-of-band time} -body {
    set figures [measure::vref_window [vref_window_table]]
    list [near [dict get $figures vref_v] 0.7 1e-6] [near [dict get $figures vout_end_v] 2.3 1e-6] \
         [dict get $figures vout_max_v] [dict get $figures vstress_max_v] [dict get $figures pgood_end] \
         [near [dict get $figures pgood_out_of_band_ns] 1480 2]
} -result {1 1 2.3 3.35 1 1}

test vref-window-pgood-low {PGOOD low at the end reads 0, and only its high time counts out of band} -body {
    set table [vref_window_table]
    dict set table pgood [pwl {0 1.32 0.6e-6 1.32 0.601e-6 0 2e-6 0} [dict get $table time]]
    set figures [measure::vref_window $table]
    list [dict get $figures pgood_end] [near [dict get $figures pgood_out_of_band_ns] 80 2]
} -result {0 1}

test vref-window-no-step {a VREF that never steps fails} -body {
    measure::vref_window [vref_window_table {0 0.6 2e-6 0.6}]
} -returnCodes error -match glob -result {*does not step*}

# VOUT ramps from 2.0 V at 0.1 us to 2.2 V at 0.3 us, 1 V/us: it crosses 2.06 V
# at 0.16 us and the band's top at 0.22 us
proc overdrive_table {pgood_points} {
    set times [grid]
    return [dict create time $times \
        en    [lrepeat [llength $times] 1.2] \
        vdd   [lrepeat [llength $times] 1.2] \
        vout  [pwl {0 2.0 0.1e-6 2.0 0.3e-6 2.2 2e-6 2.2} $times] \
        over  [pwl {0 0 0.16e-6 0 0.16e-6 1.2 2e-6 1.2} $times] \
        pgood [pwl $pgood_points $times]]
}

test overdrive-figures {highest VOUT, VOUT at the over-voltage decision and at PGOOD's fall} -body {
    set figures [measure::overdrive [overdrive_table {0 1.2 0.17e-6 1.2 0.17e-6 0 2e-6 0}]]
    list [dict get $figures vout_max_v] [near [dict get $figures vout_over_v] 2.06 0.002] \
         [near [dict get $figures vout_pgood_fall_v] 2.07 0.002] [dict get $figures pgood_out_of_band_ns]
} -result {2.2 1 1 0.0}

test overdrive-late-fall {PGOOD falling after VOUT leaves the band counts out of band} -body {
    set figures [measure::overdrive [overdrive_table {0 1.2 0.25e-6 1.2 0.25e-6 0 2e-6 0}]]
    near [dict get $figures pgood_out_of_band_ns] 30 2
} -result 1

test overdrive-no-fall {PGOOD that never falls leaves no fall voltage} -body {
    set figures [measure::overdrive [overdrive_table {0 1.2 2e-6 1.2}]]
    list [dict exists $figures vout_pgood_fall_v] [expr {[dict get $figures pgood_out_of_band_ns] > 1000}]
} -result {0 1}

test overdrive-in-band {a drive that leaves VOUT in the band fails} -body {
    set times [grid]
    measure::overdrive [dict create time $times en [lrepeat [llength $times] 1.2] vdd [lrepeat [llength $times] 1.2] \
                            vout [lrepeat [llength $times] 2.05] over [lrepeat [llength $times] 0] \
                            pgood [lrepeat [llength $times] 1.2]]
} -returnCodes error -match glob -result {*never leaves the band*}

# CLK at 50 MHz, stopped from 0.3 to 0.8 us, with PGOOD and VOUT as given
proc clock_stop_table {pgood vout} {
    set times [grid]
    set clk {}
    foreach time $times {
        set running [expr {$time < 0.3e-6 || $time >= 0.8e-6}]
        lappend clk [expr {$running && (int(round($time * 1e9)) / 10) % 2 ? 1.2 : 0.0}]
    }
    dict create time $times clk $clk \
        en    [lrepeat [llength $times] 1.2] \
        vdd   [lrepeat [llength $times] 1.2] \
        vout  [pwl $vout $times] \
        pgood [pwl $pgood $times]
}

test clock-stop-figures {PGOOD fall after the last edge and return after the first} -body {
    set figures [measure::clock_stop [clock_stop_table \
        {0 1.2 0.55e-6 1.2 0.55e-6 0 0.95e-6 0 0.95e-6 1.2 2e-6 1.2} {0 1.98 0.8e-6 1.93 2e-6 1.99}]]
    list [near [dict get $figures pgood_fall_ns] 250 2] [near [dict get $figures pgood_back_ns] 141 2] \
         [dict get $figures vout_min_v] [near [dict get $figures vout_pgood_fall_v] 1.9456 0.0005] \
         [dict get $figures pgood_out_of_band_ns]
} -result {1 1 1.93 1 0.0}

test clock-stop-out-of-band {PGOOD high while VOUT is under the band counts} -body {
    # VOUT crosses 1.88 V at 0.5 us, PGOOD falls at 0.6 us: 100 ns out of band
    set figures [measure::clock_stop [clock_stop_table \
        {0 1.2 0.6e-6 1.2 0.6e-6 0 2e-6 0} {0 1.98 0.3e-6 1.98 0.7e-6 1.78 2e-6 1.78}]]
    list [near [dict get $figures pgood_out_of_band_ns] 100 2] [near [dict get $figures pgood_fall_ns] 300 2] \
         [dict exists $figures pgood_back_ns]
} -result {1 1 0}

test clock-stop-late-fall {a PGOOD fall after the restart is no detect time} -body {
    set figures [measure::clock_stop [clock_stop_table \
        {0 1.2 0.85e-6 1.2 0.85e-6 0 2e-6 0} {0 1.98 2e-6 1.98}]]
    dict exists $figures pgood_fall_ns
} -result 0

test clock-stop-running {a clock that never stops fails} -body {
    set table [clock_stop_table {0 1.2 2e-6 1.2} {0 1.98 2e-6 1.98}]
    set clk {}
    foreach time [dict get $table time] { lappend clk [expr {(int(round($time * 1e9)) / 10) % 2 ? 1.2 : 0.0}] }
    dict set table clk $clk
    measure::clock_stop $table
} -returnCodes error -match glob -result {*never stops*}

test clock-stop-pgood-low {PGOOD low when CLK stops fails} -body {
    measure::clock_stop [clock_stop_table {0 0 2e-6 0} {0 1.98 2e-6 1.98}]
} -returnCodes error -match glob -result {*PGOOD is low when CLK stops*}

test clock-stop-no-clk {a table without CLK fails} -setup {
    set path [makeFile "time vout pgood en vdd\n0 1.98 1.2 1.2 1.2\n1e-9 1.98 1.2 1.2 1.2\n" measure_clock_stop.dat]
} -body {
    measure::main [list clock_stop $path]
} -returnCodes error -match glob -result {*no column clk*}

# The VREF source is released at 0.1005 us, the middle of its gate's 1 ns step
proc vref_open_table {vout_points pgood_points rst_points {release_points {0 3.3 0.1e-6 3.3 0.1e-6 0 2e-6 0}}} {
    set times [grid]
    return [dict create time $times \
        en      [lrepeat [llength $times] 1.2] \
        vdd     [lrepeat [llength $times] 1.08] \
        vout    [pwl $vout_points $times] \
        pgood   [pwl $pgood_points $times] \
        rst     [pwl $rst_points $times] \
        release [pwl $release_points $times]]
}

test vref-open-figures {PGOOD's fall, the reset and the lowest VOUT up to the reset} -body {
    set figures [measure::vref_open [vref_open_table {0 1.98 0.1e-6 1.98 0.9e-6 1.90 1.1e-6 1.85 2e-6 1.85} \
                                         {0 1.08 0.25e-6 1.08 0.25e-6 0 2e-6 0} {0 1.08 1e-6 1.08 1e-6 0 2e-6 0}]]
    list [near [dict get $figures pgood_fall_ns] 150 2] [near [dict get $figures reset_ns] 900 2] \
         [near [dict get $figures vout_min_v] 1.875 0.001] [dict get $figures pgood_out_of_band_ns]
} -result {1 1 1 0.0}

test vref-open-early-dip {a dip ahead of the reset is lower than VOUT at the reset} -body {
    set figures [measure::vref_open [vref_open_table {0 1.98 0.3e-6 1.90 0.5e-6 1.95 2e-6 1.95} \
                                         {0 1.08 0.25e-6 1.08 0.25e-6 0 2e-6 0} {0 1.08 1e-6 1.08 1e-6 0 2e-6 0}]]
    near [dict get $figures vout_min_v] 1.90 0.001
} -result 1

test vref-open-late-fall {PGOOD falling 200 ns after VOUT leaves the band} -body {
    set figures [measure::vref_open [vref_open_table {0 1.98 0.1e-6 1.98 0.8e-6 1.88 1e-6 1.86 2e-6 1.86} \
                                         {0 1.08 1e-6 1.08 1e-6 0 2e-6 0} {0 1.08 1.5e-6 1.08 1.5e-6 0 2e-6 0}]]
    list [near [dict get $figures pgood_out_of_band_ns] 200 2] [near [dict get $figures pgood_fall_ns] 900 2] \
         [near [dict get $figures reset_ns] 1400 2]
} -result {1 1 1}

test vref-open-no-reset {a reset gate that rises is no reset, and the lowest VOUT spans the run} -body {
    set figures [measure::vref_open [vref_open_table {0 1.98 1.5e-6 1.70 2e-6 1.75} \
                                         {0 1.08 0.25e-6 1.08 0.25e-6 0 2e-6 0} {0 0 0.5e-6 0 0.5e-6 1.08 2e-6 1.08}]]
    list [dict exists $figures reset_ns] [dict get $figures vout_min_v]
} -result {0 1.7}

test vref-open-never-released {a source that is never released fails} -body {
    measure::vref_open [vref_open_table {0 1.98 2e-6 1.98} {0 1.08 2e-6 1.08} {0 1.08 2e-6 1.08} {0 3.3 2e-6 3.3}]
} -returnCodes error -match glob -result {*never released*}

test vref-open-pgood-low {PGOOD low at the release fails} -body {
    measure::vref_open [vref_open_table {0 1.98 2e-6 1.98} {0 0 2e-6 0} {0 1.08 2e-6 1.08}]
} -returnCodes error -match glob -result {*PGOOD is low*}

test vref-open-missing-column {a table without the reset column fails} -body {
    set path [makeFile {} vref_open_short.dat]
    write_table $path [dict remove [vref_open_table {0 1.98 2e-6 1.98} {0 1.08 2e-6 1.08} {0 1.08 2e-6 1.08}] rst]
    exec tclsh [file join [file dirname [info script]] .. bench measure.tcl] vref_open $path
} -returnCodes error -match glob -result {*no column rst*} -cleanup {
    removeFile vref_open_short.dat
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

test table-round-trip {a written table reads back} -setup {
    set path [makeFile {} measure_round.dat]
} -body {
    write_table $path [dict create time {0 1 2} idd {1e-6 2e-6 3e-6}]
    dict get [measure::read_table $path idd] idd
} -result {1e-6 2e-6 3e-6}

test table-missing {a missing table fails} -body {
    measure::read_table /nonexistent/milbo.dat idd
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled line fails} -setup {
    set path [makeFile "time idd\n0 1e-6\n1 x2\n" measure_garbled.dat]
} -body {
    measure::read_table $path idd
} -returnCodes error -match glob -result {*not a number*}

test table-short-line {a line with a missing value fails} -setup {
    set path [makeFile "time idd\n0 1e-6\n1\n" measure_short.dat]
} -body {
    measure::read_table $path idd
} -returnCodes error -match glob -result {*values, not*}

test table-empty {an empty table fails} -body {
    measure::read_table [file join $cases table_empty.dat] vout
} -returnCodes error -match glob -result {*is empty*}

test table-nan {a number spelt nan fails} -setup {
    set path [makeFile "time idd\n0 1e-6\n1 -nan\n" measure_nan.dat]
} -body {
    measure::read_table $path idd
} -returnCodes error -match glob -result {*'-nan' is not a number*}

test table-letter {a letter inside a number fails} -body {
    measure::read_table [file join $cases table_garbled.dat] vout
} -returnCodes error -match glob -result {*line 4: '2.4O00000e-03' is not a number*}

test table-no-column {a missing column fails} -setup {
    set path [makeFile "time idd\n0 1e-6\n1 2e-6\n" measure_column.dat]
} -body {
    measure::read_table $path {idd vout}
} -returnCodes error -match glob -result {*no column vout*}

test command-fails {the command exits non-zero on a missing table} -body {
    exec tclsh [file join [file dirname [info script]] .. bench measure.tcl] sequence /nonexistent/milbo.dat
} -returnCodes error -match glob -result {*no table*}

cleanupTests
