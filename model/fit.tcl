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
# Inner level of the branches
# ------------------------------------------------------------------------------
# Each branch's pumped nodes hold a charge that a level s_b stands for, in
# volts of the output at which the running branch would hold that charge: 0
# at the disabled operating point, below 0 for an empty pump. While it runs
# the level follows the output, and the branch's pump charge moves with it:
#   C dV/dt = sum_b [(vopen_b - V) / rout_b - c_pump_b (V - s_b) / tau_b] - sink - V / divider
#   tau_b ds_b/dt = V - s_b
# With tau_b at 0 this is the pump charge model above. A level above the
# output shares its charge with the output at once when the branch starts,
# as the nodes next to the output do within the first periods after a
# disable.

# Square matrices as lists of rows
proc fit::matrix_product {a b} {
    set size [llength $a]
    set product {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $size} {incr k} {
                set sum [expr {$sum + [lindex $a $i $k] * [lindex $b $k $j]}]
            }
            lappend row $sum
        }
        lappend product $row
    }
    return $product
}

# exp(m) by scaling and squaring of its Taylor series
proc fit::matrix_exponential {m} {
    set size [llength $m]
    set norm 0.0
    foreach row $m {
        set sum 0.0
        foreach value $row { set sum [expr {$sum + abs($value)}] }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2.0))) : 0}]
    set scale [expr {2.0 ** -$squarings}]
    set scaled [lmap row $m { lmap value $row { expr {$value * $scale} } }]
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} { lappend row [expr {$i == $j ? 1.0 : 0.0}] }
        lappend identity $row
    }
    set result $identity
    set term $identity
    for {set order 1} {$order <= 14} {incr order} {
        set term [lmap row [matrix_product $term $scaled] { lmap value $row { expr {$value / $order} } }]
        set result [lmap result_row $result term_row $term {
            lmap r $result_row t $term_row { expr {$r + $t} }
        }]
    }
    for {set i 0} {$i < $squarings} {incr i} { set result [matrix_product $result $result] }
    return $result
}

# Mean output of branches {vopen rout c_pump tau ...} charging capacitance
# from 0 V, each from its own inner level in starts, at each time. A start
# above 0 V first shares its charge with the output, branch by branch. The
# state then steps exactly between times through the exponential of the
# augmented system [A b; 0 0].
proc fit::inner_curve {sources capacitance sink divider times starts} {
    if {[llength $starts] * 4 != [llength $sources]} { fail "one start level is needed for each branch" }
    set conductance [expr {1.0 / $divider}]
    set current [expr {-$sink}]
    set couplings {}
    foreach {vopen rout c_pump tau} $sources {
        if {$rout <= 0 || $tau <= 0 || $c_pump < 0} { fail "rout and tau must be positive, c_pump not negative" }
        set conductance [expr {$conductance + 1.0 / $rout + $c_pump / $tau}]
        set current [expr {$current + $vopen / $rout}]
        lappend couplings [expr {$c_pump / $tau / $capacitance}]
    }
    set size [expr {[llength $starts] + 2}]
    set first [list [expr {-$conductance / $capacitance}] {*}$couplings [expr {$current / $capacitance}]]
    set system [list $first]
    set branch 0
    foreach {vopen rout c_pump tau} $sources {
        incr branch
        set row [lrepeat $size 0.0]
        lset row 0 [expr {1.0 / $tau}]
        lset row $branch [expr {-1.0 / $tau}]
        lappend system $row
    }
    lappend system [lrepeat $size 0.0]

    set voltage 0.0
    set levels {}
    foreach {vopen rout c_pump tau} $sources level $starts {
        if {$level > $voltage} {
            set voltage [expr {($capacitance * $voltage + $c_pump * $level) / ($capacitance + $c_pump)}]
            set level $voltage
        }
        lappend levels $level
    }
    set state [list $voltage {*}$levels 1.0]
    set curve {}
    set previous 0.0
    set steps [dict create]
    foreach time $times {
        set span [expr {$time - $previous}]
        if {$span < 0} { fail "times must not run backwards" }
        set key [format %.6e $span]
        if {![dict exists $steps $key]} {
            dict set steps $key [matrix_exponential [lmap row $system { lmap value $row { expr {$value * $span} } }]]
        }
        set step [dict get $steps $key]
        set state [lmap row $step {
            set sum 0.0
            foreach value $row element $state { set sum [expr {$sum + $value * $element}] }
            set sum
        }]
        lappend curve [lindex $state 0]
        set previous $time
    }
    return $curve
}

