* ==============================================================================
* core_headroom.sp  --  Pump core output current against the load
* ==============================================================================
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice

.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vsupply      vdd      0     {vdd}
vswitched    vdds     0     {vdd}
vclock       clk_src  0     pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock       clk_src  gclk  50

* ------------------------------------------------------------------------------
* Core with both branches clocked, discharge switch off
* ------------------------------------------------------------------------------
xclk_reg     gclk  0  ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   gclk  0  ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xcore        vdd   vout  ph1_reg  ph2_reg  ph1_boost  ph2_boost  0  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Output held at two levels, with the load
* ------------------------------------------------------------------------------
* The output is held at 2.4 V and then at 3.0 V, and the current that the core
* delivers beyond the 2 uA sink and the divider is read at each level. The
* free-running output is where that surplus falls to zero, on the line through
* the two points. The run starts from an operating point with CLK low (PH1
* low, PH2 high) and every pump node held where a 2.4 V hold leaves it at
* ss_cold, so the first level settles within 0.5 us.
vhold        vout     0     pwl(0 2.4 1u 2.4 1.05u 3.0 4u 3.0)
iload        vout     0     2u
xdivider     vout  tap_pg  tap_reg  0  milbo_divider

.ic v(xcore.reg1)=0.318    v(xcore.reg2)=1.471    v(xcore.reg3)=0.807
.ic v(xcore.reg4)=1.936    v(xcore.reg5)=1.272    v(xcore.reg6)=2.402
.ic v(xcore.reg7)=1.737    v(xcore.reg8)=2.868    v(xcore.reg9)=2.187
.ic v(xcore.boost1)=0.248  v(xcore.boost2)=1.513  v(xcore.boost3)=0.746
.ic v(xcore.boost4)=2.004  v(xcore.boost5)=1.237  v(xcore.boost6)=2.495
.ic v(xcore.boost7)=1.728  v(xcore.boost8)=2.986  v(xcore.boost9)=2.211

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(vout) i(vhold)
tran 1n 4u 0 0.1n

* current into the holding source: the core's surplus over the load, in uA
let surplus = 1e6*i(vhold)
meas tran surplus_low_ua     avg surplus  from=0.5u  to=1u
meas tran surplus_prior_ua   avg surplus  from=3u    to=3.5u
meas tran surplus_high_ua    avg surplus  from=3.5u  to=4u
let vo_loaded_v = 2.4 + 0.6*surplus_low_ua/(surplus_low_ua - surplus_high_ua)
let settle_ua = surplus_high_ua - surplus_prior_ua
echo "vo_loaded_v = $&vo_loaded_v"
echo "surplus_settle_ua = $&settle_ua"

rusage time
.endc

.end
