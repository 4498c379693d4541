* ==============================================================================
* cell.sp  --  Transfer cell drop against forced current
* ==============================================================================
.include ../ip/milbo_pump_cell.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Conducting cells near the output and near the input
* ------------------------------------------------------------------------------
vhold_out     out_last   0          2.0
iforce_out    0          in_last    2.5u
xcell_last    in_last    out_last   0  milbo_pump_cell

vhold_first   out_first  0          {vdd + 0.5}
iforce_first  0          in_first   2.5u
xcell_first   in_first   out_first  0  milbo_pump_cell

* ------------------------------------------------------------------------------
* Blocking cell, one phase swing of reverse bias
* ------------------------------------------------------------------------------
vhold_block   out_block  0          2.0
vin_block     in_block   0          {2.0 - vdd}
xcell_block   in_block   out_block  0  milbo_pump_cell

* ------------------------------------------------------------------------------
* Cell pulled below VSS
* ------------------------------------------------------------------------------
vhold_below   out_below  0          -0.7
vin_below     in_below   0          -1.5
xcell_below   in_below   out_below  0  milbo_pump_cell

* ------------------------------------------------------------------------------
* Sweeps and figures
* ------------------------------------------------------------------------------
.control
dc iforce_out 0.5u 30u 0.5u
let drop = v(in_last) - v(out_last)
meas dc drop_1u_v     find drop       at=1u
meas dc drop_2u5_v    find drop       at=2.5u
meas dc drop_5u_v     find drop       at=5u
meas dc drop_10u_v    find drop       at=10u
meas dc drop_25u_v    find drop       at=25u
let gap = 1000*(v(in_last) - v(xcell_last.well))
meas dc well_gap_mv   find gap        at=5u
let reverse = -1e9*i(vhold_block)
meas dc reverse_na    find reverse    at=2.5u
let substrate = 1e6*i(vhold_below)
meas dc substrate_ua  find substrate  at=2.5u

dc iforce_first 0.5u 30u 0.5u
let drop = v(in_first) - v(out_first)
meas dc drop_first_1u_v   find drop  at=1u
meas dc drop_first_2u5_v  find drop  at=2.5u
meas dc drop_first_5u_v   find drop  at=5u
meas dc drop_first_10u_v  find drop  at=10u
meas dc drop_first_25u_v  find drop  at=25u
.endc

.end
