* ==============================================================================
* clock_monitor.sp  --  Missing-clock detector through stops and restarts
* ==============================================================================

.include ../ip/milbo_clock_monitor.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDDS sits 25 mV under VDD, the header drop, and ramps up in 100 ns after EN
* rises. The output load has a source of its own, so i(vvdds) is the block.
.param vdds=(vdd-0.025)
.csparam half={vdd/2}
.csparam halfs={(vdd-0.025)/2}

vvdd       vdd       0  {vdd}
vvdds      vdds      0  pwl(0 0 50n 0 150n {vdds})
vvdds_load vdds_load 0  pwl(0 0 50n 0 150n {vdds})
ven        en        0  pwl(0 0 50n 0 50.1n {vdd})

* ------------------------------------------------------------------------------
* Clock at the pin
* ------------------------------------------------------------------------------
* ck is the pin's CLK. The pin gate inverts, so the monitor's input clk is
* low while ck is high.
*   0.05 to 1.0 us   running: 50 %, 45 %, 55 %, one 15 ns low and one 15 ns
*                    high phase, then 50 % for the current
*   1.01 us          stopped low, restarted at 2.01 us
*   2.40 us          stopped high, restarted at 3.40 us
vp50       p50       0  pulse(0 {vdd} 0 100p 100p 9.9n  20n)
vp45       p45       0  pulse(0 {vdd} 0 100p 100p 8.9n  20n)
vp55       p55       0  pulse(0 {vdd} 0 100p 100p 10.9n 20n)
vforce_hi  force_hi  0  pwl(0 0 649n 0 649.1n {vdd} 655n {vdd} 655.1n 0
+                           2405n 0 2405.1n {vdd} 3405n {vdd} 3405.1n 0)
vforce_lo  force_lo  0  pwl(0 0 679n 0 679.1n {vdd} 685n {vdd} 685.1n 0
+                           1012n 0 1012.1n {vdd} 2012n {vdd} 2012.1n 0)
* segments change where every pulse is low
bsource    ck        0  v = min(max(time < 215e-9 ? v(p50) : time < 415e-9 ? v(p45)
+                           : time < 615e-9 ? v(p55) : v(p50), v(force_hi)), {vdd} - v(force_lo))

xpin_gate  clk  ck en  vdd 0  sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Monitor and load
* ------------------------------------------------------------------------------
xdut       clk  vdds 0  missing  milbo_clock_monitor
xload      reset_n  missing 0 0  vdds_load 0  sg13g2_nor3_1

.option klu

.control
save v(clk) v(missing) v(xdut.ramp_low) v(xdut.ramp_high) i(vvdds) v(vdds)
tran 0.1n 3.6u 0 0.1n

* Detect after the last edge, release after the first edge back, named by
* the level of the pin
meas tran tdet_pin_low  trig v(clk) val=$&half rise=1 td=1005n targ v(missing) val=$&halfs rise=1 td=1005n
meas tran trel_pin_low  trig v(clk) val=$&half fall=1 td=2012n targ v(missing) val=$&halfs fall=1 td=2012n
meas tran tdet_pin_high trig v(clk) val=$&half fall=1 td=2395n targ v(missing) val=$&halfs rise=1 td=2395n
meas tran trel_pin_high trig v(clk) val=$&half rise=1 td=3400n targ v(missing) val=$&halfs fall=1 td=3400n
let tdet_pin_low_ns  = tdet_pin_low * 1e9
let trel_pin_low_ns  = trel_pin_low * 1e9
let tdet_pin_high_ns = tdet_pin_high * 1e9
let trel_pin_high_ns = trel_pin_high * 1e9
echo "tdet_pin_low_ns = $&tdet_pin_low_ns"
echo "trel_pin_low_ns = $&trel_pin_low_ns"
echo "tdet_pin_high_ns = $&tdet_pin_high_ns"
echo "trel_pin_high_ns = $&trel_pin_high_ns"

* Lowest quiet frequency of a 50 % clock. Each phase empties one ramp
* completely (ramp_low_peak_mv below), so the monitor stays quiet while a
* half period is shorter than the shorter detect time.
let tdet_min = tdet_pin_low
if tdet_pin_high < tdet_min
  let tdet_min = tdet_pin_high
end
let f_quiet_mhz = 1e-6 / (2 * tdet_min)
echo "f_quiet_mhz = $&f_quiet_mhz"

* Output and ramps while the clock runs, enable included. Below about 0.45 V
* on VDDS the kit gates have no gain and the output follows the rail part way,
* so the enable peak is also taken above 0.78 V, the lowest trip of the rail
* detector that holds the macro in reset until then.
meas tran enable_peak  max v(missing) from=50n to=215n
meas tran trail when v(vdds)=0.78 rise=1
meas tran enable_peak_up max v(missing) from=$&trail to=215n
meas tran running_peak max v(missing) from=215n to=1005n
meas tran ramp_low_peak  max v(xdut.ramp_low) from=215n to=1005n
meas tran ramp_high_min  min v(xdut.ramp_high) from=215n to=1005n
let enable_peak_mv = enable_peak * 1e3
let enable_peak_up_mv = enable_peak_up * 1e3
let running_peak_mv = running_peak * 1e3
let ramp_low_peak_mv = ramp_low_peak * 1e3
let ramp_high_droop_mv = ($&halfs * 2 - ramp_high_min) * 1e3
echo "enable_peak_mv = $&enable_peak_mv"
echo "enable_peak_up_mv = $&enable_peak_up_mv"
echo "running_peak_mv = $&running_peak_mv"
echo "ramp_low_peak_mv = $&ramp_low_peak_mv"
echo "ramp_high_droop_mv = $&ramp_high_droop_mv"

* VDDS current over 14 periods at 50 %, switching included, and disabled
meas tran qrun integ i(vvdds) from=720n to=1000n
meas tran qoff integ i(vvdds) from=10n to=45n
let idd_run_ua = -qrun / 280n * 1e6
let idd_off_na = abs(qoff) / 35n * 1e9
echo "idd_run_ua = $&idd_run_ua"
echo "idd_off_na = $&idd_off_na"
.endc

.end
