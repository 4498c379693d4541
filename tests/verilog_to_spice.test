# ==============================================================================
# verilog_to_spice.test  --  Gate netlist to SPICE conversion
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set script  [file join $here .. scripts verilog_to_spice.tcl]
set cells   [file join $here cases tiny_cells.spice]
set netlist [file join $here cases tiny_netlist.v]

proc convert {netlist cells} {
    set out [makeFile {} tiny_out.spice]
    exec tclsh $::script $netlist $cells $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [lrange [split [string trim $text] "\n"] 1 end]
}

test ports-and-order {kit port order, supplies appended, port alias resolved} -body {
    convert $netlist $cells
} -result {{.subckt tiny clk rst_n d q VDD VSS} {x_1_ _0_ d VDD VSS sg13g2_inv_1} {x_2_ q clk _0_ rst_n VDD VSS sg13g2_dfrbpq_1} {.ends tiny}}

test unknown-cell {a cell missing from the kit fails} -setup {
    set other [makeFile "module m(a, y);\n input a;\n output y;\n sg13g2_nand9_1 _1_ (\n .A(a),\n .Y(y)\n );\nendmodule\n" unknown.v]
} -body {
    convert $other $cells
} -returnCodes error -match glob -result {*not in the kit*}

test open-pin {an instance that leaves a kit pin open fails} -setup {
    set other [makeFile "module m(a, y);\n input a;\n output y;\n sg13g2_dfrbpq_1 _1_ (\n .CLK(a),\n .Q(y)\n );\nendmodule\n" open.v]
} -body {
    convert $other $cells
} -returnCodes error -match glob -result {*leaves pin D open*}

test missing-netlist {a missing netlist fails} -body {
    convert /nonexistent/milbo.v $cells
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
