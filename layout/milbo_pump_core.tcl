# ==============================================================================
# milbo_pump_core.tcl  --  Layout of the Milbo pump core
# ==============================================================================
# make layout runs it from the project root in Magic with the kit's magicrc.

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------
# Unit (column, row) of the capacitor array is centred at (column, row) * pitch.
# Column k holds node k of both branches, with the boost units in rows 1 to 10
# and the regulation units in rows 11 and 12. Node 9 takes columns 9 and 10.
# The outer ring of units is dummies on VSS.

set pitch         16.8
set columns       12
set rows          14
set boost_rows    {1 2 3 4 5 6 7 8 9 10}
set reg_rows      {11 12}
set bottom_half   8.1
set band          2.2

set boost_row_y   248.0
set reg_row_y     262.0
set tie_rows_y    {240.3 255.0 269.0}
set tie_left_x    -7.5
set tie_right_x   170.0

set ph1_boost_y   {-18.0 -13.0}
set ph2_boost_y   {-26.0 -21.0}
set ph1_reg_y     {229.5 232.5}
set ph2_reg_y     {234.5 237.5}
set bus_x         {5.0 175.0}

set vdd_x         {-1.5 0.0}
set vout_x        {167.0 168.5}
set switch_x      178.0
set switch_y      250.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Frame of the transfer cell being drawn
set frame_x 0.0
set frame_y 0.0
set frame_sense 1

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A rectangle in the frame of the current transfer cell
proc local {layer x1 y1 x2 y2} {
    global frame_x frame_y frame_sense
    rect $layer [expr {$frame_x + $x1}] [expr {$frame_y + $frame_sense * $y1}] \
        [expr {$frame_x + $x2}] [expr {$frame_y + $frame_sense * $y2}]
}

proc local_via {type x y {lower_pad 1}} {
    global frame_x frame_y frame_sense
    via $type [expr {$frame_x + $x}] [expr {$frame_y + $frame_sense * $y}] $lower_pad
}

# Cut field with a margin of both metals
proc via_field {type lower upper x y size} {
    centred $lower $x $y [expr {$size + 1.0}] [expr {$size + 1.0}]
    centred $upper $x $y [expr {$size + 1.0}] [expr {$size + 1.0}]
    centred $type $x $y $size $size
}

# One via and its pads (via5 is TopVia1, via6 TopVia2)
proc via {type x y {lower_pad 1}} {
    switch $type {
        via1 { set cut 0.2;  set lower m1; set upper m2; set pad 0.4 }
        via2 { set cut 0.2;  set lower m2; set upper m3; set pad 0.4 }
        via3 { set cut 0.2;  set lower m3; set upper m4; set pad 0.4 }
        via4 { set cut 0.2;  set lower m4; set upper m5; set pad 0.4 }
        via5 { set cut 0.62; set lower m5; set upper m6; set pad 1.7 }
        via6 { set cut 2.0;  set lower m6; set upper m7; set pad 2.0 }
    }
    if {$lower_pad} {
        centred $lower $x $y $pad $pad
    }
    centred $upper $x $y $pad $pad
    centred $type $x $y $cut $cut
}

# Metal2 up to TopMetal2
proc stack {x y} {
    foreach type {via2 via3 via4 via5 via6} {
        via $type $x $y
    }
}

proc place {generator name x y parameters} {
    box position ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$parameters
}

