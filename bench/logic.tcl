# ==============================================================================
# logic.tcl  --  Sequencer bench and reset test around the model, in Icarus
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Sources and build folder
# ------------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells  [list [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v]]

set model    [list [file join $root model milbo_model.sv] [file join $root model milbo_clock.sv]]
set rtl      [file join $root rtl milbo_sequencer.sv]
set netlist  [file join $root build rtl milbo_sequencer.v]
set logic_tb [file join $root bench logic_tb.sv]
set reset_tb [file join $root bench reset_tb.sv]

foreach path [list {*}$cells {*}$model $rtl $netlist $logic_tb $reset_tb] {
    if {![file readable $path]} { fail "cannot read $path (make rtl builds the netlist)" }
}
if {[file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is older than $rtl; run make rtl"
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) logic]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# ------------------------------------------------------------------------------
# Pump stimulus
# ------------------------------------------------------------------------------
# Chosen to exercise the logic and fitted to nothing. The strong pump wakes in
# under 1 us and its boost branch lifts VOUT by about 50 mV a pulse. The weak
# regulation branch barely holds the load, so its boost branch joins on the
# fourth request in regulation. The loaded pump is the strong one into 15 uA,
# where its regulation branch alone settles near 0.6 V, so only the boost
# branch joining on requests holds the regulation trip. The reference window
# is wide enough for the VREF steps that force decisions.

set common {
    milbo_c_out           10e-12
    milbo_c_load          10e-12
    milbo_c_pump_reg      0
    milbo_c_pump_boost    0
    milbo_tau_reg         100e-9
    milbo_tau_boost       100e-9
    milbo_v_empty         0
    milbo_v_disabled      0
    milbo_t_disabled      1e-6
    milbo_t_rest          1e-3
    milbo_start_at_rest   0
    milbo_i_load          2e-6
    milbo_r_divider       4e6
    milbo_ratio_reg       0.3020833
    milbo_ratio_pg        0.3125
    milbo_ratio_ov        0.291667
    milbo_r_discharge     200
    milbo_t_reset         50e-9
    milbo_vref_present    0.2
    milbo_vref_high       1.1
    milbo_t_clock_missing 300e-9
}

set pumps {
    strong {milbo_vopen_reg 3.6  milbo_rout_reg 200e3  milbo_vopen_boost 3.8  milbo_rout_boost 50e3}
    weak   {milbo_vopen_reg 2.6  milbo_rout_reg 200e3  milbo_vopen_boost 3.0  milbo_rout_boost 100e3}
    loaded {milbo_vopen_reg 3.6  milbo_rout_reg 200e3  milbo_vopen_boost 3.8  milbo_rout_boost 50e3  milbo_i_load 15e-6}
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

proc plusargs {settings} {
    set words {}
    foreach {name value} $settings { lappend words "+$name=$value" }
    return $words
}

proc compile {image sources} {
    set log [file rootname $image].compile.log
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log} message]} {
        fail "iverilog failed for [file tail $image] ($message), see $log"
    }
}

proc simulate {image log arguments} {
    if {[catch {exec vvp -n $image {*}$arguments >& $log} message]} {
        fail "vvp failed for [file tail $log] ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Value of the one line "name = N"; a missing or repeated line is an error
proc figure {text name source} {
    set found [regexp -all -line -inline "^$name = (\\d+)\$" $text]
    if {[llength $found] != 2} { fail "$source printed [expr {[llength $found] / 2}] lines $name" }
    return [lindex $found 1]
}

# Bench lines without a figure, echoed
proc echo {text prefix} {
    foreach line [split $text "\n"] {
        if {[regexp {^(PASS|FAIL|info|reset_tb:) } $line] && [string first "=" $line] < 0} {
            puts "$prefix$line"
        }
    }
}

# ------------------------------------------------------------------------------
# Logic bench, once for each pump
# ------------------------------------------------------------------------------

set failures 0
set short_pumps 0
set image [file join $work logic_tb.vvp]
compile $image [list $logic_tb {*}$model $rtl {*}$cells]
foreach {pump settings} $pumps {
    set log [file join $work logic_$pump.log]
    set text [simulate $image $log [list {*}[plusargs [dict merge $common $settings]] +logic_pump=$pump]]
    echo $text ""
    set count [figure $text failures $log]
    if {$count != [regexp -all -line {^FAIL } $text]} { fail "$log counts $count failures but prints another number of FAIL lines" }
    incr failures $count
    incr short_pumps [figure $text regulation_short $log]
}

# Without a regulation branch short of its load the boost rule's lock-out
# would go unseen
if {$short_pumps == 0} { fail "no pump has a regulation branch that settles below the regulation trip" }

# ------------------------------------------------------------------------------
# Reset test on the RTL and on the kit-cell netlist
# ------------------------------------------------------------------------------

set unknown 0
foreach {name sequencer} [list rtl $rtl netlist $netlist] {
    set image [file join $work reset_$name.vvp]
    compile $image [list $reset_tb {*}$model $sequencer {*}$cells]
    set log [file join $work reset_$name.log]
    set text [simulate $image $log [plusargs [dict merge $common [dict get $pumps strong]]]]
    echo $text "$name "
    incr unknown [figure $text unknown_outputs $log]
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
