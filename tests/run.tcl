# ==============================================================================
# run.tcl  --  Run every test file and total the results
# ==============================================================================

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $folder *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $path]
        continue
    }
    if {$skip} { lappend broken "[file tail $path] skipped $skip" }
    incr passed $pass
    incr failed $fail
}

foreach name $broken { puts "broken: $name" }
puts "$passed passed, $failed failed"
exit [expr {$failed || [llength $broken] ? 1 : 0}]
