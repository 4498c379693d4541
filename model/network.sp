* ==============================================================================
* network.sp  --  Output network and pumping capacitance of the core
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/milbo_divider.spice

* ------------------------------------------------------------------------------
* Reservoir as milbo_top places it, small-signal at 2 V
* ------------------------------------------------------------------------------
vreservoir  reservoir  0  dc 2 ac 1
xreservoir  reservoir  0  cap_cmim  w=15u  l=15u  m=30

* ------------------------------------------------------------------------------
* Divider, VOUT held at 2 V
* ------------------------------------------------------------------------------
vdivider    vout_div   0  2
xdivider    vout_div   tap_pg  tap_reg  tap_ov  0  milbo_divider

* ------------------------------------------------------------------------------
* Pumping capacitors of each branch, as extracted, in parallel
* ------------------------------------------------------------------------------
@PUMPING@

.control
op
let r_divider = -v(vout_div) / i(vdivider)
let ratio_reg = v(tap_reg) / v(vout_div)
let ratio_pg  = v(tap_pg) / v(vout_div)
let ratio_ov  = v(tap_ov) / v(vout_div)
echo "r_divider_ohm = $&r_divider"
echo "ratio_reg = $&ratio_reg"
echo "ratio_pg = $&ratio_pg"
echo "ratio_ov = $&ratio_ov"

* 1 MHz: the cap's series resistance is negligible there
ac lin 1 1meg 1meg
let c_out = abs(imag(i(vreservoir))) / (2 * pi * 1e6)
echo "c_out_f = $&c_out"
@PUMPING_MEASURES@
.endc

.end
