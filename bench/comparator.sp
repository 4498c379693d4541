* ==============================================================================
* comparator.sp  --  Divider and both comparators against a VOUT ramp
* ==============================================================================

.include ../ip/milbo_divider.spice
.include ../ip/milbo_comparator.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VOUT rises 1 mV a period through both thresholds. The second run toggles
* the regulation tap by 1 mV around the measured threshold and then steps VOUT.
.param vstart=1.88  vstop=2.02  tramp=2.8u
.csparam half={vdd/2}

vdd    vdd    0      {vdd}
vclk   clksrc 0      pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk   clksrc clk    50
vref   vrefsrc 0     0.6
rref   vrefsrc vref  1k
vout   vout   0      pwl(0 {vstart} 40n {vstart} {40n+tramp} {vstop})

* ------------------------------------------------------------------------------
* Divider and comparators
* ------------------------------------------------------------------------------
xdiv   vout   tappg  tapreg tapov 0 milbo_divider
xreg   tapreg vref   clk    outreg vdd 0 milbo_comparator
xpg    tappg  vref   clk    outpg  vdd 0 milbo_comparator

* next stage, one kit gate each
xloadreg  nreg  outreg vdd 0 sg13g2_inv_1
xloadpg   npg   outpg  vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
save v(vout) v(clk) v(outreg) v(outpg) v(tapreg) i(vdd)

* thresholds and supply current of both comparators
tran 20p 2.9u
meas tran vth_reg_v find v(vout) when v(outreg)=$&half rise=last
meas tran vth_pg_v  find v(vout) when v(outpg)=$&half rise=last
meas tran qdd integ i(vdd) from=40n to=2.84u
let idd_ua = -qdd / 2.8u * 1e6
echo "idd_ua = $&idd_ua"

* decision delay for 1 mV at the tap above and below the threshold, then a
* 50 mV VOUT step in precharge and the tap error at the next decision
let vstep = 0.001 * 96 / 29
let vcentre = vth_reg_v - 0.00025
let vlow = vcentre - vstep
let vhigh = vcentre + vstep
let vjump = vlow + 0.05
alter @vout[pwl] = [ 0 $&vlow 15n $&vlow 15.1n $&vhigh 35n $&vhigh 35.1n $&vlow 55n $&vlow 55.1n $&vhigh 75n $&vhigh 75.1n $&vlow 100.5n $&vlow 100.6n $&vjump ]
tran 20p 112n
meas tran tdec_rise trig v(clk) val=$&half rise=4 targ v(outreg) val=$&half rise=1 td=65n
meas tran tdec_fall trig v(clk) val=$&half rise=5 targ v(outreg) val=$&half fall=1 td=85n
let tdec_ns = 1e9 * (tdec_rise + tdec_fall + abs(tdec_rise - tdec_fall)) / 2
meas tran tap_before find v(tapreg) at=89.8n
meas tran vout_before find v(vout) at=89.8n
meas tran tap_after find v(tapreg) at=109.8n
meas tran vout_after find v(vout) at=109.8n
let tap_step_mv = 1000 * ((tap_after - tap_before) * 96 / 29 - (vout_after - vout_before))
echo "tdec_ns = $&tdec_ns"
echo "tap_step_mv = $&tap_step_mv"
.endc

.end
