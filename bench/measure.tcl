# ==============================================================================
# measure.tcl  --  Figures of the macro benches from waveform tables
# ==============================================================================
# Usage: tclsh bench/measure.tcl KIND TABLE, KIND one of sequence, regulate,
# load_step, powerdown, late_vref, vdd_ramp, vref_fault, vref_open, overdrive,
# clock_stop
# TABLE is written by the deck's wrdata with wr_singlescale and wr_vecnames:
# a header line of names, then one row of numbers a time point.

namespace eval measure {
    variable band_low   1.88
    variable band_high  2.12
    variable off_level  0.1
    variable load       2e-6
    variable settle     0.2e-6
    variable window_min 0.4e-6
    variable edge_span  0.1e-6
    variable window     1e-6
    variable peak_span  1e-6
}

proc measure::fail {message} {
    error "measure: $message" {} MEASURE
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc measure::read_table {path wanted} {
    if {![file readable $path]} { fail "no table $path" }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} { fail "$path is empty" }
    set lines [split $text "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} { fail "$path has no header starting with time" }
    foreach name $wanted {
        if {$name ni $names} { fail "$path has no column $name" }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set count [llength $names]
    set previous -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} { fail "$path line $number has [llength $words] values, not $count" }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "$path line $number: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
        set time [lindex $words 0]
        if {$time < $previous} { fail "$path line $number: time runs backwards" }
        set previous $time
    }
    if {[llength [dict get $columns time]] < 2} { fail "$path holds fewer than two time points" }
    return $columns
}

# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

# Times at which values cross level, rising, falling or either
proc measure::crossings {times values level {direction either}} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising  [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 >= $level && $v1 < $level}]
        if {($rising && $direction ne "falling") || ($falling && $direction ne "rising")} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Value at time, linearly interpolated
proc measure::at {times values time} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$time <= $t0} { return $v0 }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Points inside a window, with interpolated end points
proc measure::clip {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        fail "window $from to $to lies outside the run"
    }
    set clipped_times [list $from]
    set clipped_values [list [at $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend clipped_times $t
            lappend clipped_values $v
        }
    }
    lappend clipped_times $to
    lappend clipped_values [at $times $values $to]
    return [list $clipped_times $clipped_values]
}

# Time average by the trapezoid rule
proc measure::mean {times values from to} {
    lassign [clip $times $values $from $to] window_times window_values
    set area 0.0
    set t0 [lindex $window_times 0]
    set v0 [lindex $window_values 0]
    foreach t1 [lrange $window_times 1 end] v1 [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::extremes {times values from to} {
    lassign [clip $times $values $from $to] - window_values
    return [list [tcl::mathfunc::min {*}$window_values] [tcl::mathfunc::max {*}$window_values]]
}

# First rising or falling edge of a logic signal after a time, or ""
proc measure::edge_after {times values level direction after} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} { return $time }
    }
    return ""
}