# Minimum of a cost of several variables by the Nelder-Mead simplex, from
# start with the given first steps. Returns {x value}.
proc fit::simplex {cost start steps {iterations 800} {tolerance 1e-14}} {
    set points [list $start]
    set index 0
    foreach step $steps {
        set point $start
        lset point $index [expr {[lindex $start $index] + $step}]
        lappend points $point
        incr index
    }
    set values [lmap point $points { {*}$cost $point }]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap i $order { lindex $points $i }]
        set values [lmap i $order { lindex $values $i }]
        if {[lindex $values end] - [lindex $values 0] <= $tolerance * (abs([lindex $values 0]) + 1e-30)} break
        set count [llength $start]
        set centre [lrepeat $count 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre p $point { expr {$c + $p / $count} }]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centre w $worst { expr {2.0 * $c - $w} }]
        set value [{*}$cost $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst { expr {3.0 * $c - 2.0 * $w} }]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre w $worst { expr {0.5 * ($c + $w)} }]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $count} {incr i} {
                    set point [lmap b $best p [lindex $points $i] { expr {0.5 * ($b + $p)} }]
                    lset points $i $point
                    lset values $i [{*}$cost $point]
                }
            }
        }
    }
    set best [lsearch -exact -real $values [tcl::mathfunc::min {*}$values]]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Sources {vopen rout c_pump tau ...} of the named branches for a parameter
# vector {log rout_1 ... log rout_n, log gamma, log k, v_empty}: vopen from
# each branch's free-running output, c_pump = gamma C_b and tau = k rout C_b
proc fit::inner_sources {branches parameters divider names} {
    set gamma [expr {exp([lindex $parameters end-2])}]
    set factor [expr {exp([lindex $parameters end-1])}]
    set sources {}
    set index 0
    dict for {name branch} $branches {
        set rout [expr {exp([lindex $parameters $index])}]
        incr index
        if {$name ni $names} continue
        set pumping [dict get $branch pumping]
        lappend sources [expr {[dict get $branch final] * (1.0 + $rout / $divider)}] $rout \
                        [expr {$gamma * $pumping}] [expr {$factor * $rout * $pumping}]
    }
    return $sources
}

proc fit::inner_errors {branches capacitance sink divider curves parameters} {
    set v_empty [lindex $parameters end]
    set errors {}
    foreach curve $curves {
        set names [dict get $curve names]
        set sources [inner_sources $branches $parameters $divider $names]
        set level [expr {[dict get $curve start] eq "rest" ? 0.0 : $v_empty}]
        set model [inner_curve $sources $capacitance $sink $divider [dict get $curve times] \
                       [lrepeat [llength $names] $level]]
        lappend errors [rms_error $model [dict get $curve samples]]
    }
    return $errors
}