proc net_label {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# Substrate tie strip
proc substrate_tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.2}] [expr {$middle - 0.1}] [expr {$x2 - 0.2}] [expr {$middle + 0.1}]
        rect m1 [expr {$x1 + 0.1}] [expr {$middle - 0.2}] [expr {$x2 - 0.1}] [expr {$middle + 0.2}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.1}] [expr {$y1 + 0.2}] [expr {$middle + 0.1}] [expr {$y2 - 0.2}]
        rect m1 [expr {$middle - 0.2}] [expr {$y1 + 0.1}] [expr {$middle + 0.2}] [expr {$y2 - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Transfer cell
# ------------------------------------------------------------------------------
# The transfer device sits at the frame origin. IN runs along the bottom edge
# and OUT along the top, both on Metal2. A flipped cell swaps the two edges, and
# neighbours in a row meet on a shared bar.

set transfer_device {w 5 l 0.5 nf 4 guard 0 viagate 0}
set selector_device {w 0.5 l 0.5 nf 1 guard 0}

proc transfer_cell {name x y sense} {
    global frame_x frame_y frame_sense transfer_device selector_device
    set frame_x $x
    set frame_y $y
    set frame_sense $sense

    # Devices
    place sg13_hv_pmos ${name}_transfer [expr {$x - 2.53}] [expr {$y - 3.12}] $transfer_device
    place sg13_hv_pmos ${name}_select_out [expr {$x + 3.59}] [expr {$y + $sense * 1.5 - 0.87}] $selector_device
    place sg13_hv_pmos ${name}_select_in [expr {$x + 3.59}] [expr {$y - $sense * 1.5 - 0.87}] $selector_device

    # Own well and its tie
    local nwell -2.53 -3.12 6.01 3.12
    local hvnsd 2.7 -2.4 3.7 2.4
    local hvnsc 3.12 -2.2 3.28 2.2
    local m1 3.02 -2.3 3.38 2.3

    # Edge bars
    local m2 -1.86 3.5 6.85 3.9
    local m2 -0.98 -3.9 5.4 -3.5

    # Transfer drains and gates to OUT
    foreach strip {-1.76 0.0 1.76} {
        local m2 [expr {$strip - 0.1}] 2.4 [expr {$strip + 0.1}] 3.9
    }
    local m1 -1.55 2.64 1.55 2.80
    local m1 -1.55 -2.80 1.55 -2.64
    local m1 -0.2 2.64 0.2 3.1
    local m2 -0.15 2.78 0.15 3.08
    local_via via1 0.0 2.93

    # Transfer sources to IN
    foreach strip {-0.88 0.88} {
        local m2 [expr {$strip - 0.1}] -3.9 [expr {$strip + 0.1}] -2.4
    }

    # Selector drains to the well tie
    local m1 3.3 1.32 4.3 1.68
    local m1 3.3 -1.68 4.3 -1.32

    # Selector pads grown to the least Metal2 area
    local m2 3.9 1.28 4.46 1.72
    local m2 3.9 -1.72 4.46 -1.28
    local m2 4.66 1.825 4.94 2.5
    local m2 4.66 -2.5 4.94 -1.825
    local m2 4.66 0.585 4.94 1.175
    local m2 4.66 -1.175 4.94 -0.585

    # Selector sources
    local m2 5.14 1.28 5.4 1.72
    local m2 5.2 1.28 5.4 3.9
    local m2 5.14 -1.72 5.4 -1.28
    local m2 5.2 -3.9 5.4 -1.28

    # Cross-coupled selector gates
    # The gate pads take the Via2 cuts as drawn, because a larger pad would
    # crowd the selector's source and drain.
    local_via via2 4.8 1.03 0
    local m3 3.05 0.88 4.95 1.18
    local m3 3.05 -3.9 3.35 1.18
    local_via via2 3.2 -3.7
    local_via via2 4.8 -1.03 0
    local m3 4.65 -1.18 6.75 -0.88
    local m3 6.45 -1.18 6.75 3.9
    local_via via2 6.6 3.7
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

cellname create milbo_pump_core
load milbo_pump_core
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Transfer cell rows
# ------------------------------------------------------------------------------
# Cell k of a row joins node k-1 to node k and sits between columns k-1 and k.
# Odd nodes lie on the top bars, even nodes (with VDD and VOUT) on the bottom.

proc cell_x {k} {
    global pitch
    return [expr {($k - 0.5) * $pitch - 2.2}]
}

proc node_bar_y {row_y node} {
    if {$node % 2} {
        return [list [expr {$row_y + 3.5}] [expr {$row_y + 3.9}]]
    }
    return [list [expr {$row_y - 3.9}] [expr {$row_y - 3.5}]]
}

foreach {branch row_y} [list boost $boost_row_y reg $reg_row_y] {
    for {set k 1} {$k <= 10} {incr k} {
        transfer_cell ${branch}_cell$k [cell_x $k] $row_y [expr {$k % 2 ? 1 : -1}]
    }

    # Node bars between neighbours
    for {set node 1} {$node <= 9} {incr node} {
        lassign [node_bar_y $row_y $node] y1 y2
        rect m2 [expr {$node * $pitch - 3.75}] $y1 [expr {$node * $pitch + 5.4}] $y2
        net_label $branch$node m2 [expr {$node * $pitch}] [expr {($y1 + $y2) / 2.0}]
    }

    # VDD and VOUT ends
    lassign [node_bar_y $row_y 0] y1 y2
    rect m2 [lindex $vdd_x 0] $y1 [expr {[cell_x 1] + 5.4}] $y2
    via via2 [expr {[lindex $vdd_x 0] + 0.75}] [expr {$row_y - 3.7}]
    rect m2 [expr {[cell_x 10] - 1.86}] $y1 [lindex $vout_x 1] $y2
    via via2 [expr {[lindex $vout_x 0] + 0.75}] [expr {$row_y - 3.7}]
}

# The second regulation stack of node 9 serves column 10
lassign [node_bar_y $reg_row_y 9] y1 y2
rect m2 [expr {9 * $pitch}] $y1 [expr {10 * $pitch + 2.8}] $y2

rect m3 [lindex $vdd_x 0] [expr {$boost_row_y - 3.9}] [lindex $vdd_x 1] [expr {$reg_row_y - 3.5}]
rect m3 [lindex $vout_x 0] [expr {$boost_row_y - 3.9}] [lindex $vout_x 1] [expr {$reg_row_y - 3.5}]
net_label VDD m3 [expr {[lindex $vdd_x 0] + 0.75}] [expr {($boost_row_y + $reg_row_y) / 2.0}]
net_label VOUT m3 [expr {[lindex $vout_x 0] + 0.75}] [expr {($boost_row_y + $reg_row_y) / 2.0}]

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------

foreach y $tie_rows_y {
    substrate_tie $tie_left_x [expr {$y - 0.5}] $tie_right_x [expr {$y + 0.5}]
}
substrate_tie [expr {$tie_left_x - 0.5}] [expr {[lindex $tie_rows_y 0] - 0.5}] \
    [expr {$tie_left_x + 0.5}] [expr {[lindex $tie_rows_y end] + 0.5}]
net_label VSS m1 $tie_left_x [lindex $tie_rows_y 1]

# ------------------------------------------------------------------------------
# Discharge switch
# ------------------------------------------------------------------------------
# The drains (strips 0, 2 and 4) meet VOUT and the sources VSS on Metal3 bars.
# The gates are joined on Metal1 along the top, and a tie ring surrounds it all.

# Magic's extent of this device stops at its diffusion, not at the thick-oxide
# marker, so it is placed by its diffusion edge.
place sg13_hv_nmos discharge [expr {$switch_x - 2.11}] [expr {$switch_y - 5.37}] \
    {w 10 l 0.6 nf 4 guard 0 viagate 0}

foreach strip {-1.96 0.0 1.96} {
    centred via2 [expr {$switch_x + $strip}] [expr {$switch_y + 2.5}] 0.2 0.4
}
foreach strip {-0.98 0.98} {
    centred via2 [expr {$switch_x + $strip}] [expr {$switch_y - 2.5}] 0.2 0.4
}
rect m3 [lindex $vout_x 0] [expr {$switch_y + 2.0}] [expr {$switch_x + 2.2}] [expr {$switch_y + 3.0}]
rect m3 [expr {$switch_x - 4.7}] [expr {$switch_y - 3.0}] [expr {$switch_x + 1.2}] [expr {$switch_y - 2.0}]
via via2 [expr {$switch_x - 4.5}] [expr {$switch_y - 2.5}]
via via1 [expr {$switch_x - 4.5}] [expr {$switch_y - 2.5}]

rect m1 [expr {$switch_x - 1.75}] [expr {$switch_y + 5.14}] [expr {$switch_x + 1.75}] [expr {$switch_y + 5.30}]
rect m1 [expr {$switch_x - 1.75}] [expr {$switch_y - 5.30}] [expr {$switch_x + 1.75}] [expr {$switch_y - 5.14}]
rect m1 [expr {$switch_x - 0.2}] [expr {$switch_y + 5.14}] [expr {$switch_x + 0.2}] [expr {$switch_y + 5.9}]
via via1 $switch_x [expr {$switch_y + 5.65}]
rect m2 [expr {$switch_x - 0.3}] [expr {$switch_y + 5.45}] [expr {$switch_x + 0.3}] [expr {$switch_y + 10.0}]
net_label DIS m2 $switch_x [expr {$switch_y + 9.5}]

substrate_tie [expr {$switch_x - 4.8}] [expr {$switch_y - 7.8}] [expr {$switch_x - 4.2}] [expr {$switch_y + 7.8}]
substrate_tie [expr {$switch_x + 4.2}] [expr {$switch_y - 7.8}] [expr {$switch_x + 4.8}] [expr {$switch_y + 7.8}]
substrate_tie [expr {$switch_x - 4.8}] [expr {$switch_y - 7.8}] [expr {$switch_x + 4.8}] [expr {$switch_y - 7.2}]
substrate_tie [expr {$switch_x - 4.8}] [expr {$switch_y + 7.2}] [expr {$switch_x + 4.8}] [expr {$switch_y + 7.8}]
rect m1 [expr {$tie_right_x - 0.5}] [expr {[lindex $tie_rows_y 1] - 0.2}] [expr {$switch_x - 4.3}] [expr {[lindex $tie_rows_y 1] + 0.2}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

proc unit_x {column} { global pitch; return [expr {$column * $pitch}] }
proc unit_y {row}    { global pitch; return [expr {$row * $pitch}] }

proc node_of {column} { return [expr {min($column, 9)}] }

# Column 10 carries its two node wires in swapped order
proc boost_wire_x {column} {
    return [expr {[unit_x $column] + ($column == 10 ? -2.5 : 2.5)}]
}
proc reg_wire_x {column} {
    return [expr {[unit_x $column] + ($column == 10 ? 2.5 : -2.5)}]
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        box position [expr {[unit_x $column] - $bottom_half}]um [expr {[unit_y $row] - $bottom_half}]um
        magic::gencell sg13g2::cap_cmim unit_${column}_$row w 15 l 15
    }
}

# Dummy bottom plates, merged into one ring with an outer band
set left   [expr {-$bottom_half - $band}]
set right  [expr {[unit_x [expr {$columns - 1}]] + $bottom_half + $band}]
set bottom [expr {-$bottom_half - $band}]
set top    [expr {[unit_y [expr {$rows - 1}]] + $bottom_half + $band}]
rect m5 $left $bottom $right $bottom_half
rect m5 $left [expr {[unit_y [expr {$rows - 1}]] - $bottom_half}] $right $top
rect m5 $left $bottom $bottom_half $top
rect m5 [expr {[unit_x [expr {$columns - 1}]] - $bottom_half}] $bottom $right $top

# Dummy top plates to the band
proc dummy_tie {column row dx dy} {
    set x [unit_x $column]
    set y [unit_y $row]
    if {$dx != 0} {
        rect m6 [expr {$x + $dx * 7.0}] [expr {$y - 1.5}] [expr {$x + $dx * 9.94}] [expr {$y + 1.5}]
        centred via5 [expr {$x + $dx * 9.31}] $y 0.62 0.62
    } else {
        rect m6 [expr {$x - 1.5}] [expr {$y + $dy * 7.0}] [expr {$x + 1.5}] [expr {$y + $dy * 9.94}]
        centred via5 $x [expr {$y + $dy * 9.31}] 0.62 0.62
    }
}
for {set column 0} {$column < $columns} {incr column} {
    dummy_tie $column 0 0 -1
    dummy_tie $column [expr {$rows - 1}] 0 1
}
for {set row 1} {$row < $rows - 1} {incr row} {
    dummy_tie 0 $row -1 0
    dummy_tie [expr {$columns - 1}] $row 1 0
}

# Dummy ring to the substrate ties
via_field via4 m4 m5 0.0 [unit_y [expr {$rows - 1}]] 6.0
rect m4 -3.0 [expr {[unit_y [expr {$rows - 1}]] - 3.0}] 3.0 [expr {[lindex $tie_rows_y 0] + 0.3}]
via via3 0.0 [lindex $tie_rows_y 0]
via via2 0.0 [lindex $tie_rows_y 0]
via via1 0.0 [lindex $tie_rows_y 0]

# Active bottom plates, one strip for each node and branch
for {set column 1} {$column <= 10} {incr column} {
    set x [unit_x $column]
    rect m5 [expr {$x - $bottom_half}] [expr {[unit_y 1] - $bottom_half}] \
        [expr {$x + $bottom_half}] [expr {[unit_y 10] + $bottom_half}]
    rect m5 [expr {$x - $bottom_half}] [expr {[unit_y 11] - $bottom_half}] \
        [expr {$x + $bottom_half}] [expr {[unit_y 12] + $bottom_half}]
}

# ------------------------------------------------------------------------------
# Phase buses
# ------------------------------------------------------------------------------
# Odd nodes pump on PH1, even nodes on PH2. Metal4 drops pass under the dummy
# rows to Metal3 buses below (boost) and above (regulation) the array.

rect m3 [lindex $bus_x 0] [lindex $ph1_boost_y 0] [lindex $bus_x 1] [lindex $ph1_boost_y 1]
rect m3 [lindex $bus_x 0] [lindex $ph2_boost_y 0] [lindex $bus_x 1] [lindex $ph2_boost_y 1]
rect m3 [lindex $bus_x 0] [lindex $ph1_reg_y 0] [lindex $bus_x 1] [lindex $ph1_reg_y 1]
rect m3 [lindex $bus_x 0] [lindex $ph2_reg_y 0] [lindex $bus_x 1] [lindex $ph2_reg_y 1]
net_label PH1_BOOST m3 [expr {[lindex $bus_x 0] + 2.0}] [expr {[tcl::mathop::+ {*}$ph1_boost_y] / 2.0}]
net_label PH2_BOOST m3 [expr {[lindex $bus_x 0] + 2.0}] [expr {[tcl::mathop::+ {*}$ph2_boost_y] / 2.0}]
net_label PH1_REG m3 [expr {[lindex $bus_x 0] + 2.0}] [expr {[tcl::mathop::+ {*}$ph1_reg_y] / 2.0}]
net_label PH2_REG m3 [expr {[lindex $bus_x 0] + 2.0}] [expr {[tcl::mathop::+ {*}$ph2_reg_y] / 2.0}]

for {set column 1} {$column <= 10} {incr column} {
    set x [unit_x $column]
    if {[node_of $column] % 2} {
        set boost_bus $ph1_boost_y
        set reg_bus $ph1_reg_y
    } else {
        set boost_bus $ph2_boost_y
        set reg_bus $ph2_reg_y
    }

    via_field via4 m4 m5 $x [unit_y 1] 6.0
    rect m4 [expr {$x - 3.0}] [lindex $boost_bus 0] [expr {$x + 3.0}] [expr {[unit_y 1] + 3.0}]
    rect via3 [expr {$x - 2.5}] [expr {[lindex $boost_bus 0] + 0.5}] [expr {$x + 2.5}] [expr {[lindex $boost_bus 1] - 0.5}]

    via_field via4 m4 m5 $x [unit_y 12] 6.0
    rect m4 [expr {$x - 3.0}] [expr {[unit_y 12] - 3.0}] [expr {$x + 3.0}] [lindex $reg_bus 1]
    rect via3 [expr {$x - 2.5}] [expr {[lindex $reg_bus 0] + 0.5}] [expr {$x + 2.5}] [expr {[lindex $reg_bus 1] - 0.5}]
}

# ------------------------------------------------------------------------------
# Node wires
# ------------------------------------------------------------------------------
# Each node's top plates meet a TopMetal2 wire through TopVia2. The wire climbs
# to a via stack on the node's bar in its cell row.

for {set column 1} {$column <= 10} {incr column} {
    set node [node_of $column]
    set boost_x [boost_wire_x $column]
    set reg_x [reg_wire_x $column]

    foreach row $boost_rows {
        via via6 $boost_x [unit_y $row]
    }
    foreach row $reg_rows {
        via via6 $reg_x [unit_y $row]
    }

    if {$column <= 9} {
        lassign [node_bar_y $boost_row_y $node] y1 y2
        stack $boost_x [expr {($y1 + $y2) / 2.0}]
        rect m7 [expr {$boost_x - 1.5}] [expr {[unit_y 1] - 1.5}] [expr {$boost_x + 1.5}] [expr {$y2 + 1.0}]
    } else {
        rect m7 [expr {$boost_x - 1.5}] [expr {[unit_y 1] - 1.5}] [expr {$boost_x + 1.5}] [expr {[unit_y 10] + 1.5}]
    }

    lassign [node_bar_y $reg_row_y $node] y1 y2
    stack $reg_x [expr {($y1 + $y2) / 2.0}]
    rect m7 [expr {$reg_x - 1.5}] [expr {[unit_y 11] - 1.5}] [expr {$reg_x + 1.5}] [expr {$y2 + 1.0}]
}

# Boost node 9 spans columns 9 and 10
rect m7 [expr {[boost_wire_x 9] - 1.5}] [expr {[unit_y 5] - 1.5}] [expr {[boost_wire_x 10] + 1.5}] [expr {[unit_y 5] + 1.5}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "milbo_pump_core: [box size] um"
gds write $out_dir/milbo_pump_core.gds

# Capacitance-only extraction
# Magic writes its .ext files in the working folder, which is therefore the
# output folder, to keep them out of the sources.
cd $out_dir
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o milbo_pump_core.spice milbo_pump_core

quit -noprompt