# Time at which values last entered [low, high] before a time, or "" if they
# are outside the band then
proc measure::band_entry {times values low high from to} {
    set inside [expr {[at $times $values $to] >= $low && [at $times $values $to] <= $high}]
    if {!$inside} { return "" }
    set entry $from
    foreach time [concat [crossings $times $values $low] [crossings $times $values $high]] {
        if {$time > $entry && $time <= $to} { set entry $time }
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

# Enable and disable edges from the EN column, at half its high level
proc measure::enable_edges {table} {
    set times [dict get $table time]
    set enable [dict get $table en]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    if {$level < 0.3} { fail "EN never rises" }
    set rise [edge_after $times $enable $level rising [lindex $times 0]]
    if {$rise eq ""} { fail "EN never rises" }
    set fall [edge_after $times $enable $level falling $rise]
    return [list $level $rise $fall]
}

# Mean supply current over a window, and the efficiency of delivering load
# at vout from it
proc measure::supply {table from to vout load} {
    set times [dict get $table time]
    set idd [mean $times [dict get $table idd] $from $to]
    set vdd [mean $times [dict get $table vdd] $from $to]
    if {$idd <= 0} { fail "the supply current in the window is not positive" }
    return [dict create idd_avg_ua [expr {1e6 * $idd}] \
                efficiency_pct [expr {100.0 * $vout * $load / ($vdd * $idd)}]]
}

proc measure::sequence {table} {
    variable band_low
    variable band_high
    variable off_level
    variable load
    variable window
    variable peak_span
    set times [dict get $table time]
    set vout  [dict get $table vout]
    set pgood [dict get $table pgood]
    lassign [enable_edges $table] level en_rise en_fall
    if {$en_fall eq ""} { fail "EN never falls" }
    set from [expr {$en_fall - $window}]
    set to $en_fall

    # Wake-up
    set pg_rise [edge_after $times $pgood $level rising $en_rise]
    set entry [band_entry $times $vout $band_low $band_high $en_rise $to]
    set figures [dict create]
    if {$pg_rise ne "" && $pg_rise < $to && $entry ne ""} {
        dict set figures wake_us [expr {1e6 * (max($pg_rise, $entry) - $en_rise)}]
    }
    if {$pg_rise ne "" && $pg_rise + $peak_span < $to} {
        dict set figures vout_peak_pg_v [lindex [extremes $times $vout $pg_rise [expr {$pg_rise + $peak_span}]] 1]
    }

    # Regulation window
    lassign [extremes $times $vout $from $to] low high
    set mean [mean $times $vout $from $to]
    dict set figures vout_mean_v $mean
    dict set figures ripple_mv [expr {1e3 * ($high - $low)}]
    set figures [dict merge $figures [supply $table $from $to $mean $load]]

    # Power-down
    set off [crossings $times $vout $off_level falling]
    set last [lindex $off end]
    if {$last ne "" && $last > $en_fall && [lindex $vout end] < $off_level} {
        dict set figures toff_us [expr {1e6 * ($last - $en_fall)}]
    }
    dict set figures vstress_max_v [tcl::mathfunc::max {*}[dict get $table stress]]
    dict set figures vnode_min_v [tcl::mathfunc::min {*}[dict get $table floor]]
    dict set figures vwell_min_v [tcl::mathfunc::min {*}[dict get $table wells]]

    # Function: discharged and not good before EN, good through the window,
    # in band, not good and discharged after EN falls
    set pg_levels_window [extremes $times $pgood $from $to]
    set ok [expr {
        [at $times $vout $en_rise] < $off_level
        && [tcl::mathfunc::max {*}[lindex [clip $times $pgood [lindex $times 0] $en_rise] 1]] < $level
        && [dict exists $figures wake_us]
        && [lindex $pg_levels_window 0] > $level
        && $low >= $band_low && $high <= $band_high
        && [dict exists $figures toff_us]
        && [lindex $pgood end] < $level
        && [edge_after $times $pgood $level falling $en_fall] ne ""
        && [edge_after $times $pgood $level falling $en_fall] - $en_fall < 50e-9
    }]
    dict set figures function_ok $ok
    return $figures
}

# Regulation from a preset state between the two trips: EN is high through
# the run, the regulation decision starts low, and the window runs from its
# first high decision to the end of the run, at least window_min long
proc measure::regulate {table} {
    variable window_min
    variable edge_span
    set times [dict get $table time]
    set level [enable_held $table]
    set start [lindex $times 0]
    set figures [preset_state $table $level]

    # Window from the first high regulation decision
    set decision [dict get $table decision]
    if {[lindex $decision 0] >= $level} { fail "the regulation decision starts high" }
    set first_high [edge_after $times $decision $level rising $start]
    if {$first_high eq ""} { fail "no high regulation decision, so there is no regulation window" }
    set from $first_high
    set to [lindex $times end]
    if {$to - $from < $window_min} {
        fail [format "the window after the first high regulation decision is %.3g us, shorter than %.3g us" \
                  [expr {1e6 * ($to - $from)}] [expr {1e6 * $window_min}]]
    }

    # Output over the window, and over its first and last edge_span
    set vout [dict get $table vout]
    lassign [extremes $times $vout $from $to] low high
    set vout_mean [mean $times $vout $from $to]
    set first [mean $times $vout $from [expr {$from + $edge_span}]]
    set last [mean $times $vout [expr {$to - $edge_span}] $to]
    dict set figures vout_mean_v $vout_mean
    dict set figures vout_first_v $first
    dict set figures vout_last_v $last
    dict set figures drift_mv [expr {1e3 * ($last - $first)}]
    dict set figures ripple_mv [expr {1e3 * ($high - $low)}]
    dict set figures vout_max_v $high
    dict set figures reg_high_us [expr {1e6 * ($first_high - $start)}]
    dict set figures window_us [expr {1e6 * ($to - $from)}]
    dict set figures pgood_low_ns [expr {1e9 * [time_below $times [dict get $table pgood] $level $start $to]}]
    # Time a protection holds the sequencer in reset: the power-on detector,
    # the reference check or the clock monitor
    dict set figures reset_low_ns [expr {1e9 * [time_below $times [dict get $table reset] $level $start $to]}]
    # Time the over-voltage decision stands high
    set over_negated [lmap value [dict get $table over] {expr {-$value}}]
    dict set figures over_high_ns [expr {1e9 * [time_below $times $over_negated [expr {-$level}] $start $to]}]
    # High over-voltage decisions, each a rise of the latch output
    dict set figures over_decisions [llength [crossings $times [dict get $table over] $level rising]]

    # Supply current and efficiency at the deck's own load
    set load [mean $times [dict get $table load] $from $to]
    dict set figures load_ua [expr {1e6 * $load}]
    return [dict merge $figures [supply $table $from $to $vout_mean $load]]
}

# Load step from a preset state in regulation: the lowest VOUT over the run,
# the mean at the high load from settle after the step, the peak after the
# load returns, and the time PGOOD spends low
proc measure::load_step {table} {
    variable settle
    set times [dict get $table time]
    set level [enable_held $table]
    set start [lindex $times 0]
    set end [lindex $times end]
    set figures [preset_state $table $level]

    set load [dict get $table load]
    set low [tcl::mathfunc::min {*}$load]
    set high [tcl::mathfunc::max {*}$load]
    if {$high <= $low} { fail "the load never steps" }
    set middle [expr {0.5 * ($low + $high)}]
    set rise [edge_after $times $load $middle rising $start]
    if {$rise eq ""} { fail "the load never steps up" }
    set fall [edge_after $times $load $middle falling $rise]
    if {$fall eq ""} { fail "the load never steps back" }
    if {$fall - $rise <= $settle} { fail "the high load lasts no longer than the settling time" }

    set vout [dict get $table vout]
    dict set figures vout_min_v [lindex [extremes $times $vout $start $end] 0]
    dict set figures vout_mean_high_v [mean $times $vout [expr {$rise + $settle}] $fall]
    dict set figures vout_max_after_v [lindex [extremes $times $vout $fall $end] 1]
    dict set figures load_low_ua [expr {1e6 * $low}]
    dict set figures load_high_ua [expr {1e6 * $high}]
    dict set figures pgood_low_ns [expr {1e9 * [time_below $times [dict get $table pgood] $level $start $end]}]
    return $figures
}

# Logic level of EN, which must be high through the run
proc measure::enable_held {table} {
    set enable [dict get $table en]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    if {$level < 0.3} { fail "EN is never high" }
    if {[tcl::mathfunc::min {*}$enable] < $level} { fail "EN is not high through the run" }
    return $level
}

# Sequencer state at the start of a preset run, as logic levels; a column
# that starts between the rails fails
proc measure::preset_state {table level} {
    set bits [dict create]
    foreach name {run armed pgood_state streak_0 streak_1 pg_count_0 pg_count_1 over_flag} {
        set value [lindex [dict get $table $name] 0]
        if {abs($value - $level) < 0.5 * $level} { fail "the preset state $name starts at $value V, between the rails" }
        dict set bits $name [expr {$value > $level}]
    }
    return [dict create \
        state_run      [dict get $bits run] \
        state_armed    [dict get $bits armed] \
        state_pgood    [dict get $bits pgood_state] \
        state_streak   [expr {[dict get $bits streak_0] + 2 * [dict get $bits streak_1]}] \
        state_pg_count [expr {[dict get $bits pg_count_0] + 2 * [dict get $bits pg_count_1]}] \
        state_over     [dict get $bits over_flag]]
}

# Time that values spend below level between two times
proc measure::time_below {times values level from to} {
    lassign [clip $times $values $from $to] window_times window_values
    set below 0.0
    set t0 [lindex $window_times 0]
    set v0 [lindex $window_values 0]
    foreach t1 [lrange $window_times 1 end] v1 [lrange $window_values 1 end] {
        if {$v0 < $level && $v1 < $level} {
            set below [expr {$below + $t1 - $t0}]
        } elseif {($v0 < $level) != ($v1 < $level)} {
            set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            set below [expr {$below + ($v0 < $level ? $crossing - $t0 : $t1 - $crossing)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $below
}

# Mean supply current over the last microsecond, EN low
proc measure::powerdown {table} {
    set times [dict get $table time]
    set end [lindex $times end]
    set figures [dict create]
    foreach name [dict keys $table] {
        if {[string match idd* $name]} {
            dict set figures ${name}_pd_na [expr {1e9 * [mean $times [dict get $table $name] [expr {$end - 1e-6}] $end]}]
        }
    }
    if {![dict exists $figures idd_pd_na]} { fail "no idd column" }
    return $figures
}

# ------------------------------------------------------------------------------
# Protections
# ------------------------------------------------------------------------------

# Time that PGOOD is high while VOUT is outside the band. PGOOD counts as high
# above half of the supply of the moment, once the supply is above 0.1 V.
proc measure::out_of_band_time {table} {
    variable band_low
    variable band_high
    set times [dict get $table time]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            vout [lrange [dict get $table vout] 0 end-1] pgood [lrange [dict get $table pgood] 0 end-1] \
            vdd [lrange [dict get $table vdd] 0 end-1] {
        if {$vdd > 0.1 && $pgood > 0.5 * $vdd && ($vout < $band_low || $vout > $band_high)} {
            set total [expr {$total + $t1 - $t0}]
        }
    }
    return $total
}

# Reference arriving after EN: the out-of-band time, and the wake-up counted
# from VREF settled, its first rise through 95 % of its final value. The
# comparators' kickback dips the pin by about 15 mV, so a tighter band would
# not hold.
proc measure::late_vref {table} {
    variable band_low
    variable band_high
    set times [dict get $table time]
    lassign [enable_edges $table] level en_rise
    set vref [dict get $table vref]
    if {[lindex $vref end] < 0.3} { fail "VREF never arrives" }
    if {[lindex $vref 0] > 0.1} { fail "VREF is there at the start" }
    set settled [edge_after $times $vref [expr {0.95 * [lindex $vref end]}] rising [lindex $times 0]]
    set figures [dict create pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}]]
    dict set figures vref_settled_us [expr {1e6 * $settled}]
    set pg_rise [edge_after $times [dict get $table pgood] $level rising [lindex $times 0]]
    set entry [band_entry $times [dict get $table vout] $band_low $band_high $settled [lindex $times end]]
    if {$pg_rise ne "" && $entry ne ""} {
        dict set figures wake_vref_us [expr {1e6 * (max($pg_rise, $entry) - $settled)}]
    }
    return $figures
}

# Supply ramp with EN tied high: the supply at which reset is last released,
# the out-of-band time and the stress
proc measure::vdd_ramp {table} {
    set times [dict get $table time]
    set vdd [dict get $table vdd]
    if {[lindex $vdd 0] > 0.1} { fail "the supply does not ramp from 0 V" }
    if {[lindex $vdd end] < 1.0} { fail "the supply never reaches 1 V" }
    set release [lindex $times 0]
    set below 0
    foreach time $times reset [dict get $table rst] supply $vdd {
        if {$reset < 0.5 * $supply} {
            set below 1
        } elseif {$below} {
            set release $time
            set below 0
        }
    }
    if {$below} { fail "reset is never released" }
    return [dict create \
        vdd_release_v        [at $times $vdd $release] \
        pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}] \
        vstress_max_v        [tcl::mathfunc::max {*}[dict get $table stress]]]
}

# VREF stepped to the supply in regulation: the highest VOUT, the stress and
# the out-of-band time
proc measure::vref_fault {table} {
    set times [dict get $table time]
    enable_held $table
    set vref [dict get $table vref]
    if {[lindex $vref 0] > 0.7 || [lindex $vref end] < 0.9 * [lindex [dict get $table vdd] end]} {
        fail "VREF does not step from its level to the supply"
    }
    return [step_figures $table]
}

# Highest VOUT and stress over the run, and the time PGOOD is high out of band,
# of a run with VREF stepped
proc measure::step_figures {table} {
    return [dict create \
        vout_max_v           [tcl::mathfunc::max {*}[dict get $table vout]] \
        vstress_max_v        [tcl::mathfunc::max {*}[dict get $table stress]] \
        pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}]]
}

