* ==============================================================================
* charge.sp  --  Pump branches charging the discharged output
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/milbo_clkgen.spice
.include @ROOT@/ip/milbo_divider.spice

* As bench/pump_load.sp
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vsupply      vdd      0     {vdd}
vswitched    vdds     0     {vdd}
vclock       clk_src  0     pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock       clk_src  gclk  50
* Phases parked at the start, as a disabled or unpowered macro holds them,
* so that the preset charge is that of the macro's own state
vpark        park     0     pwl(0 {vdd} 2n {vdd} 2.1n 0)

* ------------------------------------------------------------------------------
* Running branches on the clock, an idle generator's input held low
* ------------------------------------------------------------------------------
xclk_reg     @CLOCK_REG@    park  ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   @CLOCK_BOOST@  park  ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xcore        vdd  vout  ph1_reg  ph2_reg  ph1_boost  ph2_boost  0  0  milbo_pump_core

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
* Discharged start: VOUT at 0 V, the pump empty or at rest
* ------------------------------------------------------------------------------
.ic v(vout)=0
@START@

* KLU: the same waveforms as the default solver in less CPU
.option klu
* With the phases parked the operating point at ss_cold converges only with
* a 1 Tohm shunt on every node, 1 pA at 1 V
.option rshunt=1e12

.control
save v(vout)
* The run ends once VOUT passes the top of the wake-up span, or at its length
stop when v(vout) > @LEVEL@
tran 1n @LENGTH@
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
wrdata @TABLE@ vout
.endc

.end
