* ==============================================================================
* again.sp  --  Pump branches charging the output again after a disable
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/milbo_clkgen.spice
.include @ROOT@/ip/milbo_divider.spice

* As bench/pump_load.sp
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Stimulus: disabled at @DISABLE@ s, enabled again at @ENABLE@ s
* ------------------------------------------------------------------------------
* As in milbo_top: the switched rail falls through its clamp and rises
* through the header's soft start, ENB parks the phases and DIS holds VOUT,
* and the gated clock runs once the sequencer's reset is released.
vsupply      vdd      0     {vdd}
vswitched    vdds     0     pwl(0 {vdd} @DISABLE@ {vdd} @RAIL_LOW@ 0 @ENABLE@ 0 @RAIL_UP@ {vdd})
vdisable     enb      0     pwl(0 0 @DISABLE@ 0 @DISABLE_END@ {vdd} @ENABLE@ {vdd} @ENABLE_END@ 0)
vclock       clk_src  0     pulse(0 {vdd} @CLOCK_START@ 100p 100p 9.9n 20n)
rclock       clk_src  gclk  50

* ------------------------------------------------------------------------------
* Both branches on the clock
* ------------------------------------------------------------------------------
xclk_reg     gclk  enb  ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   gclk  enb  ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xcore        vdd  vout  ph1_reg  ph2_reg  ph1_boost  ph2_boost  enb  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Output load as in the macro: reservoir, fitting load, 2 uA and the divider
* ------------------------------------------------------------------------------
xreservoir   vout  0  cap_cmim  w=15u  l=15u  m=30
cload        vout  0  @LOAD@
iload        vout  0  2u
xdivider     vout  tap_pg  tap_reg  tap_ov  0  milbo_divider
* estimated output wiring, as in milbo_top
cwire_vout   vout  0  100f

* ------------------------------------------------------------------------------
* Preset state: in regulation between pulses (bench/preset_regulation.spice)
* ------------------------------------------------------------------------------
@PRESET@

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout)
* The run ends once VOUT passes the top of the wake-up span after the
* enable, or at its length
stop when v(vout) > @LEVEL@ when time > @ENABLE@
tran 1n @LENGTH@
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
wrdata @TABLE@ vout
.endc

.end
