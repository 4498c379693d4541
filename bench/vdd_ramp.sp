* ==============================================================================
* vdd_ramp.sp  --  Supply ramp with EN tied high
* ==============================================================================

.include ../ip/milbo_top.spice
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice
.include ../ip/milbo_comparator.spice
.include ../ip/milbo_power_on.spice
.include ../ip/milbo_reference_check.spice
.include ../ip/milbo_clock_monitor.spice
.include ../build/rtl/milbo_sequencer.spice

* ------------------------------------------------------------------------------
* Stimulus: VDD from 0 V over 2 us, EN tied to VDD
* ------------------------------------------------------------------------------
vvdd   vdd      0  pwl(0 0 2u {vdd})
* The clock and enable buffers ramp with the supply, as on chip
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vdd 0  sg13g2_buf_4
xen    en  vdd     vdd 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
cpgood pgood 0  5f

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(vdd) v(xdut.rst_n)
+ v(xdut.ph1_reg) v(xdut.ph2_reg) v(xdut.xcore.reg1) v(xdut.xcore.reg2) v(xdut.xcore.reg3) v(xdut.xcore.reg4) v(xdut.xcore.reg5) v(xdut.xcore.reg6) v(xdut.xcore.reg7) v(xdut.xcore.reg8) v(xdut.xcore.reg9)
+ v(xdut.ph1_boost) v(xdut.ph2_boost) v(xdut.xcore.boost1) v(xdut.xcore.boost2) v(xdut.xcore.boost3) v(xdut.xcore.boost4) v(xdut.xcore.boost5) v(xdut.xcore.boost6) v(xdut.xcore.boost7) v(xdut.xcore.boost8) v(xdut.xcore.boost9)
* The run ends 0.1 us after the ramp, with the sequencer out of reset and
* the pump under way
tran 1n 2.1u 0 $&step_cap uic

* Figures from the table: bench/measure.tcl vdd_ramp
let vout  = v(vout)
let pgood = v(pgood)
let vdd   = v(vdd)
let rst   = v(xdut.rst_n)

* Stress envelope: every pump node and every pumping capacitor
let stress = v(vout)
let node = v(xdut.xcore.reg1)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg1) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg2)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg2) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg3)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg3) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg4)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg4) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg5)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg5) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg6)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg6) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg7)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg7) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg8)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg8) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg9)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.reg9) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost1)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost1) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost2)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost2) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost3)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost3) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost4)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost4) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost5)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost5) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost6)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost6) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost7)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost7) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost8)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost8) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost9)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xcore.boost9) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vdd_ramp.dat vout pgood vdd rst stress
.endc

.end
