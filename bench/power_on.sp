* ==============================================================================
* power_on.sp  --  Power-on detector trip, enable delay and supply current
* ==============================================================================

.include ../ip/milbo_power_on.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The first run ramps VDD and VDDS together over 2 us, holds them and ramps
* them down. The second holds VDD at the corner supply with VDDS clamped, then
* raises VDDS over 100 ns to 25 mV below VDD, as the header does on enable.
* enable_ns runs from the start of that ramp, so 200 ns is 100 ns after VDDS
* has settled.
.param tramp=2u  thold=1u
.csparam half={vdd/2}  vsupply={vdd}  vrail={vdd-0.025}

vdd     vdd    0  pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)
vdds    vdds   0  pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)
vlogic  vlogic 0  pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)
vlogics vlogics 0 pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)

* ------------------------------------------------------------------------------
* Detector and its loads
* ------------------------------------------------------------------------------
* The loads have their own sources, so the currents are the detector's alone.
xdut       vdd vdds 0 rail_low  milbo_power_on
xreset     rst_n enb rail_low  vlogic  0  sg13g2_nor2_1
xclk_gate  clk_seq clk_n rail_low vlogics 0 sg13g2_nor2_2
venb       enb   0  0
vclk_n     clk_n 0  0

.option klu

.control
save v(vdd) v(vdds) v(rail_low) i(vdd) i(vdds)

* supply ramp: trip, release and level of rail_low below the trip
tran 1n 5u 0 0.1n
let margin = v(rail_low) - v(vdd)/2
meas tran t_trip    when margin=0 fall=1
meas tran trip_v    find v(vdd) at=t_trip
meas tran release_v find v(vdd) when margin=0 rise=1 from=3u
let hysteresis_mv = 1000 * (trip_v - release_v)
let t_last = t_trip - 20n
meas tran margin_low_v min margin from=50n to=$&t_last
let margin_low_mv = 1000 * margin_low_v
meas tran qdd  integ i(vdd)  from=2.5u to=3u
meas tran qdds integ i(vdds) from=2.5u to=3u
let idd_on_ua = -(qdd + qdds) / 0.5u * 1e6
echo "trip_v = $&trip_v"
echo "release_v = $&release_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "margin_low_mv = $&margin_low_mv"
echo "idd_on_ua = $&idd_on_ua"

* enable: leakage with VDDS clamped, then rail_low fall after the VDDS ramp
alter @vdd[pwl]     = [ 0 $&vsupply 1u $&vsupply ]
alter @vlogic[pwl]  = [ 0 $&vsupply 1u $&vsupply ]
alter @vdds[pwl]    = [ 0 0 300n 0 400n $&vrail 1u $&vrail ]
alter @vlogics[pwl] = [ 0 0 300n 0 400n $&vrail 1u $&vrail ]
tran 1n 700n 0 0.1n
meas tran qoff integ i(vdd) from=100n to=300n
meas tran qoffs integ i(vdds) from=100n to=300n
let idd_off_na = -(qoff + qoffs) / 200n * 1e9
meas tran t_low when v(rail_low)=$&half fall=1 from=300n
let enable_ns = 1e9 * (t_low - 300n)
echo "idd_off_na = $&idd_off_na"
echo "enable_ns = $&enable_ns"
.endc

.end
