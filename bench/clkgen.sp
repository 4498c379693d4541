* ==============================================================================
* clkgen.sp  --  Clock generators driving both pump branches
* ==============================================================================

.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The run starts disabled: VDD up, VDDS at 0 V and ENB high, with the branch
* input and output at 0 V, where the operating point converges. At 0.1 us ENB
* falls and VDDS, the branch input and the output ramp up in 0.1 us. Separate
* sources per generator, so each one's charge can be read.
vvdd_reg     vdd_reg     0  {vdd}
vvdds_reg    vdds_reg    0  pwl(0 0 0.1u 0 0.2u {vdd})
vvdd_boost   vdd_boost   0  {vdd}
vvdds_boost  vdds_boost  0  pwl(0 0 0.1u 0 0.2u {vdd})
vvin         vin         0  pwl(0 0 0.1u 0 0.2u {vdd})
vvout        vout        0  pwl(0 0 0.1u 0 0.2u 2.0)

* ------------------------------------------------------------------------------
* Stimulus: 50 MHz clock from 0.31 us, enabled from 0.1 us to 1.2 us
* ------------------------------------------------------------------------------
vclk    clk_src  0  pulse(0 {vdd} 0.31u 100p 100p 9.9n 20n)
rclk_reg    clk_src  gclk_reg    50
rclk_boost  clk_src  gclk_boost  50
venb    enb_src  0  pwl(0 {vdd} 0.1u {vdd} 0.1001u 0 1.2u 0 1.2001u {vdd})
renb    enb_src  enb  50

* ------------------------------------------------------------------------------
* Generators into the real branches
* ------------------------------------------------------------------------------
xreg     gclk_reg    enb  ph1_reg    ph2_reg    vdd_reg    vdds_reg    0  milbo_clkgen  drive=1
xboost   gclk_boost  enb  ph1_boost  ph2_boost  vdd_boost  vdds_boost  0  milbo_clkgen  drive=5

* zero-volt sources read the charge into each phase line
vsense1_reg    ph1_reg    ph1_reg_load    0
vsense2_reg    ph2_reg    ph2_reg_load    0
vsense1_boost  ph1_boost  ph1_boost_load  0
vsense2_boost  ph2_boost  ph2_boost_load  0

xcore  vin  vout  ph1_reg_load  ph2_reg_load  ph1_boost_load  ph2_boost_load  0  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Disabled generators: ENB high, VDDS at 0 V, clock still toggling
* ------------------------------------------------------------------------------
vvdd_off_reg    vdd_off_reg    0  {vdd}
vvdd_off_boost  vdd_off_boost  0  {vdd}
vvdds_off       vdds_off       0  0
venb_off        enb_off_src    0  {vdd}
renb_off        enb_off_src    enb_off  50
rclk_off        clk_src        gclk_off 50

xoff_reg    gclk_off  enb_off  ph1_off_reg    ph2_off_reg    vdd_off_reg    vdds_off  0  milbo_clkgen  drive=1
xoff_boost  gclk_off  enb_off  ph1_off_boost  ph2_off_boost  vdd_off_boost  vdds_off  0  milbo_clkgen  drive=5

* estimated branch phase capacitance, which sets no static current
cload1_off_reg    ph1_off_reg    0  2p
cload2_off_reg    ph2_off_reg    0  2p
cload1_off_boost  ph1_off_boost  0  10p
cload2_off_boost  ph2_off_boost  0  10p

* vntol 10 uV: at 1 uV the kit models stall while VDDS and the branch input
* ramp up from 0 V
.option method=gear reltol=1e-4 vntol=1e-5

.control
save v(ph1_reg) v(ph2_reg) v(ph1_boost) v(ph2_boost)
+ v(ph1_off_reg) v(ph2_off_reg) v(ph1_off_boost) v(ph2_off_boost) v(vdd_reg)
+ i(vvdd_reg) i(vvdds_reg) i(vvdd_boost) i(vvdds_boost)
+ i(vsense1_reg) i(vsense2_reg) i(vsense1_boost) i(vsense2_boost)
+ i(vvdd_off_reg) i(vvdd_off_boost)
tran 100p 1.4u

let supply = v(vdd_reg)[0]
let low    = 0.1*supply
let half   = 0.5*supply
let high   = 0.9*supply

