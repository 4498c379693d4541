* ==============================================================================
* reference_check.sp  --  VREF window check: thresholds, delays and current
* ==============================================================================

.include ../ip/milbo_reference_check.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* VREF comes through a release switch and 1 kohm. The switch is a
* thick-oxide NMOS with its gate driven to 3.3 V, and it opens only in the
* floating-pin run. Every run below rewrites the PWL sources.
.csparam supply={vdd}
.csparam half={vdd/2}

vdds   vdds    0      pwl(0 {vdd})
vsrc   vsrc    0      pwl(0 0)
vhold  hold    0      pwl(0 3.3)
xrel   vdrive  hold   vsrc  0  sg13_hv_nmos  w=2u l=0.45u
rref   vdrive  vref   1k

* ------------------------------------------------------------------------------
* Check and its loads
* ------------------------------------------------------------------------------
xdut   vref vdds 0 ref_bad  milbo_reference_check

* inputs of the three comparators, 130 kohm each, and pin wiring
xrin1  vref    cin1   0     rhigh     w=0.5u  l=40u
xcin1  cin1    0            cap_cmim  w=24.4u l=24.4u
cwire1 cin1    0      5f
xrin2  vref    cin2   0     rhigh     w=0.5u  l=40u
xcin2  cin2    0            cap_cmim  w=24.4u l=24.4u
cwire2 cin2    0      5f
xrin3  vref    cin3   0     rhigh     w=0.5u  l=40u
xcin3  cin3    0            cap_cmim  w=24.4u l=24.4u
cwire3 cin3    0      5f
cpin   vref    0      50f

* reset gate of the macro
xreset nor_out ref_bad 0 0 vdds 0  sg13g2_nor3_1

.option klu

.control
save v(vref) v(cin1) v(ref_bad) v(vdds) i(vdds) i(vsrc)

* ------------------------------------------------------------------------------
* Thresholds from a slow sweep
* ------------------------------------------------------------------------------
* 0.275 V/us each way. Each threshold is the mean of its up and down
* crossings, and their difference is printed as the lag at this rate.
alter @vsrc[pwl] = [ 0 0 0.2u 0 4.2u 1.1 8.2u 0 ]
tran 1n 8.4u 0 0.1n
meas tran vlo_up   find v(vref) when v(ref_bad)=$&half fall=1
meas tran vhi_up   find v(vref) when v(ref_bad)=$&half rise=1
meas tran vhi_down find v(vref) when v(ref_bad)=$&half fall=2
meas tran vlo_down find v(vref) when v(ref_bad)=$&half rise=2
let vth_presence_v = (vlo_up + vlo_down) / 2
let vth_high_v = (vhi_up + vhi_down) / 2
let presence_lag_mv = 1000 * (vlo_up - vlo_down)
let high_lag_mv = 1000 * (vhi_up - vhi_down)
echo "vth_presence_v = $&vth_presence_v"
echo "vth_high_v = $&vth_high_v"
echo "presence_lag_mv = $&presence_lag_mv"
echo "high_lag_mv = $&high_lag_mv"

* ------------------------------------------------------------------------------
* Enable, static and disabled current
* ------------------------------------------------------------------------------
* VDDS ramps over 100 ns from 200 ns with VREF at 0.6 V from the start.
* enable_ns runs from the start of the ramp to the last fall of REF_BAD, so
* the limit is 200 ns.
alter @vsrc[pwl] = [ 0 0.6 2.5u 0.6 ]
alter @vdds[pwl] = [ 0 0 0.2u 0 0.3u $&supply 2.5u $&supply ]
tran 1n 2.5u 0 0.1n
meas tran q_off   integ i(vdds) from=50n to=190n
meas tran qref_off integ i(vsrc) from=50n to=190n
meas tran q_on    integ i(vdds) from=1.5u to=2.5u
meas tran qref_on integ i(vsrc) from=1.5u to=2.5u
let idd_off_pa = -q_off / 140n * 1e12
let iref_off_pa = -qref_off / 140n * 1e12
let idd_na = -q_on / 1u * 1e9
let iref_na = -qref_on / 1u * 1e9
meas tran bad_max max v(ref_bad) from=0.2u to=2.5u
if bad_max > half
  meas tran bad_fall when v(ref_bad)=$&half fall=last
  let enable_ns = 1e9 * (bad_fall - 0.2u)
else
  let enable_ns = 0
end
echo "idd_off_pa = $&idd_off_pa"
echo "iref_off_pa = $&iref_off_pa"
echo "idd_na = $&idd_na"
echo "iref_na = $&iref_na"
echo "enable_ns = $&enable_ns"

* ------------------------------------------------------------------------------
* Response to VREF steps
* ------------------------------------------------------------------------------
* 0 to 0.6 V at 0.2 us, then 0.6 V to VDD at 1.2 us
alter @vdds[pwl] = [ 0 $&supply 1.5u $&supply ]
alter @vsrc[pwl] = [ 0 0 0.2u 0 0.2001u 0.6 1.2u 0.6 1.2001u $&supply 1.5u $&supply ]
tran 1n 1.5u 0 0.1n
meas tran t_low  trig at=0.2u targ v(ref_bad) val=$&half fall=1
meas tran t_high trig at=1.2u targ v(ref_bad) val=$&half rise=1 td=1.2u
let present_ns = 1e9 * t_low
let high_ns = 1e9 * t_high
echo "present_ns = $&present_ns"
echo "high_ns = $&high_ns"

* ------------------------------------------------------------------------------
* Floating pin
* ------------------------------------------------------------------------------
* The switch opens at 0.2 us with the pin and the comparator inputs at 0.6 V.
* The fall rate is taken at a comparator input over its first 50 mV, where
* the over-voltage trip must overtake VOUT.
alter @vsrc[pwl] = [ 0 0.6 4u 0.6 ]
alter @vhold[pwl] = [ 0 3.3 0.2u 3.3 0.21u 0 4u 0 ]
tran 1n 4u 0 0.1n
meas tran t_float trig at=0.2u targ v(ref_bad) val=$&half rise=1
meas tran v_release find v(cin1) at=0.2u
let v_first = v_release - 0.05
meas tran t_first trig at=0.2u targ v(cin1) val=$&v_first fall=1
let float_ns = 1e9 * t_float
let fall_rate_v_per_us = 0.05 / (1e6 * t_first)
echo "float_ns = $&float_ns"
echo "fall_rate_v_per_us = $&fall_rate_v_per_us"
.endc

.end
