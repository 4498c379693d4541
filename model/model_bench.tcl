# ==============================================================================
# model_bench.tcl  --  Model fits of the extracted core and wake-up check
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root bench measure.tcl]

namespace eval bench {
    variable period        20e-9
    variable clock_start   5e-9
    # The fitting runs charge 10 pF, and so does the wake-up run, unless the
    # row sets another load (c_load). A wake-up run at 30 pF, with fits made
    # again at 10 pF in the same job, checks the model's pump-charge term
    # where it was not fitted.
    variable fit_load      10e-12
    variable i_load        2e-6
    variable vref          0.6
    variable vref_high     1.2
    # Reference window and clock time-out at each corner: presence and high
    # thresholds of the reference check, and the slower detect time of the
    # clock monitor, from their design benches (doc/notes.md, sections 6.3
    # and 6.4). They act only on a faulty VREF or CLK, which no wake-up run
    # here has.
    variable protections {
        tt      {vref_present 0.346 vref_top 0.876 clock_timeout 78.6e-9}
        ss_cold {vref_present 0.307 vref_top 0.740 clock_timeout 88.4e-9}
        ff_cold {vref_present 0.384 vref_top 0.981 clock_timeout 57.1e-9}
        ff_hot  {vref_present 0.389 vref_top 1.061 clock_timeout 87.6e-9}
    }
    variable span_top      2.0
    # A charging run ends at 2 V or after 2 us. The fitted Rout moves by less
    # than 3 % between a 2 us and a 3.2 us run at tt and ss_cold, and the
    # shorter run saves about 2 CPU-minutes at ss_cold.
    variable charge_length 2e-6
    # A free run of 0.5 us gives the asymptote of 1 us within 0.5 % at every
    # corner, and the same wake-up error
    variable free_length   0.5e-6
    variable free_skip     10
    variable enable        0.1e-6
    variable wake_length   6.2e-6
    # Re-enable: EN falls from the regulation preset and rises again 1 us
    # later. The core's own run starts its clock 85 ns after the enable,
    # about where the macro releases the sequencer's reset.
    variable disable       20e-9
    variable enable_again  1.02e-6
    variable clock_again   1.105e-6
    # The disabled core drains from the regulation preset for 1 s, three
    # samples a decade from 1 us after the disable, which gives the time
    # after which the disabled level reaches rest (doc/notes.md, section 3.4)
    variable drain_length  1.0
    variable drain_samples 3
    # The model's wake-up after a disable and a sleep this long is held to
    # the transistors' from rest
    variable long_sleep    1000.0
    # The switched rail falls through its clamp and rises through the
    # header's soft start over about 100 ns (milbo_top)
    variable rail_ramp     100e-9
    # The transistor run of a re-enable costs about 9 CPU-minutes at tt, so it
    # runs at the corner of its row alone
    variable again_corners {tt}
    variable after_pgood   0.05e-6
    variable model_stop    10e-6
    variable open_stop     5e-6
    # Sign-off counts one core a bench run
    variable parallel      1
    variable branches      {reg boost}

    # Preset free-running states at CLK low: VOUT, then pumped nodes 1 to 9.
    # Each is where about 5 us of free running into the divider leaves that
    # branch at that corner; the boost branch still rises some 0.1 V after.
    # Other corners start from the tt state.
    variable presets {
        tt {
            reg   {5.660 0.692 2.346 1.792 3.426 2.871 4.505 3.951 5.586 5.031}
            boost {6.012 0.668 2.416 1.830 3.574 2.991 4.739 4.162 5.915 5.345}
        }
        ss_cold {
            reg   {3.862 0.426 1.810 1.207 2.573 1.970 3.335 2.732 4.098 3.495}
            boost {4.334 0.440 1.927 1.316 2.795 2.184 3.663 3.051 4.530 3.919}
        }
        ff_cold {
            reg   {6.676 0.805 2.669 2.105 3.948 3.385 5.228 4.665 6.510 5.943}
            boost {7.034 0.772 2.738 2.135 4.098 3.499 5.467 4.874 6.850 6.266}
        }
        ff_hot {
            reg   {7.377 0.882 2.808 2.324 4.225 3.742 5.643 5.160 7.065 6.577}
            boost {7.812 0.847 2.890 2.367 4.407 3.888 5.934 5.422 7.476 6.973}
        }
    }
}

