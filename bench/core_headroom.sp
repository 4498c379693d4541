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
* Two copies of the core, both branches clocked, discharge switch off
* ------------------------------------------------------------------------------
* One copy's output is held at 2.4 V and the other's at 3.0 V, each with the
* load, and the current that each delivers beyond the 2 uA sink and the
* divider is read. The free-running output is where that surplus falls to
* zero, on the line through the two points. Each copy has its own clock
* generators, as the core has in the macro.
xclk_reg_low     gclk  0  ph1_reg_low     ph2_reg_low     vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost_low   gclk  0  ph1_boost_low   ph2_boost_low   vdd  vdds  0  milbo_clkgen  drive=5
xcore_low        vdd   vout_low   ph1_reg_low   ph2_reg_low   ph1_boost_low   ph2_boost_low   0  0  milbo_pump_core
xclk_reg_high    gclk  0  ph1_reg_high    ph2_reg_high    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost_high  gclk  0  ph1_boost_high  ph2_boost_high  vdd  vdds  0  milbo_clkgen  drive=5
xcore_high       vdd   vout_high  ph1_reg_high  ph2_reg_high  ph1_boost_high  ph2_boost_high  0  0  milbo_pump_core

vhold_low    vout_low   0  2.4
iload_low    vout_low   0  2u
xdivider_low vout_low   tap_pg_low   tap_reg_low   tap_ov_low   0  milbo_divider
vhold_high   vout_high  0  3.0
iload_high   vout_high  0  2u
xdivider_high vout_high tap_pg_high  tap_reg_high  tap_ov_high  0  milbo_divider

* ------------------------------------------------------------------------------
* Preset state
* ------------------------------------------------------------------------------
* The run starts from an operating point with CLK low (PH1 low, PH2 high) and
* every pump node held where a hold at the copy's level leaves it at ss_cold
* (5.9 us at 3.0 V, whose surplus then moved by 3 nA a microsecond), so each
* level settles within 0.5 us there; other corners settle from these values.
.ic v(xcore_low.reg1)=0.318    v(xcore_low.reg2)=1.471    v(xcore_low.reg3)=0.807
.ic v(xcore_low.reg4)=1.936    v(xcore_low.reg5)=1.272    v(xcore_low.reg6)=2.402
.ic v(xcore_low.reg7)=1.737    v(xcore_low.reg8)=2.868    v(xcore_low.reg9)=2.187
.ic v(xcore_low.boost1)=0.248  v(xcore_low.boost2)=1.513  v(xcore_low.boost3)=0.746
.ic v(xcore_low.boost4)=2.004  v(xcore_low.boost5)=1.237  v(xcore_low.boost6)=2.495
.ic v(xcore_low.boost7)=1.728  v(xcore_low.boost8)=2.986  v(xcore_low.boost9)=2.211

.ic v(xcore_high.reg1)=0.340    v(xcore_high.reg2)=1.593    v(xcore_high.reg3)=0.965
.ic v(xcore_high.reg4)=2.190    v(xcore_high.reg5)=1.562    v(xcore_high.reg6)=2.787
.ic v(xcore_high.reg7)=2.159    v(xcore_high.reg8)=3.385    v(xcore_high.reg9)=2.746
.ic v(xcore_high.boost1)=0.283  v(xcore_high.boost2)=1.618  v(xcore_high.boost3)=0.912
.ic v(xcore_high.boost4)=2.237  v(xcore_high.boost5)=1.531  v(xcore_high.boost6)=2.856
.ic v(xcore_high.boost7)=2.151  v(xcore_high.boost8)=3.476  v(xcore_high.boost9)=2.765

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save i(vhold_low) i(vhold_high)
* No step cap: no comparator or flip-flop decides in this bench
tran 1n 1u

* current into each holding source: the core's surplus over the load, in uA
let surplus_low = 1e6*i(vhold_low)
let surplus_high = 1e6*i(vhold_high)
meas tran surplus_low_ua     avg surplus_low   from=0.5u   to=1u
meas tran surplus_prior_ua   avg surplus_high  from=0.5u   to=0.75u
meas tran surplus_high_ua    avg surplus_high  from=0.75u  to=1u
let vo_loaded_v = 2.4 + 0.6*surplus_low_ua/(surplus_low_ua - surplus_high_ua)
let settle_ua = surplus_high_ua - surplus_prior_ua
echo "vo_loaded_v = $&vo_loaded_v"
echo "surplus_settle_ua = $&settle_ua"

rusage time
.endc

.end
