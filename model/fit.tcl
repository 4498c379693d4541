# ==============================================================================
# fit.tcl  --  Thevenin fits of the pump branches from waveforms
# ==============================================================================

namespace eval fit {
    variable grid_points 80
    variable golden_steps 60
}

proc fit::fail {message} {
    error "fit: $message" {} FIT
}

# ------------------------------------------------------------------------------
# Per-period samples
# ------------------------------------------------------------------------------

# Mean of values over each whole period from start, by the trapezoid rule.
# Returns one mean a period that lies inside the run.
proc fit::period_means {times values start period} {
    if {$period <= 0} { fail "period must be positive" }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first} { fail "the first period starts before the run" }
    set count [expr {int(floor(($last - $start) / $period + 1e-9))}]
    if {$count < 1} { fail "the run holds no whole period" }
    set means {}
    set index 0
    set points [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        set to [expr {$from + $period}]
        while {$index < $points - 2 && [lindex $times [expr {$index + 1}]] <= $from} { incr index }
        set area 0.0
        set j $index
        while {$j < $points - 1} {
            set t0 [lindex $times $j]
            set t1 [lindex $times [expr {$j + 1}]]
            if {$t0 >= $to} break
            set v0 [lindex $values $j]
            set v1 [lindex $values [expr {$j + 1}]]
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b > $a && $t1 > $t0} {
                set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
                set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
            incr j
        }
        lappend means [expr {$area / $period}]
    }
    return $means
}

# ------------------------------------------------------------------------------
# Approach to the free-running asymptote
# ------------------------------------------------------------------------------

# Least squares of samples against final - amplitude * ratio^k for one ratio.
# Returns {final amplitude rms}.
proc fit::geometric {samples ratio} {
    set n [llength $samples]
    set s1 0.0; set s2 0.0; set sy 0.0; set sxy 0.0
    set x 1.0
    foreach y $samples {
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x * $x}]
        set sy [expr {$sy + $y}]
        set sxy [expr {$sxy + $x * $y}]
        set x [expr {$x * $ratio}]
    }
    set determinant [expr {$n * $s2 - $s1 * $s1}]
    if {abs($determinant) < 1e-300} { return [list 0.0 0.0 inf] }
    set final [expr {($s2 * $sy - $s1 * $sxy) / $determinant}]
    set slope [expr {($n * $sxy - $s1 * $sy) / $determinant}]
    set sum 0.0
    set x 1.0
    foreach y $samples {
        set error [expr {$final + $slope * $x - $y}]
        set sum [expr {$sum + $error * $error}]
        set x [expr {$x * $ratio}]
    }
    return [list $final [expr {-$slope}] [expr {sqrt($sum / $n)}]]
}

# Asymptote of equally spaced samples that approach it geometrically. The
# time constant, in samples, is searched on a log grid and then refined; a
# best one at the edge of the grid means that the run does not resolve the
# approach.
proc fit::asymptote {samples {tau_low 0.5} {tau_high 1e4}} {
    variable grid_points
    variable golden_steps
    if {[llength $samples] < 8} { fail "[llength $samples] samples are too few for an asymptote" }
    set cost [lambda {logarithm} {
        lindex [fit::geometric $samples [expr {exp(-exp(-$logarithm))}]] 2
    } samples $samples]
    lassign [minimise $cost [expr {log($tau_low)}] [expr {log($tau_high)}] $grid_points $golden_steps] logarithm edge
    set tau [expr {exp($logarithm)}]
    if {$edge} { fail [format "the approach is not resolved (time constant %.4g samples at the edge of the search)" $tau] }
    set ratio [expr {exp(-1.0 / $tau)}]
    lassign [geometric $samples $ratio] final amplitude rms
    return [dict create final $final amplitude $amplitude tau $tau rms $rms \
                remaining [expr {$final - [lindex $samples end]}]]
}

# ------------------------------------------------------------------------------
# Charging curve of the Thevenin branch
# ------------------------------------------------------------------------------

# Mean output of a branch (vopen, rout) charging capacitance from 0 V against
# a constant sink and the divider resistance, at each time. A branch weaker
# than the sink heads below 0 V, as the bench's output does.
proc fit::charge_curve {vopen rout capacitance sink divider times} {
    set conductance [expr {1.0 / $rout + 1.0 / $divider}]
    set final [expr {($vopen / $rout - $sink) / $conductance}]
    set tau [expr {$capacitance / $conductance}]
    set curve {}
    foreach time $times {
        lappend curve [expr {$final * (1.0 - exp(-max($time, 0.0) / $tau))}]
    }
    return $curve
}