proc bench::fail {message} {
    error "model_bench: $message" {} BENCH
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

proc bench::number {value} {
    return [format %.9g $value]
}

# Wake-up runs {name load start}: at the fitting load from an empty pump
# (wake), from rest (wake_rest) and, at the corners of its row or with
# again = 1 (`--at again=1`, outside CI), on a re-enable 1 us after a disable
# from regulation (wake_again); or at the row's own load (c_load, in farads
# with an optional SPICE suffix) from an empty pump (wake_check), whose
# figures take the suffix _load
proc bench::wake_runs {} {
    variable fit_load
    variable again_corners
    set fitting [list [list wake $fit_load empty] [list wake_rest $fit_load rest]]
    set asked [expr {[info exists ::env(SIGNOFF_AGAIN)] && [string is double -strict $::env(SIGNOFF_AGAIN)] && $::env(SIGNOFF_AGAIN) == 1}]
    if {$asked || [setting SIGNOFF_CORNER] in $again_corners} { lappend fitting [list wake_again $fit_load again] }
    if {![info exists ::env(SIGNOFF_C_LOAD)] || $::env(SIGNOFF_C_LOAD) eq ""} { return $fitting }
    if {[catch {fit::spice_number $::env(SIGNOFF_C_LOAD)} load]} { fail "c_load: $load" }
    if {$load <= 0} { fail "c_load = $::env(SIGNOFF_C_LOAD) is not a capacitance" }
    if {abs($load - $fit_load) < 1e-3 * $fit_load} { return $fitting }
    return [list [list wake_check $load empty]]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc bench::write_deck {template name fields} {
    global root
    variable folder
    set channel [open [file join $root model $template] r]
    set text [read $channel]
    close $channel
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} { fail "$template leaves $field unfilled" }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench::common_fields {} {
    global root
    return [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] @ROOT@ $root]
}

proc bench::preset_lines {branch} {
    variable presets
    variable branches
    set corner [setting SIGNOFF_CORNER]
    if {![dict exists $presets $corner]} {
        log "no preset state at $corner: the free runs start from the tt state"
        set corner tt
    }
    set state [dict get $presets $corner $branch]
    # The idle branch takes the same state, so that the operating point holds
    # every floating pump node.
    return ".ic v(vout)=[lindex $state 0]\n[pump_lines xcore [lrange $state 1 end]]"
}

# .ic lines that set node k of each branch, under the core instance's path
# prefix, to the k-th of values
proc bench::pump_lines {prefix values} {
    variable branches
    set lines {}
    foreach name $branches {
        set assignments {}
        set node 0
        foreach value $values { lappend assignments "v($prefix.$name[incr node])=$value" }
        lappend lines ".ic [join [lrange $assignments 0 4]]" ".ic [join [lrange $assignments 5 end]]"
    }
    return [join $lines "\n"]
}

# The pump at rest, the disabled operating point: each branch's node k at
# VDD (1 - k/10), where the chain of transfer cells from VDD to the held
# output settles (the operating points at tt and ff_hot give it to the
# millivolt). Returns the shares of VDD of nodes 1 to 9.
proc bench::rest_shares {} {
    return [lmap node {1 2 3 4 5 6 7 8 9} { expr {1.0 - $node / 10.0} }]
}

proc bench::rest_lines {prefix} {
    return [pump_lines $prefix [lmap share [rest_shares] { format "\{vdd*%.1f\}" $share }]]
}

# Pumped nodes of both branches, reg1 to boost9, and the voltage of each at
# rest
proc bench::pump_nodes {} {
    variable branches
    return [concat {*}[lmap branch $branches { lmap node {1 2 3 4 5 6 7 8 9} { format %s%d $branch $node } }]]
}

proc bench::rest_voltages {} {
    variable branches
    set vdd [setting SIGNOFF_VDD]
    return [concat {*}[lmap branch $branches { lmap share [rest_shares] { expr {$vdd * $share} } }]]
}

# The regulation preset's lines of VOUT and the pump core, for a core that is
# not inside the macro, and the preset VOUT
proc bench::regulation_preset {} {
    global root
    set channel [open [file join $root bench preset_regulation.spice] r]
    set text [read $channel]
    close $channel
    set lines {}
    set level ""
    foreach line [split $text "\n"] {
        if {[regexp {^\.ic\s+v\(vout\)\s*=\s*(\S+)\s*$} $line -> level]} {
            lappend lines ".ic v(vout) = $level"
        } elseif {[regexp {^\.ic\s+v\(xdut\.(xcore\.[a-z]+[0-9])\)\s*=\s*(\S+)\s*$} $line -> node value]} {
            lappend lines ".ic v($node) = $value"
        }
    }
    if {![string is double -strict $level] || [llength $lines] != 19} {
        fail "bench/preset_regulation.spice holds no VOUT and eighteen pump nodes"
    }
    return [list [join $lines "\n"] $level]
}

proc bench::clock_fields {branch} {
    return [list @CLOCK_REG@ [expr {$branch in {reg both} ? "gclk" : "0"}] \
                @CLOCK_BOOST@ [expr {$branch in {boost both} ? "gclk" : "0"}]]
}

# Each branch's pumping capacitors as the extracted core holds them, one
# node a branch against ground, for the network deck's small-signal run
proc bench::pumping_lines {} {
    variable branches
    set channel [open [setting SIGNOFF_NETLIST] r]
    set text [read $channel]
    close $channel
    set found [fit::pumping_capacitors $text milbo_pump_core $branches]
    set lines {}
    set measures {}
    foreach branch $branches {
        lappend lines "vpumping_$branch  pumping_$branch  0  dc 0 ac 1"
        set count 0
        foreach capacitor [dict get $found $branch] {
            lassign $capacitor - - parameters
            lappend lines "xpumping_${branch}_[incr count]  pumping_$branch  0  cap_cmim  $parameters"
        }
        lappend measures "let c_pumping_$branch = abs(imag(i(vpumping_$branch))) / (2 * pi * 1e6)" \
                         "echo \"c_pumping_${branch}_f = \$&c_pumping_$branch\""
        log "$branch: [llength [dict get $found $branch]] pumping capacitors in the extracted core"
    }
    return [list @PUMPING@ [join $lines "\n"] @PUMPING_MEASURES@ [join $measures "\n"]]
}

proc bench::write_decks {} {
    variable folder
    variable branches
    variable free_length
    variable charge_length
    variable span_top
    variable wake_length
    variable after_pgood
    variable enable
    variable disable
    variable enable_again
    variable clock_again
    variable drain_length
    variable rail_ramp
    variable fit_load
    global root
    set common [common_fields]
    set cells [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

    # Macro wake-up of each run, with the step cap of the macro benches
    # (bench/step_cap.spice). The run stops once PGOOD has settled high: a
    # run stopped halfway through a transition and resumed diverged
    # (doc/notes.md, failure 61). An empty pump starts with every node at
    # 0 V (uic). A pump at rest starts from the operating point of the
    # disabled macro with its pump nodes preset: at ss_cold that operating
    # point converges only with a 1 Tohm shunt on every node, 1 pA at 1 V
    # against the microamperes of a wake-up. A re-enable starts from the
    # operating point of the regulation preset, CLK high.
    set rising [join [list 0 0 [number $enable] 0 [number [expr {$enable + 0.1e-9}]] \{vdd\}]]
    set starts [dict create \
        empty [list @START_NAME@ "every node at 0 V, as just after VDD rises" @START@ "" @UIC@ uic \
                   @CLOCK@ "0 \{vdd\}" @EN@ $rising @ENABLE@ [number $enable]] \
        rest  [list @START_NAME@ "the disabled operating point, the pump at rest" \
                   @START@ [join [list ".option rshunt=1e12" [rest_lines xdut.xcore]] "\n"] @UIC@ "" \
                   @CLOCK@ "0 \{vdd\}" @EN@ $rising @ENABLE@ [number $enable]] \
        again [list @START_NAME@ "in regulation (bench/preset_regulation.spice), CLK high" \
                   @START@ ".include [file join $root bench preset_regulation.spice]" @UIC@ "" \
                   @CLOCK@ "\{vdd\} 0" @ENABLE@ [number $enable_again] \
                   @EN@ [join [list 0 \{vdd\} [number $disable] \{vdd\} [number [expr {$disable + 0.1e-9}]] 0 \
                             [number $enable_again] 0 [number [expr {$enable_again + 0.1e-9}]] \{vdd\}]]]]
    set jobs {}
    foreach run [wake_runs] {
        lassign $run name load start
        set length [expr {$wake_length + ($start eq "again" ? $enable_again : 0.0)}]
        lappend jobs $name [write_deck wake.sp $name [concat $common [dict get $starts $start] [list \
            @CELLS@ $cells @LENGTH@ [number $length] @AFTER@ [number $after_pgood] \
            @LOAD@ [number $load] @SETTLED@ [number [expr {0.9 * [setting SIGNOFF_VDD]}]] \
            @TABLE@ [file join $folder $name.dat]]]]
    }

    lappend jobs network [write_deck network.sp network [concat $common [pumping_lines]]]
    lappend jobs discharge [write_deck discharge.sp discharge $common]
    foreach branch [lreverse $branches] {
        lappend jobs free_$branch [write_deck free_run.sp free_$branch [concat $common [clock_fields $branch] [list \
            @PRESET@ [preset_lines $branch] @LENGTH@ [number $free_length] @TABLE@ [file join $folder free_$branch.dat]]]]
    }

    # Charging runs at the fitting load from an empty pump, each branch alone
    # and both together, and both together from rest
    foreach run [concat [lreverse $branches] both rest] {
        set start [expr {$run eq "rest" ? [rest_lines xcore] : [pump_lines xcore [lrepeat 9 0]]}]
        lappend jobs charge_$run [write_deck charge.sp charge_$run [concat $common \
            [clock_fields [expr {$run eq "rest" ? "both" : $run}]] [list @START@ $start \
            @LOAD@ [number $fit_load] @LEVEL@ [number [expr {$span_top + 0.05}]] @LENGTH@ [number $charge_length] \
            @TABLE@ [file join $folder charge_$run.dat]]]]
    }

    # Both branches charging again after a disable from the regulation preset
    set preset [lindex [regulation_preset] 0]
    set disabling [list @PRESET@ $preset \
        @DISABLE@ [number $disable] @DISABLE_END@ [number [expr {$disable + 0.1e-9}]] \
        @RAIL_LOW@ [number [expr {$disable + $rail_ramp}]] @LOAD@ [number $fit_load]]
    lappend jobs charge_again [write_deck again.sp charge_again [concat $common $disabling [list \
        @ENABLE@ [number $enable_again] @ENABLE_END@ [number [expr {$enable_again + 0.1e-9}]] \
        @RAIL_UP@ [number [expr {$enable_again + $rail_ramp}]] @CLOCK_START@ [number $clock_again] \
        @LEVEL@ [number [expr {$span_top + 0.05}]] \
        @LENGTH@ [number [expr {$clock_again + $charge_length}]] @TABLE@ [file join $folder charge_again.dat]]]]

    # The same disable held, each pumped node saved
    set nodes [pump_nodes]
    lappend jobs drain [write_deck drain.sp drain [concat $common $disabling [list \
        @SAVED@ [join [lmap node $nodes { format "v(xcore.%s)" $node }]] \
        @NAMED@ [join [lmap node $nodes { format "let %s = v(xcore.%s)" $node $node }] "\n"] \
        @NAMES@ [join $nodes] @LENGTH@ [number [expr {$disable + $drain_length}]] \
        @TABLE@ [file join $folder drain.dat]]]]
    return $jobs
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# CPU seconds of this process and of its finished children, from /proc
proc bench::cpu_seconds {{whose children}} {
    variable ticks
    if {![info exists ticks]} { set ticks [exec getconf CLK_TCK] }
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    # Fields after the command name, from the state (field 3) on
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    lassign [lrange $fields 11 14] user system children_user children_system
    if {$whose eq "children"} {
        return [expr {double($children_user + $children_system) / $ticks}]
    }
    return [expr {double($user + $system + $children_user + $children_system) / $ticks}]
}

# Lines of an ngspice log that void its results
proc bench::log_errors {text} {
    set pattern {(?i)^\s*(error|fatal)\y|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (vector|command)|unable to open|is not a valid|undefined parameter|ic on non-existent node|transient op started|failed!}
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line]} { lappend found [string trim $line] }
    }
    return $found
}