# Rout of each branch, gamma, the time-constant factor k and the level of an
# empty pump, from charging curves that start from an empty pump or from the
# disabled operating point (rest). branches maps each name to a dict of final
# (free-running output) and pumping (C_b); each curve is a dict of names (the
# branches that run), start (empty or rest), times and samples; seed holds
# the pump charge fit (gamma and each branch's rout) to start from. A curve
# missed by more than worst times its span, or a parameter outside its
# physical range, fails.
proc fit::pump_inner {branches capacitance sink divider curves seed {worst 0.05}} {
    if {[llength $curves] < 2} { fail "the inner level needs at least two charging curves" }
    set starts {}
    foreach curve $curves {
        set times [dict get $curve times]
        set samples [dict get $curve samples]
        if {[llength $times] != [llength $samples]} { fail "times and samples of a curve differ in length" }
        if {[llength $samples] < 4} { fail "[llength $samples] samples of a curve are too few" }
        if {[dict get $curve start] ni {empty rest}} { fail "a curve starts [dict get $curve start], not empty or rest" }
        foreach name [dict get $curve names] {
            if {![dict exists $branches $name]} { fail "a curve runs $name, which is no branch" }
        }
        lappend starts [dict get $curve start]
    }
    if {"empty" ni $starts || "rest" ni $starts} { fail "the inner level needs curves from an empty pump and from rest" }
    dict for {name branch} $branches {
        set pumping [dict get $branch pumping]
        if {![string is double -strict $pumping] || $pumping <= 0} { fail "pumping capacitance of $name, $pumping, is not positive" }
    }

    set start {}
    dict for {name branch} $branches { lappend start [expr {log([dict get $seed fits $name rout])}] }
    lappend start [expr {log([dict get $seed gamma])}] [expr {log(0.05)}] -0.3
    set steps [lrepeat [dict size $branches] 0.1]
    lappend steps 0.2 0.5 0.2
    set cost [lambda {parameters} {
        set sum 0.0
        foreach error [fit::inner_errors $branches $capacitance $sink $divider $curves $parameters] {
            set sum [expr {$sum + $error * $error}]
        }
        return $sum
    } branches $branches capacitance $capacitance sink $sink divider $divider curves $curves]
    lassign [simplex $cost $start $steps] parameters
    lassign [simplex $cost $parameters [lmap step $steps { expr {0.5 * $step} }]] parameters

    set errors [inner_errors $branches $capacitance $sink $divider $curves $parameters]
    foreach curve $curves error $errors {
        set samples [dict get $curve samples]
        set span [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
        if {$error > $worst * $span} {
            fail [format "the inner level misses the curve of %s from %s by %.3g V rms over a %.3g V span" \
                      [join [dict get $curve names] " and "] [dict get $curve start] $error $span]
        }
    }
    set gamma [expr {exp([lindex $parameters end-2])}]
    set factor [expr {exp([lindex $parameters end-1])}]
    set v_empty [lindex $parameters end]
    if {$gamma < 0.02 || $gamma > 4.0} { fail [format "gamma %.4g lies outside 0.02 to 4" $gamma] }
    if {$factor < 1e-3 || $factor > 10.0} { fail [format "the time-constant factor %.4g lies outside 0.001 to 10" $factor] }
    if {$v_empty > 0.0 || $v_empty < -5.0} { fail [format "the empty pump's level, %.4g V, lies outside -5 to 0 V" $v_empty] }
    set fits [dict create]
    dict for {name branch} $branches {
        lassign [inner_sources $branches $parameters $divider [list $name]] vopen rout c_pump tau
        dict set fits $name [dict create vopen $vopen rout $rout c_pump $c_pump tau $tau]
    }
    return [dict create gamma $gamma factor $factor v_empty $v_empty fits $fits errors $errors]
}

# Inner level that a disable leaves, from a charging curve after a disable:
# every branch in sources {vopen rout c_pump tau ...} starts from the same
# level, searched from low to high. A level at the edge of that search or a
# curve missed by more than worst times its span fails.
proc fit::disabled_level {sources capacitance sink divider times samples low high {worst 0.05}} {
    variable grid_points
    variable golden_steps
    if {[llength $times] != [llength $samples]} { fail "times and samples of the curve differ in length" }
    if {[llength $samples] < 4} { fail "[llength $samples] samples of the curve are too few" }
    set count [expr {[llength $sources] / 4}]
    set cost [lambda {level} {
        fit::rms_error [fit::inner_curve $sources $capacitance $sink $divider $times [lrepeat $count $level]] $samples
    } sources $sources capacitance $capacitance sink $sink divider $divider times $times samples $samples count $count]
    lassign [minimise $cost $low $high $grid_points $golden_steps] level edge
    if {$edge} { fail [format "no level fits the curve after the disable (%.4g V at the edge of %g to %g V)" $level $low $high] }
    set rms [{*}$cost $level]
    set span [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    if {$rms > $worst * $span} {
        fail [format "the best level, %.4g V, misses the curve after the disable by %.3g V rms over a %.3g V span" $level $rms $span]
    }
    return [dict create level $level rms $rms]
}

# Length of a disable after which the inner level is at rest, from the
# pump's drain after a disable: shares are the pumped nodes' summed distance
# from rest at times after the disable, each as a share of that at early.
# The level falls as a chain of diodes in weak inversion drains, linearly in
# the logarithm of the time t since the disable:
#   share(t) = ln(t_rest / t) / ln(t_rest / early)
# and t_rest is the longest for which that law lies at or below every share,
# so that the model's level never stays above the transistors' pump.
proc fit::rest_time {early times shares} {
    if {!($early > 0.0)} { fail "the first time after the disable must be positive" }
    if {[llength $times] != [llength $shares]} { fail "times and shares of the drain differ in length" }
    set rest ""
    foreach time $times share $shares {
        if {!($time > $early) || $share >= 1.0} continue
        set bound [expr {$early * pow($time / $early, 1.0 / (1.0 - max(0.0, $share)))}]
        if {$rest eq "" || $bound < $rest} { set rest $bound }
    }
    if {$rest eq ""} { fail "the pump does not drain towards rest after the disable" }
    return $rest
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