proc fit::rms_error {curve samples} {
    set sum 0.0
    foreach model $curve sample $samples {
        set sum [expr {$sum + ($model - $sample) ** 2}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# Rout that fits the charging samples best for a given vopen. Returns
# {rout rms}. A fit whose rms error exceeds worst times the span of the curve
# does not describe it and fails.
proc fit::rout {vopen capacitance sink divider times samples {worst 0.05} {low 1e2} {high 1e9}} {
    variable grid_points
    variable golden_steps
    if {[llength $times] != [llength $samples]} { fail "times and samples differ in length" }
    if {[llength $samples] < 4} { fail "[llength $samples] charging samples are too few" }
    if {$vopen <= 0} { fail "vopen $vopen is not positive" }
    set first [lindex $samples 0]
    set span [expr {max([tcl::mathfunc::max {*}$samples] - $first, $first - [tcl::mathfunc::min {*}$samples])}]
    if {$span <= 0} { fail "the charging curve never moves" }
    set cost [lambda {logarithm} {
        fit::rms_error [fit::charge_curve $vopen [expr {exp($logarithm)}] $capacitance $sink $divider $times] $samples
    } vopen $vopen capacitance $capacitance sink $sink divider $divider times $times samples $samples]
    lassign [minimise $cost [expr {log($low)}] [expr {log($high)}] $grid_points $golden_steps] logarithm edge
    set rout [expr {exp($logarithm)}]
    if {$edge} { fail [format "no Rout fits the charging curve (%.4g ohm at the edge of the search)" $rout] }
    set rms [{*}$cost $logarithm]
    if {$rms > $worst * $span} {
        fail [format "the best Rout, %.4g ohm, misses the charging curve by %.3g V rms over a %.3g V span" $rout $rms $span]
    }
    return [dict create rout $rout rms $rms]
}

# Vopen and Rout of one branch, consistent with each other: the free run into
# the divider alone settles at final, where (vopen - final) / rout equals
# final / divider, and rout fits the charging curve with that vopen
proc fit::branch {final capacitance sink divider times samples {tolerance 1e-7} {limit 100}} {
    if {$final <= 0} { fail "free-running output $final is not positive" }
    set vopen $final
    for {set step 1} {$step <= $limit} {incr step} {
        set result [rout $vopen $capacitance $sink $divider $times $samples]
        set rout [dict get $result rout]
        set next [expr {$final * (1.0 + $rout / $divider)}]
        if {abs($next - $vopen) <= $tolerance * $vopen} {
            return [dict create vopen $next rout $rout rms [dict get $result rms] steps $step]
        }
        set vopen $next
    }
    fail "Vopen and Rout did not converge in $limit steps"
}

# Per-period means of a charging run up to top, each timed at the middle of
# its period from the first clock edge
proc fit::charging_samples {path period start top} {
    set table [measure::read_table $path {vout}]
    set means [period_means [dict get $table time] [dict get $table vout] $start $period]
    set times {}
    set samples {}
    foreach mean $means {
        if {$mean > $top} break
        lappend times [expr {([llength $times] + 0.5) * $period}]
        lappend samples $mean
    }
    if {[llength $samples] < 4} { fail "$path holds [llength $samples] periods below $top V" }
    return [list $times $samples]
}

# ------------------------------------------------------------------------------
# Pump charge
# ------------------------------------------------------------------------------

# Branches in parallel as one Thevenin source. Returns {vopen rout}.
proc fit::parallel {sources} {
    set conductance 0.0
    set current 0.0
    foreach {vopen rout} $sources {
        set conductance [expr {$conductance + 1.0 / $rout}]
        set current [expr {$current + $vopen / $rout}]
    }
    return [list [expr {$current / $conductance}] [expr {1.0 / $conductance}]]
}

# Branch fits and the curve of all branches together for one gamma. Each
# branch takes gamma times its pumping capacitance as pump charge while it
# runs, and its Rout is fitted to its own charging curve with that charge.
proc fit::pump_charge_at {gamma branches capacitance sink divider times samples} {
    set fits [dict create]
    set sources {}
    set total $capacitance
    dict for {name branch} $branches {
        set c_pump [expr {$gamma * [dict get $branch pumping]}]
        set result [fit::branch [dict get $branch final] [expr {$capacitance + $c_pump}] $sink $divider \
                        [dict get $branch times] [dict get $branch samples]]
        dict set result c_pump $c_pump
        dict set fits $name $result
        lappend sources [dict get $result vopen] [dict get $result rout]
        set total [expr {$total + $c_pump}]
    }
    lassign [parallel $sources] vopen rout
    set curve [charge_curve $vopen $rout $total $sink $divider $times]
    return [dict create fits $fits rms [rms_error $curve $samples]]
}

# Gamma of c_pump_b = gamma C_b, with C_b the pumping capacitance of branch b,
# from the curve of all branches charging together. branches maps each name
# to a dict of final (free-running output), pumping (C_b), times and samples
# (its own charging curve). Gamma is searched on a log grid from low to
# high. A gamma at the edge of that search, a branch that no Rout fits at the
# best gamma, or a joint curve missed by more than worst times its span fails.
proc fit::pump_charge {branches capacitance sink divider times samples {worst 0.05} {low 0.02} {high 4.0} {points 16} {steps 24}} {
    if {[llength $times] != [llength $samples]} { fail "times and samples of the joint curve differ in length" }
    if {[llength $samples] < 4} { fail "[llength $samples] samples of the joint curve are too few" }
    if {[dict size $branches] < 2} { fail "the joint curve needs at least two branches" }
    dict for {name branch} $branches {
        set pumping [dict get $branch pumping]
        if {![string is double -strict $pumping] || $pumping <= 0} { fail "pumping capacitance of $name, $pumping, is not positive" }
    }
    set span [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    if {$span <= 0} { fail "the joint charging curve never moves" }

    # A gamma for which some branch fit fails costs as much as no fit at all
    set cost [lambda {logarithm} {
        if {[catch {fit::pump_charge_at [expr {exp($logarithm)}] $branches $capacitance $sink $divider $times $samples} result]} {
            return inf
        }
        dict get $result rms
    } branches $branches capacitance $capacitance sink $sink divider $divider times $times samples $samples]
    lassign [minimise $cost [expr {log($low)}] [expr {log($high)}] $points $steps] logarithm edge
    set gamma [expr {exp($logarithm)}]
    if {$edge} { fail [format "no gamma fits the joint charging curve (%.4g at the edge of %g to %g)" $gamma $low $high] }

    set result [pump_charge_at $gamma $branches $capacitance $sink $divider $times $samples]
    set rms [dict get $result rms]
    if {$rms > $worst * $span} {
        fail [format "the best gamma, %.4g, misses the joint charging curve by %.3g V rms over a %.3g V span" $gamma $rms $span]
    }
    return [dict create gamma $gamma rms $rms fits [dict get $result fits]]
}

# ------------------------------------------------------------------------------
# Pumping capacitors from the netlist
# ------------------------------------------------------------------------------

# Number in SPICE notation, such as 30p, 1.5meg or 2e-12
proc fit::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?\s*$} $text -> mantissa suffix]} {
        fail "'$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Capacitor instances of model in subcircuit cell whose terminal is a pumped
# node of a branch (reg1, boost9). Returns a dict of branch to a list of
# {plus minus parameters}, parameters as written in the netlist.
proc fit::pumping_capacitors {text cell branches {model cap_cmim}} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found [dict create]
    foreach branch $branches { dict set found $branch {} }
    set inside 0
    set seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} { set seen 1 }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} continue
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { lappend parameters $word } else { lappend nodes $word }
        }
        if {![string equal -nocase [lindex $nodes end] $model]} continue
        set terminals [lrange $nodes 0 end-1]
        if {[llength $terminals] != 2} { fail "$model instance [lindex $words 0] has [llength $terminals] terminals" }
        set owners {}
        foreach terminal $terminals {
            foreach branch $branches {
                if {[regexp -nocase "^${branch}\[0-9\]+\$" $terminal]} { lappend owners $branch }
            }
        }
        if {[llength [lsort -unique $owners]] > 1} { fail "$model instance [lindex $words 0] joins two branches" }
        if {[llength $owners]} {
            dict lappend found [lindex $owners 0] [list {*}$terminals [join $parameters]]
        }
    }
    if {!$seen} { fail "no subcircuit $cell" }
    foreach branch $branches {
        if {![llength [dict get $found $branch]]} { fail "$cell has no $model on a node of branch $branch" }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Command prefix of an anonymous procedure with some variables bound
proc fit::lambda {arguments body args} {
    return [list ::apply [list [concat [dict keys $args] $arguments] $body ::fit] {*}[dict values $args]]
}

# Minimum of a one-variable cost on [low, high]: grid, then golden section
# between the neighbours of the best grid point. Returns {x at_edge}.
proc fit::minimise {cost low high points steps} {
    set best_index 0
    set best inf
    for {set i 0} {$i <= $points} {incr i} {
        set x [expr {$low + ($high - $low) * $i / double($points)}]
        set value [{*}$cost $x]
        if {$value < $best} {
            set best $value
            set best_index $i
        }
    }
    set edge [expr {$best_index == 0 || $best_index == $points}]
    set a [expr {$low + ($high - $low) * max($best_index - 1, 0) / double($points)}]
    set b [expr {$low + ($high - $low) * min($best_index + 1, $points) / double($points)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [{*}$cost $c]
    set fd [{*}$cost $d]
    for {set i 0} {$i < $steps} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [{*}$cost $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [{*}$cost $d]
        }
    }
    return [list [expr {0.5 * ($a + $b)}] $edge]
}