# Output of a run is copied to its log as it arrives
proc bench::output {name channel} {
    variable folder
    set text [read $channel]
    set log [open [file join $folder $name.log] a]
    puts -nonewline $log $text
    close $log
    if {[eof $channel]} { finished $name $channel }
}

# A run's CPU time is that of the children finished while it ran, which is
# its own with one run at a time
proc bench::finished {name channel} {
    variable running
    variable failures
    variable started
    variable cpu_started
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set wall [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    set cpu [expr {[cpu_seconds] - [dict get $cpu_started $name]}]
    log [format "%-14s %7.1f s wall %7.1f s CPU" $name $wall $cpu]
    dict unset running $name
    if {$status} { lappend failures "$name: ngspice exited with an error ($message)" }
}

proc bench::run_decks {jobs} {
    variable parallel
    variable running [dict create]
    variable failures {}
    variable started [dict create]
    variable cpu_started [dict create]
    variable folder
    set queue $jobs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $parallel && ![llength $failures]} {
            set queue [lassign $queue name deck]
            close [open [file join $folder $name.log] w]
            set channel [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $channel -blocking 0
            dict set running $name [pid $channel]
            dict set started $name [clock milliseconds]
            dict set cpu_started $name [cpu_seconds]
            fileevent $channel readable [list ::bench::output $name $channel]
        }
        if {[llength $failures] && ![dict size $running]} break
        if {[dict size $running]} { vwait ::bench::running }
        # A failed run stops the others, which are this bench's own children
        if {[llength $failures]} {
            dict for {name processes} $running {
                foreach process $processes { catch {exec kill $process} }
            }
        }
    }
    if {[llength $failures]} { fail [join $failures "; "] }
    foreach {name deck} $jobs {
        set log [file join $folder $name.log]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set errors [log_errors $text]
        if {[llength $errors]} { fail "$name: [lindex $errors 0]; see $log" }
    }
}

