# ==============================================================================
# plot_load.tcl  --  Supply current and efficiency against load
# ==============================================================================
# Usage: tclsh scripts/plot_load.tcl build/signoff/milbo/spec/regulate RUN
# Reads the post.log of every load_efficiency run (tt, iload swept) and writes
# doc/load.png through gnuplot.

lassign $argv folder run
if {$folder eq "" || $run eq ""} {
    puts stderr "usage: tclsh scripts/plot_load.tcl REGULATE_FOLDER RUN"
    exit 1
}

# Figures of each load point
set points {}
foreach path [glob -nocomplain -directory $folder tt_iload_*/post.log] {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set point {}
    foreach name {load_ua idd_avg_ua efficiency_pct vout_mean_v} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            puts stderr "plot_load: $path has no $name"
            exit 1
        }
        lappend point $value
    }
    lappend points $point
}
if {[llength $points] < 2} {
    puts stderr "plot_load: fewer than two load points under $folder"
    exit 1
}
set points [lsort -real -index 0 $points]

# Table for gnuplot
set table [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] milbo_load_[pid].dat]
set channel [open $table w]
foreach point $points { puts $channel [join $point " "] }
close $channel

set script [string map [list TABLE $table RUN $run] {
set terminal pngcairo size 800,360 font ",10" noenhanced
set output "doc/load.png"
set multiplot layout 1,2 title "Regulation at tt against load, runs from a preset state in regulation (RUN)"
set grid
set key top left
set xlabel "load current (uA)"
set ylabel "supply current (uA)"
plot "TABLE" using 1:2 with linespoints pointtype 7 title "IDD"
set ylabel "efficiency (%)"
set y2label "mean VOUT (V)"
set y2tics
set ytics nomirror
plot "TABLE" using 1:3 with linespoints pointtype 7 title "efficiency", \
     "TABLE" using 1:4 axes x1y2 with linespoints pointtype 6 title "VOUT"
unset multiplot
}]
set status [catch {exec gnuplot << $script} message]
file delete $table
if {$status} {
    puts stderr "plot_load: gnuplot failed: $message"
    exit 1
}
