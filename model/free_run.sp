* ==============================================================================
* free_run.sp  --  One branch of the extracted core running free into the divider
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

* ------------------------------------------------------------------------------
* Running branch on the clock, the other one's generator input held low
* ------------------------------------------------------------------------------
xclk_reg     @CLOCK_REG@    0  ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   @CLOCK_BOOST@  0  ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xcore        vdd  vout  ph1_reg  ph2_reg  ph1_boost  ph2_boost  0  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Divider alone as load
* ------------------------------------------------------------------------------
xdivider     vout  tap_pg  tap_reg  tap_ov  0  milbo_divider
* estimated output wiring, as in milbo_top
cwire_vout   vout  0  100f

* ------------------------------------------------------------------------------
* Preset state near the free-running one, CLK low (PH1 low, PH2 high)
* ------------------------------------------------------------------------------
@PRESET@

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout)
tran 1n @LENGTH@
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
wrdata @TABLE@ vout
.endc

.end