# VREF stepped to a level inside the reference window in regulation: the
# level reached, VOUT at the end and at its highest, the stress, PGOOD at the
# end and the out-of-band time
proc measure::vref_window {table} {
    variable edge_span
    set times [dict get $table time]
    set level [enable_held $table]
    set end [lindex $times end]
    set from [expr {$end - $edge_span}]
    set vref [dict get $table vref]
    set reached [mean $times $vref $from $end]
    if {abs($reached - [lindex $vref 0]) < 0.01} { fail "VREF does not step from its level" }
    return [dict merge [step_figures $table] [dict create \
        vref_v     $reached \
        vout_end_v [mean $times [dict get $table vout] $from $end] \
        pgood_end  [expr {[lindex [dict get $table pgood] end] >= $level}]]]
}

# VREF pin released in regulation: the time PGOOD is high out of band, PGOOD's
# fall and the reset after the release, and the lowest VOUT up to the reset
# (up to the end of the run when reset never comes)
proc measure::vref_open {table} {
    set times [dict get $table time]
    set level [enable_held $table]
    set release [dict get $table release]
    set release_level [expr {0.5 * [lindex $release 0]}]
    set released [edge_after $times $release $release_level falling [lindex $times 0]]
    if {$released eq ""} { fail "the VREF source is never released" }
    set pgood [dict get $table pgood]
    if {[at $times $pgood $released] < $level} { fail "PGOOD is low when VREF is released" }

    set figures [dict create pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}]]
    set fall [edge_after $times $pgood $level falling $released]
    if {$fall ne ""} { dict set figures pgood_fall_ns [expr {1e9 * ($fall - $released)}] }
    set reset [edge_after $times [dict get $table rst] $level falling $released]
    set to [expr {$reset eq "" ? [lindex $times end] : $reset}]
    if {$reset ne ""} { dict set figures reset_ns [expr {1e9 * ($reset - $released)}] }
    dict set figures vout_min_v [lindex [extremes $times [dict get $table vout] [lindex $times 0] $to] 0]
    return $figures
}

