* ==============================================================================
* discharge.sp  --  On resistance of the core's discharge switch
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Core with DIS at VDD and VOUT held at 2 V, both branches idle
* ------------------------------------------------------------------------------
vsupply   vdd   0  {vdd}
vout      vout  0  2
xcore     vdd   vout  0  0  0  0  vdd  0  milbo_pump_core

* The pump nodes float in DC, so a transient from preset nodes stands in for
* the operating point, which would not converge.
.ic v(xcore.reg1)=0   v(xcore.reg2)=0   v(xcore.reg3)=0   v(xcore.reg4)=0   v(xcore.reg5)=0
.ic v(xcore.reg6)=0   v(xcore.reg7)=0   v(xcore.reg8)=0   v(xcore.reg9)=0
.ic v(xcore.boost1)=0 v(xcore.boost2)=0 v(xcore.boost3)=0 v(xcore.boost4)=0 v(xcore.boost5)=0
.ic v(xcore.boost6)=0 v(xcore.boost7)=0 v(xcore.boost8)=0 v(xcore.boost9)=0

.control
save v(vout) i(vout)
tran 0.1n 20n
meas tran i_switch avg i(vout) from=15n to=20n
let r_discharge = -2 / i_switch
echo "r_discharge_ohm = $&r_discharge"
.endc

.end
