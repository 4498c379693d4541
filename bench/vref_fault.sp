* ==============================================================================
* vref_fault.sp  --  VREF stepped to the supply in regulation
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
* Stimulus: EN high, CLK high at the start, VREF to VDD at 0.1 us
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers on a supply of their own
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2
* The step's level and the run's end; design runs in the reference window
* set both (bench/milbo_design.toml, vref_window)
.param vref_step={vdd}
.param fault_end=0.45u
vref   ref_src  0  pwl(0 0.6 0.1u 0.6 0.101u {vref_step})
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Preset state: in regulation, between the two trips
* ------------------------------------------------------------------------------
.include preset_regulation.spice

* Step cap of the macro benches
.include step_cap.spice
.csparam fault_end={fault_end}

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(en) v(vdd) v(vref)
+ v(xdut.ph1_reg) v(xdut.ph2_reg) v(xdut.xcore.reg1) v(xdut.xcore.reg2) v(xdut.xcore.reg3) v(xdut.xcore.reg4) v(xdut.xcore.reg5) v(xdut.xcore.reg6) v(xdut.xcore.reg7) v(xdut.xcore.reg8) v(xdut.xcore.reg9)
+ v(xdut.ph1_boost) v(xdut.ph2_boost) v(xdut.xcore.boost1) v(xdut.xcore.boost2) v(xdut.xcore.boost3) v(xdut.xcore.boost4) v(xdut.xcore.boost5) v(xdut.xcore.boost6) v(xdut.xcore.boost7) v(xdut.xcore.boost8) v(xdut.xcore.boost9)
* Without a stop the output passes 2.12 V about 0.1 us after the step, and
* the pump nodes pass 3.3 V within 0.2 us; the run ends 0.35 us after it
tran 1n $&fault_end 0 $&step_cap

* Figures from the table: bench/measure.tcl vref_fault
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let vref  = v(vref)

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
wrdata vref_fault.dat vout pgood en vdd vref stress
.endc

.end
