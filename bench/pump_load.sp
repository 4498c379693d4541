* ==============================================================================
* pump_load.sp  --  Free-running pump headroom into the output load
* ==============================================================================
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_branch.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice

* reltol 1e-3 reads within 2 mV of 1e-4 at ss_cold in half the CPU time
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* The idle chain of diode cells has no operating point that ngspice finds, so
* the run starts from zero and the supplies ramp in 0.2 us.
vsupply      vdd      0     pwl(0 0 0.2u {vdd})
vswitched    vdds     0     pwl(0 0 0.2u {vdd})
vclock       clk_src  0     pulse(0 {vdd} 0.3u 100p 100p 9.9n 20n)
rclock       clk_src  gclk  50

* ------------------------------------------------------------------------------
* Both branches, clocks always enabled
* ------------------------------------------------------------------------------
xclk_reg     gclk  0     ph1_reg    ph2_reg    vdd  vdds  0  milbo_clkgen  drive=1
xclk_boost   gclk  0     ph1_boost  ph2_boost  vdd  vdds  0  milbo_clkgen  drive=5
xpump_reg    vdd   vout  ph1_reg    ph2_reg    0              milbo_pump_branch  units=2
xpump_boost  vdd   vout  ph1_boost  ph2_boost  0              milbo_pump_branch  units=10

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
xreservoir   vout  0       cap_cmim  w=15u  l=15u  m=30
cload        vout  0       10p
* sink ramps in behind the clock, so VOUT never starts below VSS
iload        vout  0       pwl(0 0 0.3u 0 1u 2u)
xdivider     vout  tap_pg  tap_reg   0  milbo_divider
* estimated output wiring
cwire_vout   vout  0       100f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(vout) v(xpump_reg.n13) v(xpump_boost.n13)
tran 0.5n 25u

meas tran vo_prior_v       avg v(vout)             from=23u to=24u
meas tran vo_loaded_v      avg v(vout)             from=24u to=25u
meas tran n13_reg_max_v    max v(xpump_reg.n13)    from=20u to=25u
meas tran n13_boost_max_v  max v(xpump_boost.n13)  from=20u to=25u
let settle = 1000*(vo_loaded_v - vo_prior_v)
echo "vo_settle_mv = $&settle"

rusage time tranpoints
.endc

.end