# VOUT driven above the band from outside in regulation: the highest VOUT,
# VOUT at the first over-voltage decision and at PGOOD's fall, and the
# out-of-band time
proc measure::overdrive {table} {
    variable band_high
    set times [dict get $table time]
    set level [enable_held $table]
    set vout [dict get $table vout]
    set high [tcl::mathfunc::max {*}$vout]
    if {$high <= $band_high} { fail [format "VOUT reaches %.4f V and never leaves the band" $high] }
    set pgood [dict get $table pgood]
    if {[lindex $pgood 0] < $level} { fail "PGOOD is low at the start" }
    set figures [dict create vout_max_v $high pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}]]
    set over [edge_after $times [dict get $table over] $level rising [lindex $times 0]]
    if {$over ne ""} { dict set figures vout_over_v [at $times $vout $over] }
    set fall [edge_after $times $pgood $level falling [lindex $times 0]]
    if {$fall ne ""} { dict set figures vout_pgood_fall_v [at $times $vout $fall] }
    return $figures
}

# CLK stopped and restarted in regulation: PGOOD's fall after the last edge
# and VOUT then, its return after the first edge, the lowest VOUT and the
# out-of-band time. A fall after the restart is no detect time.
proc measure::clock_stop {table} {
    variable settle
    set times [dict get $table time]
    set level [enable_held $table]
    set edges [crossings $times [dict get $table clk] $level]
    set stop ""
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {$next - $previous > $settle} {
            set stop $previous
            set restart $next
            break
        }
    }
    if {$stop eq ""} { fail "CLK never stops for more than [expr {1e9 * $settle}] ns" }
    set pgood [dict get $table pgood]
    if {[at $times $pgood $stop] < $level} { fail "PGOOD is low when CLK stops" }
    set figures [dict create \
        vout_min_v           [tcl::mathfunc::min {*}[dict get $table vout]] \
        pgood_out_of_band_ns [expr {1e9 * [out_of_band_time $table]}]]
    set fall [edge_after $times $pgood $level falling $stop]
    if {$fall ne "" && $fall < $restart} {
        dict set figures pgood_fall_ns [expr {1e9 * ($fall - $stop)}]
        dict set figures vout_pgood_fall_v [at $times [dict get $table vout] $fall]
    }
    set back [edge_after $times $pgood $level rising $restart]
    if {$back ne ""} { dict set figures pgood_back_ns [expr {1e9 * ($back - $restart)}] }
    return $figures
}

proc measure::main {arguments} {
    if {[llength $arguments] != 2} { fail "usage: measure.tcl KIND TABLE" }
    lassign $arguments kind path
    set wanted [dict get {
        sequence   {vout pgood en vdd idd stress floor wells}
        regulate   {vout pgood en vdd idd load decision reset over run armed pgood_state streak_0 streak_1 pg_count_0 pg_count_1}
        load_step  {vout pgood en load run armed pgood_state streak_0 streak_1 pg_count_0 pg_count_1}
        powerdown  {idd}
        late_vref  {vout pgood en vdd vref}
        vdd_ramp   {vout pgood vdd rst stress}
        vref_fault {vout pgood en vdd vref stress}
        vref_window {vout pgood en vdd vref stress}
        overdrive  {vout pgood en vdd over}
        vref_open  {vout pgood en vdd release rst}
        clock_stop {vout pgood en vdd clk}
    } $kind]
    set figures [$kind [read_table $path $wanted]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {measure::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