* ------------------------------------------------------------------------------
* Edges and gaps: GCLK rises at 1.01 us and 1.03 us, falls at 1.02 us
* ------------------------------------------------------------------------------
* overlap is the highest level both phases share. It is set less by the edges
* than by the low phase's bump while the other phase's pump transfer returns
* through its pull-down. wake_overlap covers the enable ramp before the clock.
foreach inst reg boost
  meas tran r1 trig v(ph1_$inst) val=$&low  rise=1 td=1.005u targ v(ph1_$inst) val=$&high rise=1 td=1.005u > /dev/null
  meas tran f1 trig v(ph1_$inst) val=$&high fall=1 td=1.015u targ v(ph1_$inst) val=$&low  fall=1 td=1.015u > /dev/null
  meas tran r2 trig v(ph2_$inst) val=$&low  rise=1 td=1.015u targ v(ph2_$inst) val=$&high rise=1 td=1.015u > /dev/null
  meas tran f2 trig v(ph2_$inst) val=$&high fall=1 td=1.025u targ v(ph2_$inst) val=$&low  fall=1 td=1.025u > /dev/null
  meas tran g12 trig v(ph1_$inst) val=$&half fall=1 td=1.015u targ v(ph2_$inst) val=$&half rise=1 td=1.015u > /dev/null
  meas tran g21 trig v(ph2_$inst) val=$&half fall=1 td=1.025u targ v(ph1_$inst) val=$&half rise=1 td=1.025u > /dev/null
  let nonoverlap_12_{$inst}_ns = g12*1e9
  let nonoverlap_21_{$inst}_ns = g21*1e9
  let rise_ph1_{$inst}_ns = r1*1e9
  let fall_ph1_{$inst}_ns = f1*1e9
  let rise_ph2_{$inst}_ns = r2*1e9
  let fall_ph2_{$inst}_ns = f2*1e9
  let both = v(ph1_$inst)*(v(ph1_$inst) lt v(ph2_$inst)) + v(ph2_$inst)*(v(ph2_$inst) le v(ph1_$inst))
  meas tran overlap max both from=0.9u to=1.0u > /dev/null
  meas tran waking max both from=0.1u to=0.3u > /dev/null
  let overlap_{$inst}_mv = overlap*1e3
  let wake_overlap_{$inst}_mv = waking*1e3
  print nonoverlap_12_{$inst}_ns nonoverlap_21_{$inst}_ns overlap_{$inst}_mv wake_overlap_{$inst}_mv
  print rise_ph1_{$inst}_ns fall_ph1_{$inst}_ns rise_ph2_{$inst}_ns fall_ph2_{$inst}_ns

* ------------------------------------------------------------------------------
* Charge per cycle over five cycles, 0.9 to 1.0 us
* ------------------------------------------------------------------------------
* The pump charge is the charge into the phase lines while they rise. The rest
* of the VDD charge is the drivers' own.
  let into1 = i(vsense1_$inst)*(i(vsense1_$inst) gt 0)
  let into2 = i(vsense2_$inst)*(i(vsense2_$inst) gt 0)
  meas tran qvdd  integ i(vvdd_$inst)  from=0.9u to=1.0u > /dev/null
  meas tran qvdds integ i(vvdds_$inst) from=0.9u to=1.0u > /dev/null
  meas tran qph1  integ into1 from=0.9u to=1.0u > /dev/null
  meas tran qph2  integ into2 from=0.9u to=1.0u > /dev/null
  let qvdd_{$inst}_pc  = -qvdd*1e12/5
  let qvdds_{$inst}_pc = -qvdds*1e12/5
  let qpump_{$inst}_pc = (qph1 + qph2)*1e12/5
  let qover_{$inst}_pc = qvdd_{$inst}_pc - qpump_{$inst}_pc
  print qvdd_{$inst}_pc qvdds_{$inst}_pc qpump_{$inst}_pc qover_{$inst}_pc

* ------------------------------------------------------------------------------
* Disabled: phases parked low, VDD leakage with VDDS at 0 V
* ------------------------------------------------------------------------------
* With VDDS still up the predrivers keep toggling, and their gate swing couples
* about 0.1 V either way onto the parked phases. The disabled current is the
* ff_hot figure, the specification's power-down corner.
  meas tran p1 max v(ph1_$inst) from=1.3u to=1.4u > /dev/null
  meas tran p2 max v(ph2_$inst) from=1.3u to=1.4u > /dev/null
  meas tran o1 max v(ph1_off_$inst) from=1.0u to=1.4u > /dev/null
  meas tran o2 max v(ph2_off_$inst) from=1.0u to=1.4u > /dev/null
  let top = p1*(p1 ge p2) + p2*(p2 gt p1)
  let top = top*(top ge o1) + o1*(o1 gt top)
  let top = top*(top ge o2) + o2*(o2 gt top)
  let park_max_{$inst}_mv = top*1e3
  meas tran n1 min v(ph1_$inst) from=1.3u to=1.4u > /dev/null
  meas tran n2 min v(ph2_$inst) from=1.3u to=1.4u > /dev/null
  let park_min_{$inst}_mv = (n1*(n1 le n2) + n2*(n2 lt n1))*1e3
  meas tran ioff avg i(vvdd_off_$inst) from=1.0u to=1.4u > /dev/null
  let idd_off_{$inst}_na = -ioff*1e9
  print park_max_{$inst}_mv park_min_{$inst}_mv idd_off_{$inst}_na
end
.endc

.end
