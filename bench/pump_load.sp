* ==============================================================================
* pump_load.sp  --  Free-running pump headroom into the output load
* ==============================================================================
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice

* reltol 1e-3 reads within 2 mV of 1e-4 at ss_cold in half the CPU time
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vsupply      vdd      0     {vdd}
vswitched    vdds     0     {vdd}
vclock       clk_src  0     pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock       clk_src  gclk  50

* ------------------------------------------------------------------------------
* Both branches, clocks always enabled
* ------------------------------------------------------------------------------
xclk_reg     gclk  0     ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   gclk  0     ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xcore        vdd   vout  ph1_reg    ph2_reg    ph1_boost  ph2_boost  0  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
xreservoir   vout  0       cap_cmim  w=15u  l=15u  m=30
cload        vout  0       10p
iload        vout  0       2u
xdivider     vout  tap_pg  tap_reg  tap_ov  0  milbo_divider
* estimated output wiring
cwire_vout   vout  0       100f

* ------------------------------------------------------------------------------
* Preset state: free running
* ------------------------------------------------------------------------------
* The run starts from an operating point with CLK low (PH1 low, PH2 high), VOUT
* and every pump node held where a 25 us run from a discharged start at
* ss_cold leaves them (extracted core, 3.85 V, still rising 9 mV over its last
* 2 us). Other corners start from the same values and settle upwards.
.ic v(vout)=3.852
.ic v(xcore.reg1)=0.422    v(xcore.reg2)=1.797    v(xcore.reg3)=1.205
.ic v(xcore.reg4)=2.557    v(xcore.reg5)=1.965    v(xcore.reg6)=3.318
.ic v(xcore.reg7)=2.726    v(xcore.reg8)=4.079    v(xcore.reg9)=3.482
.ic v(xcore.boost1)=0.368  v(xcore.boost2)=1.802  v(xcore.boost3)=1.157
.ic v(xcore.boost4)=2.583  v(xcore.boost5)=1.938  v(xcore.boost6)=3.366
.ic v(xcore.boost7)=2.722  v(xcore.boost8)=4.150  v(xcore.boost9)=3.504

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(xcore.reg9) v(xcore.boost9)
tran 0.5n 2.5u

meas tran vo_prior_v       avg v(vout)             from=1.5u to=2u
meas tran vo_loaded_v      avg v(vout)             from=2u to=2.5u
meas tran reg9_max_v       max v(xcore.reg9)       from=1.5u to=2.5u
meas tran boost9_max_v     max v(xcore.boost9)     from=1.5u to=2.5u
let settle = 1000*(vo_loaded_v - vo_prior_v)
echo "vo_settle_mv = $&settle"

rusage time tranpoints
.endc

.end
