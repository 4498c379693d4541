* ==============================================================================
* tap_ramp.sp  --  Divider tap error after a fast VOUT ramp
* ==============================================================================

.include ../ip/milbo_divider.spice
.include ../ip/milbo_comparator.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VOUT rises from 0 to 2.0 V at 2 V/us and is then held. The ramp ends 1 ns
* before a rising CLK edge and each reading is taken 1 ns before an edge, so it
* is the input of the next decision, clear of the kickback bump.
.param tstart=49n  tramp=1u  vfinal=2.0
.csparam half={vdd/2}
.csparam held={vfinal}

vdd    vdd     0      {vdd}
vclk   clksrc  0      pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk   clksrc  clk    50
vref   vrefsrc 0      0.6
rref   vrefsrc vref   1k
vout   vout    0      pwl(0 0 {tstart} 0 {tstart+tramp} {vfinal})

* Held copy at 2.0 V from the operating point. The net kickback charge shifts
* the taps by a few mV over the first microseconds of clocking, so the copy is
* read at the same instants and gives the part of each reading that is not
* caused by the ramp. Its clock is stopped for the second run.
vclkh  clkhsrc 0      pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclkh  clkhsrc clkh   50
vouth  vouth   0      {vfinal}

* ------------------------------------------------------------------------------
* Divider and comparators
* ------------------------------------------------------------------------------
xdiv   vout    tappg   tapreg  tapov  0 milbo_divider
xreg   tapreg  vref    clk     outreg   vdd 0 milbo_comparator
xpg    tappg   vref    clk     outpg    vdd 0 milbo_comparator

xdivh  vouth   tappgh  tapregh tapovh 0 milbo_divider
xregh  tapregh vref    clkh    outregh  vdd 0 milbo_comparator
xpgh   tappgh  vref    clkh    outpgh   vdd 0 milbo_comparator

* next stage, one kit gate each
xloadreg   nreg   outreg   vdd 0 sg13g2_inv_1
xloadpg    npg    outpg    vdd 0 sg13g2_inv_1
xloadregh  nregh  outregh  vdd 0 sg13g2_inv_1
xloadpgh   npgh   outpgh   vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
save v(vout) v(tapreg) v(tappg) v(tapregh) v(tappgh) v(outreg) v(outpg)

* tap error referred to VOUT, at the end of the ramp, 0.5 us and 1.5 us later
tran 1n 2.56u 0 50p
meas tran vend    find v(vout)    at=1.049u
meas tran reg0    find v(tapreg)  at=1.049u
meas tran pg0     find v(tappg)   at=1.049u
meas tran regh0   find v(tapregh) at=1.049u
meas tran pgh0    find v(tappgh)  at=1.049u
meas tran vmid    find v(vout)    at=1.549u
meas tran reg05   find v(tapreg)  at=1.549u
meas tran pg05    find v(tappg)   at=1.549u
meas tran regh05  find v(tapregh) at=1.549u
meas tran pgh05   find v(tappgh)  at=1.549u
meas tran vlate   find v(vout)    at=2.549u
meas tran reg15   find v(tapreg)  at=2.549u
meas tran pg15    find v(tappg)   at=2.549u
meas tran regh15  find v(tapregh) at=2.549u
meas tran pgh15   find v(tappgh)  at=2.549u
let err_reg_end_mv  = 1000 * (vend   - reg0   * 96 / 29)
let err_pg_end_mv   = 1000 * (vend   - pg0    * 96 / 30)
let err_reg_05_mv   = 1000 * (vmid   - reg05  * 96 / 29)
let err_pg_05_mv    = 1000 * (vmid   - pg05   * 96 / 30)
let err_reg_15_mv   = 1000 * (vlate  - reg15  * 96 / 29)
let err_pg_15_mv    = 1000 * (vlate  - pg15   * 96 / 30)
let held_reg_end_mv = 1000 * (held   - regh0  * 96 / 29)
let held_pg_end_mv  = 1000 * (held   - pgh0   * 96 / 30)
let held_reg_05_mv  = 1000 * (held   - regh05 * 96 / 29)
let held_pg_05_mv   = 1000 * (held   - pgh05  * 96 / 30)
let held_reg_15_mv  = 1000 * (held   - regh15 * 96 / 29)
let held_pg_15_mv   = 1000 * (held   - pgh15  * 96 / 30)
echo "err_reg_end_mv = $&err_reg_end_mv"
echo "err_pg_end_mv = $&err_pg_end_mv"
echo "err_reg_05_mv = $&err_reg_05_mv"
echo "err_pg_05_mv = $&err_pg_05_mv"
echo "err_reg_15_mv = $&err_reg_15_mv"
echo "err_pg_15_mv = $&err_pg_15_mv"
echo "held_reg_end_mv = $&held_reg_end_mv"
echo "held_pg_end_mv = $&held_pg_end_mv"
echo "held_reg_05_mv = $&held_reg_05_mv"
echo "held_pg_05_mv = $&held_pg_05_mv"
echo "held_reg_15_mv = $&held_reg_15_mv"
echo "held_pg_15_mv = $&held_pg_15_mv"

* first high decisions: the fast ramp stops at 1.88 V, and VOUT then climbs
* 2 mV a clock period through both thresholds
alter @vclkh[pulse] = [ 0 0 10n 100p 100p 9.9n 20n ]
alter @vout[pwl] = [ 0 0 49n 0 989n 1.88 2.189u 2.0 ]
tran 1n 2.2u 0 50p
meas tran vtrip_pg_v  find v(vout) when v(outpg)=$&half  rise=1 td=0.5u
meas tran vtrip_reg_v find v(vout) when v(outreg)=$&half rise=1 td=0.5u
.endc

.end
