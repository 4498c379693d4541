* ==============================================================================
* pump_fill.sp  --  Empty pump filling to rest while disabled
* ==============================================================================
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice

* ------------------------------------------------------------------------------
* Disabled core: phases parked low, DIS high, VDD up
* ------------------------------------------------------------------------------
vvdd     vdd   0  {vdd}
vdis     dis   0  {vdd}
xcore    vdd  vout  0  0  0  0  dis  0  milbo_pump_core

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
cload    vout  0  10p
iload    vout  0  2u

* ------------------------------------------------------------------------------
* Preset state: every pump node at 0 V, as just after VDD rises
* ------------------------------------------------------------------------------
.ic v(xcore.reg1)=0   v(xcore.reg2)=0   v(xcore.reg3)=0   v(xcore.reg4)=0   v(xcore.reg5)=0
.ic v(xcore.reg6)=0   v(xcore.reg7)=0   v(xcore.reg8)=0   v(xcore.reg9)=0
.ic v(xcore.boost1)=0 v(xcore.boost2)=0 v(xcore.boost3)=0 v(xcore.boost4)=0 v(xcore.boost5)=0
.ic v(xcore.boost6)=0 v(xcore.boost7)=0 v(xcore.boost8)=0 v(xcore.boost9)=0

* At rest node k sits at VDD (1 - k/10); nothing switches, so the step grows
* to tens of milliseconds
.csparam rest_last={0.1 * vdd}

.option klu

* ------------------------------------------------------------------------------
* Figures: the last node of each branch as a share of its rest voltage
* ------------------------------------------------------------------------------
.control
save v(xcore.reg9) v(xcore.boost9)
tran 1u 2 0 0.1
let reg_share   = 100 * v(xcore.reg9) / $&rest_last
let boost_share = 100 * v(xcore.boost9) / $&rest_last
meas tran reg_1ms_pct     find reg_share   at=1m
meas tran reg_1s_pct      find reg_share   at=1
meas tran boost_1ms_pct   find boost_share at=1m
meas tran boost_1s_pct    find boost_share at=1
.endc

.end