# Figure "name = number" from a log; absent or not a number is an error
proc bench::log_figure {name figure} {
    variable folder
    set log [file join $folder $name.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$figure = (\\S+)\\s*\$" $text -> value]} { fail "$name: no figure $figure in $log" }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$name: $figure = $value is not a number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

proc bench::free_final {branch} {
    variable folder
    variable period
    variable clock_start
    variable free_skip
    set table [measure::read_table [file join $folder free_$branch.dat] {vout}]
    set means [fit::period_means [dict get $table time] [dict get $table vout] $clock_start $period]
    set result [fit::asymptote [lrange $means $free_skip end]]
    log "free_$branch: [llength $means] periods, [dict get $result final] V asymptote,\
         [dict get $result remaining] V beyond the last period, time constant [dict get $result tau] periods,\
         rms [dict get $result rms] V"
    return [dict get $result final]
}

# Per-period means of a charging run up to the top of the wake-up span, from
# its first clock edge
proc bench::charge_samples {run {start ""}} {
    variable folder
    variable period
    variable clock_start
    variable span_top
    if {$start eq ""} { set start $clock_start }
    lassign [fit::charging_samples [file join $folder charge_$run.dat] $period $start $span_top] times samples
    log [format "charge_%s: %d periods up to %.4f V" $run [llength $samples] [lindex $samples end]]
    return [list $times $samples]
}

# The pumped nodes' summed distance from rest in the drain run, drain_samples
# times a decade from early after the disable to the end of the run, each as
# a share of that at early. Returns {times shares}, the times counted from
# the disable.
proc bench::drain_shares {early} {
    variable folder
    variable disable
    variable drain_length
    variable drain_samples
    set nodes [pump_nodes]
    set table [measure::read_table [file join $folder drain.dat] $nodes]
    set times [dict get $table time]
    if {[lindex $times end] < $disable + $drain_length * (1.0 - 1e-6)} {
        fail [format "drain: the run ends at %.4g s, before its length" [lindex $times end]]
    }
    set rests [rest_voltages]
    set samples {}
    set distances {}
    for {set step 0} {$early * pow(10.0, double($step) / $drain_samples) <= $drain_length * (1.0 + 1e-9)} {incr step} {
        set time [expr {$early * pow(10.0, double($step) / $drain_samples)}]
        set distance 0.0
        foreach node $nodes rest $rests {
            set distance [expr {$distance + abs([measure::at $times [dict get $table $node] [expr {$disable + $time}]] - $rest)}]
        }
        lappend samples $time
        lappend distances $distance
    }
    set first [lindex $distances 0]
    if {!($first > 0.0)} { fail "drain: the pump sits at rest already at the first sample" }
    set shares [lmap distance $distances { expr {$distance / $first} }]
    log "drain: [join [lmap time $samples share $shares { format "%.3g s %.3f" $time $share }] ", "]"
    return [list $samples $shares]
}

# ------------------------------------------------------------------------------
# Transistor wake-up
# ------------------------------------------------------------------------------

proc bench::transistor_wake {name} {
    variable folder
    set table [measure::read_table [file join $folder $name.dat] {vout pgood en rst_n}]
    set times [dict get $table time]
    lassign [measure::enable_edges $table] level en_rise -
    set pg_rise [measure::edge_after $times [dict get $table pgood] $level rising $en_rise]
    if {$pg_rise eq ""} { fail "$name: PGOOD never rises" }
    set entry [measure::band_entry $times [dict get $table vout] $measure::band_low $measure::band_high $en_rise [lindex $times end]]
    if {$entry eq ""} { fail "$name: VOUT is outside the band at the end of the run" }
    set reset [measure::edge_after $times [dict get $table rst_n] $level rising $en_rise]
    if {$reset eq ""} { fail "$name: the sequencer's reset is never released" }
    return [dict create wake [expr {max($pg_rise, $entry) - $en_rise}] reset [expr {$reset - $en_rise}]]
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc bench::compile_model {} {
    global root
    variable folder
    set models [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set image [file join $folder milbo_wake.vvp]
    if {[catch {
        exec iverilog -g2012 -o $image \
            [file join $root model milbo_wake_tb.sv] [file join $root model milbo_model.sv] \
            [file join $root model milbo_clock.sv] \
            [file join $root rtl milbo_sequencer.sv] \
            [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] >& [file join $folder iverilog.log]
    } message]} {
        fail "iverilog failed ($message); see [file join $folder iverilog.log]"
    }
    return $image
}

proc bench::run_model {image plusargs} {
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    return [list $status $output]
}

proc bench::model_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "the model printed no $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# A pump that no model fits still has its free-run figures: they are printed,
# the bench ends, and the rows of the figures left unprinted read as not
# measured
proc bench::free_figures {finals reason} {
    set vopen_reg [dict get $finals reg]
    set vopen_boost [dict get $finals boost]
    foreach {name value} [list vopen_reg_v $vopen_reg vopen_boost_v $vopen_boost \
                               vopen_min_v [expr {min($vopen_reg, $vopen_boost)}]] {
        puts [format "%s = %.6g" $name $value]
    }
    log "no fit: $reason"
    stop_early "$reason; the fit and wake-up figures are not printed"
}

# The bench ends with the figures printed so far and the reason on stderr
proc bench::stop_early {reason} {
    puts stderr "model bench: $reason"
    log [format "bench CPU %.1f s" [cpu_seconds all]]
    exit 0
}

proc bench::log {line} {
    variable folder
    set channel [open [file join $folder model_bench.log] a]
    puts $channel $line
    close $channel
}

proc bench::main {} {
    variable folder [file normalize [setting SIGNOFF_DIR]]
    variable branches
    variable fit_load
    variable i_load
    variable vref
    variable protections
    variable span_top
    variable clock_again
    variable disable
    variable enable_again
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD} { setting $name }
    if {![dict exists $protections [setting SIGNOFF_CORNER]]} { fail "no protection thresholds at [setting SIGNOFF_CORNER]" }
    set guards [dict get $protections [setting SIGNOFF_CORNER]]
    file delete [file join $folder model_bench.log]
    set runs [wake_runs]
    log [format "corner %s, wake-up runs %s" [setting SIGNOFF_CORNER] \
             [join [lmap run $runs {lassign $run name load start; format "%s (%.4g pF, %s)" $name [expr {1e12 * $load}] $start}] ", "]]

    # Output network and free runs first, then the charging runs
    set first {}
    set second {}
    foreach {name deck} [write_decks] {
        if {[string match wake* $name] || [string match charge_* $name]} {
            lappend second $name $deck
        } else {
            lappend first $name $deck
        }
    }
    run_decks $first

    # Output network
    set c_out       [log_figure network c_out_f]
    set r_divider   [log_figure network r_divider_ohm]
    set ratio_reg   [log_figure network ratio_reg]
    set ratio_pg    [log_figure network ratio_pg]
    set ratio_ov    [log_figure network ratio_ov]
    set r_discharge [log_figure discharge r_discharge_ohm]
    set capacitance [expr {$c_out + $fit_load}]

    # Charging runs
    set finals [dict create]
    foreach branch $branches { dict set finals $branch [free_final $branch] }
    # A branch that runs free below the top of the wake-up span cannot charge
    # the output over it, so no Rout can be fitted and the charging runs are
    # left out
    dict for {branch final} $finals {
        if {$final < $span_top} {
            free_figures $finals [format "the %s branch runs free at %.4f V, below the %.2f V top of the wake-up span" \
                                      $branch $final $span_top]
        }
    }
    set wake_jobs [dict filter $second key wake*]
    run_decks [dict remove $second {*}[dict keys $wake_jobs]]

    # Branch fits with the pump charge of each branch, first with the
    # pumped nodes following the output at once, then with their inner
    # level, from an empty pump and from rest
    set curves [dict create]
    set branch_data [dict create]
    set inner_curves {}
    foreach branch $branches {
        lassign [charge_samples $branch] times samples
        set pumping [log_figure network c_pumping_${branch}_f]
        log [format "%s: pumping capacitance %.4g pF" $branch [expr {1e12 * $pumping}]]
        dict set curves $branch [dict create final [dict get $finals $branch] pumping $pumping times $times samples $samples]
        dict set branch_data $branch [dict create final [dict get $finals $branch] pumping $pumping]
        lappend inner_curves [dict create names [list $branch] start empty times $times samples $samples]
    }
    lassign [charge_samples both] times samples
    lappend inner_curves [dict create names $branches start empty times $times samples $samples]
    if {[catch {
        # The pump charge fit only seeds the search, so its curve may miss
        set seed [fit::pump_charge $curves $capacitance $i_load $r_divider $times $samples 1.0]
        log [format "quasi-static: gamma %.4f, joint curve rms %.4g V" [dict get $seed gamma] [dict get $seed rms]]
        lassign [charge_samples rest] times samples
        lappend inner_curves [dict create names $branches start rest times $times samples $samples]
        set joint [fit::pump_inner $branch_data $capacitance $i_load $r_divider $inner_curves $seed]
        set fits [dict get $joint fits]
        set sources [concat {*}[lmap branch $branches { dict values [dict get $fits $branch] }]]
        lassign [charge_samples again $clock_again] times samples
        set disabled [fit::disabled_level $sources $capacitance $i_load $r_divider $times $samples \
                          [dict get $joint v_empty] [lindex [regulation_preset] 1]]
        set t_disabled [expr {$enable_again - $disable}]
        lassign [drain_shares $t_disabled] drain_times shares
        set t_rest [fit::rest_time $t_disabled $drain_times $shares]
    } message options]} {
        if {[dict get $options -errorcode] ne "FIT"} { return -options $options $message }
        free_figures $finals [regsub {^fit: } $message {}]
    }
    log [format "gamma %.4f, time-constant factor %.4g, empty level %.4f V, curve rms %s V" [dict get $joint gamma] \
             [dict get $joint factor] [dict get $joint v_empty] [join [lmap error [dict get $joint errors] {format %.4g $error}] " / "]]
    log [format "level after a disable %.4f V, rms %.4g V; at rest after %.4g s" \
             [dict get $disabled level] [dict get $disabled rms] $t_rest]
    foreach branch $branches { log "$branch: [dict get $fits $branch]" }

    # Both fitted sources against the load settle at the output below. A pump
    # that settles under the power-good trip can never wake, so its macro run
    # is left out rather than run to its full length.
    set current [expr {-$i_load}]
    set conductance [expr {1.0 / $r_divider}]
    foreach branch $branches {
        set current [expr {$current + [dict get $fits $branch vopen] / [dict get $fits $branch rout]}]
        set conductance [expr {$conductance + 1.0 / [dict get $fits $branch rout]}]
    }
    set settled [expr {$current / $conductance}]
    set trip [expr {$vref / $ratio_pg}]
    set wakes [expr {$settled >= $trip}]
    if {$wakes} {
        run_decks $wake_jobs
    } else {
        log [format "fitted pump settles at %.4f V, below the power-good trip of %.4f V: no macro run" $settled $trip]
    }

    # Fit figures, printed before the wake-up figures
    set figures [list \
        vopen_reg_v        [dict get $fits reg vopen] \
        rout_reg_kohm      [expr {1e-3 * [dict get $fits reg rout]}] \
        c_pump_reg_pf      [expr {1e12 * [dict get $fits reg c_pump]}] \
        vopen_boost_v      [dict get $fits boost vopen] \
        rout_boost_kohm    [expr {1e-3 * [dict get $fits boost rout]}] \
        c_pump_boost_pf    [expr {1e12 * [dict get $fits boost c_pump]}] \
        tau_reg_ns         [expr {1e9 * [dict get $fits reg tau]}] \
        tau_boost_ns       [expr {1e9 * [dict get $fits boost tau]}] \
        gamma              [dict get $joint gamma] \
        v_empty_v          [dict get $joint v_empty] \
        v_disabled_v       [dict get $disabled level] \
        t_rest_s           $t_rest \
        vopen_min_v        [expr {min([dict get $fits reg vopen], [dict get $fits boost vopen])}] \
        c_out_pf           [expr {1e12 * $c_out}] \
        c_load_pf          [expr {1e12 * $fit_load}] \
        r_divider_mohm     [expr {1e-6 * $r_divider}] \
        r_discharge_ohm    $r_discharge \
        vref_present_v     [dict get $guards vref_present] \
        vref_top_v         [dict get $guards vref_top] \
        t_clock_missing_ns [expr {1e9 * [dict get $guards clock_timeout]}]]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }

    # Transistor and model wake-up
    if {!$wakes} {
        stop_early [format "the fitted pump settles at %.4f V, below the power-good trip of %.4f V; wake-up figures not printed" $settled $trip]
    }
    set fit_args [list \
        +milbo_vopen_reg=[number [dict get $fits reg vopen]]     +milbo_rout_reg=[number [dict get $fits reg rout]] \
        +milbo_vopen_boost=[number [dict get $fits boost vopen]] +milbo_rout_boost=[number [dict get $fits boost rout]] \
        +milbo_c_pump_reg=[number [dict get $fits reg c_pump]]   +milbo_c_pump_boost=[number [dict get $fits boost c_pump]] \
        +milbo_tau_reg=[number [dict get $fits reg tau]]         +milbo_tau_boost=[number [dict get $fits boost tau]] \
        +milbo_v_empty=[number [dict get $joint v_empty]]        +milbo_v_disabled=[number [dict get $disabled level]] \
        +milbo_t_disabled=[number $t_disabled]                   +milbo_t_rest=[number $t_rest] \
        +milbo_c_out=[number $c_out] +milbo_i_load=[number $i_load] \
        +milbo_r_divider=[number $r_divider] +milbo_ratio_reg=[number $ratio_reg] +milbo_ratio_pg=[number $ratio_pg] \
        +milbo_ratio_ov=[number $ratio_ov] \
        +milbo_r_discharge=[number $r_discharge] \
        +milbo_vref_present=[dict get $guards vref_present] +milbo_vref_high=[dict get $guards vref_top] \
        +milbo_t_clock_missing=[number [dict get $guards clock_timeout]]]
    set image [compile_model]
    set t_reset ""
    foreach run $runs {
        lassign $run name load start
        set t_reset [model_wake $image $name $load $start $fit_args $t_reset]
    }
    log [format "bench CPU %.1f s" [cpu_seconds all]]
}

# Model wake-up in seconds, closed loop, EN raised again off_for seconds
# after a disable when off_for is above 0
proc bench::model_run {image name plusargs off_for} {
    variable vref
    variable model_stop
    log "model, $name: $plusargs +milbo_off_for=[number $off_for]"
    lassign [run_model $image [concat $plusargs +milbo_vref=$vref +milbo_stop=[format %.12g [expr {$model_stop + $off_for}]] \
                                   +milbo_off_for=[number $off_for]]] status output
    log $output
    if {$status} { fail "the model run of $name failed: [lindex [split $output \n] end]" }
    return [expr {1e-6 * [model_figure $output model_wake_us]}]
}

# Transistor and model wake-up of one wake run, its figures printed with the
# run's suffix: none for the empty pump at the fitting load (wake_error_pct
# and the like), _rest, _again, and _load for the check load's run. The
# model takes the reset delay t_reset, when given, or the run's own. Returns
# the delay it took. After the fitting load's run from an empty pump, a model
# run with VREF at 1.2 V follows. The run from rest is also held against the
# model's wake-up after a disable and a long sleep (suffix _sleep).
proc bench::model_wake {image name load start fit_args t_reset} {
    variable vref_high
    variable open_stop
    variable disable
    variable enable_again
    variable long_sleep
    set fitting [expr {$name eq "wake"}]
    set suffix [dict get {wake "" wake_rest _rest wake_again _again wake_check _load} $name]
    # A macro that never wakes leaves the wake-up figures unprinted, so the
    # model_wake row reads as not measured; the fits above still stand.
    if {[catch {transistor_wake $name} measured] && [regexp "$name: (PGOOD never rises|VOUT is outside)" $measured]} {
        stop_early "no transistor wake-up at this corner ($measured); wake-up figures not printed"
    } elseif {![dict exists $measured wake]} {
        fail $measured
    }
    set transistor_wake [dict get $measured wake]
    if {$t_reset eq ""} { set t_reset [dict get $measured reset] }

    # Model wake-up from the run's state
    set off_for [expr {$start eq "again" ? $enable_again - $disable : 0.0}]
    set plusargs [concat $fit_args [list +milbo_c_load=[number $load] +milbo_t_reset=[number $t_reset] \
                                         +milbo_start_at_rest=[expr {$start eq "rest" ? 1 : 0}]]]
    set model_wake [model_run $image $name $plusargs $off_for]

    set figures [list \
        wake${suffix}_error_pct     [expr {100.0 * abs($model_wake - $transistor_wake) / $transistor_wake}] \
        model_wake${suffix}_us      [expr {1e6 * $model_wake}] \
        transistor_wake${suffix}_us [expr {1e6 * $transistor_wake}] \
        t_reset${suffix}_ns         [expr {1e9 * [dict get $measured reset]}]]
    if {$name eq "wake_check"} { lappend figures c_load_check_pf [expr {1e12 * $load}] }
    if {$start eq "rest"} {
        set model_sleep [model_run $image wake_sleep $plusargs $long_sleep]
        lappend figures wake_sleep_error_pct [expr {100.0 * abs($model_sleep - $transistor_wake) / $transistor_wake}] \
                        model_wake_sleep_us  [expr {1e6 * $model_sleep}]
    }

    # With VREF at 1.2 V, above the reference window, the sequencer stays in
    # reset, PGOOD stays low and the bench stops with VOUT in its message
    if {$fitting} {
        lassign [run_model $image [concat $plusargs +milbo_vref=$vref_high +milbo_stop=[number $open_stop] \
                                       +milbo_off_for=0]] status output
        log $output
        if {$status == 0} {
            set vout_high [model_figure $output model_vout_end_v]
        } elseif {![regexp {PGOOD never rose \(VOUT ([-0-9.eE+]+) V at the end|VOUT ([-0-9.eE+]+) V lies outside} $output -> first second]} {
            fail "the model run with VREF high failed: [lindex [split $output \n] end]"
        } else {
            set vout_high [expr {$first ne "" ? $first : $second}]
        }
        lappend figures vout_vref_high_v $vout_high
    }
    foreach {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
    return $t_reset
}

if {[catch {bench::main} message]} {
    puts stderr $message
    exit 1
}
