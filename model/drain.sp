* ==============================================================================
* drain.sp  --  Pump branches draining to rest after a disable
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/milbo_clkgen.spice
.include @ROOT@/ip/milbo_divider.spice

* As bench/pump_load.sp
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Stimulus: disabled at @DISABLE@ s, CLK stopped low
* ------------------------------------------------------------------------------
* As in milbo_top: the switched rail falls through its clamp, ENB parks the
* phases and DIS holds VOUT.
vsupply      vdd      0     {vdd}
vswitched    vdds     0     pwl(0 {vdd} @DISABLE@ {vdd} @RAIL_LOW@ 0)
vdisable     enb      0     pwl(0 0 @DISABLE@ 0 @DISABLE_END@ {vdd})
vclock       gclk     0     0

* ------------------------------------------------------------------------------
* Both branches, parked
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
save @SAVED@
* Nothing switches after the disable, so the step grows to its cap of
* 50 ms and the run costs seconds
tran 1n @LENGTH@ 0 50m
set wr_singlescale
set wr_vecnames
option numdgt=7
@NAMED@
wrdata @TABLE@ @NAMES@
.endc

.end
