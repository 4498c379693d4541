* ==============================================================================
* sequence.sp  --  Enable, wake, regulate and disable of the macro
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
* Stimulus: EN at 0.1 us; EN low 1 us after regulation is reached
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers, as on chip. The buffers
* have a supply of their own, so the macro's supply current leaves them out.
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
* The control section sets the falling edge once the run reaches regulation
ven    en_src   0  pwl(0 0 0.1u 0 0.1001u {vdd})
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
cpgood pgood 0  5f


* Levels for the control section. The stop waits for a settled decision: a
* run stopped halfway through a decision and resumed diverged (doc/notes.md,
* failure 61).
.csparam half={vdd/2}
.csparam decided={0.9 * vdd}
.csparam high={vdd}

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(xdut.cmp_reg) v(pgood) v(en) v(vdd) i(vvdd) v(clk)
+ v(xdut.ph1_reg) v(xdut.ph2_reg) v(xdut.xcore.reg1) v(xdut.xcore.reg2) v(xdut.xcore.reg3) v(xdut.xcore.reg4) v(xdut.xcore.reg5) v(xdut.xcore.reg6) v(xdut.xcore.reg7) v(xdut.xcore.reg8) v(xdut.xcore.reg9)
+ v(xdut.ph1_boost) v(xdut.ph2_boost) v(xdut.xcore.boost1) v(xdut.xcore.boost2) v(xdut.xcore.boost3) v(xdut.xcore.boost4) v(xdut.xcore.boost5) v(xdut.xcore.boost6) v(xdut.xcore.boost7) v(xdut.xcore.boost8) v(xdut.xcore.boost9)
+ v(xdut.xcore.xreg_cell1_well) v(xdut.xcore.xreg_cell2_well) v(xdut.xcore.xreg_cell3_well) v(xdut.xcore.xreg_cell4_well) v(xdut.xcore.xreg_cell5_well) v(xdut.xcore.xreg_cell6_well) v(xdut.xcore.xreg_cell7_well) v(xdut.xcore.xreg_cell8_well) v(xdut.xcore.xreg_cell9_well) v(xdut.xcore.xreg_cell10_well)
+ v(xdut.xcore.xboost_cell1_well) v(xdut.xcore.xboost_cell2_well) v(xdut.xcore.xboost_cell3_well) v(xdut.xcore.xboost_cell4_well) v(xdut.xcore.xboost_cell5_well) v(xdut.xcore.xboost_cell6_well) v(xdut.xcore.xboost_cell7_well) v(xdut.xcore.xboost_cell8_well) v(xdut.xcore.xboost_cell9_well) v(xdut.xcore.xboost_cell10_well)
* The run stops at the first high regulation decision with PGOOD high, EN
* falls 1 us later, and the run ends 0.2 us after that. A run that never
* reaches regulation ends at 6.2 us with EN high, which the measurement fails.
stop when v(xdut.cmp_reg) > $&decided when v(pgood) > $&half
* The internal step is capped: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n 6.2u 0 $&step_cap uic
let reached = time[length(time) - 1]
if reached < 6.2u
  let fall = reached + 1.01u
  let fall_end = fall + 0.1n
  let stop_time = fall + 0.2u
  alter @ven[pwl] = [ 0 0 0.1u 0 0.1001u $&high $&fall $&high $&fall_end 0 ]
  delete all
  stop when time > $&stop_time
  resume
end

* Figures from the table: bench/measure.tcl sequence
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let idd   = -i(vvdd)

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

* Floor envelope: the lowest pump node
let floor = v(vout)
let node = v(xdut.xcore.reg1)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg2)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg3)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg4)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg5)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg6)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg7)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg8)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.reg9)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost1)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost2)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost3)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost4)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost5)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost6)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost7)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost8)
let floor = (floor + node - abs(floor - node)) / 2
let node = v(xdut.xcore.boost9)
let floor = (floor + node - abs(floor - node)) / 2

* Well floor: the lowest transfer-cell n-well, named as in the extracted core
let wells = v(xdut.xcore.xreg_cell1_well)
let node = v(xdut.xcore.xreg_cell2_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell3_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell4_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell5_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell6_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell7_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell8_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell9_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xreg_cell10_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell1_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell2_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell3_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell4_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell5_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell6_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell7_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell8_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell9_well)
let wells = (wells + node - abs(wells - node)) / 2
let node = v(xdut.xcore.xboost_cell10_well)
let wells = (wells + node - abs(wells - node)) / 2

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sequence.dat vout pgood en vdd idd stress floor wells

* Output transfer for the plot of doc/transfer_tt.png
let clk      = v(clk)
let ph1_reg  = v(xdut.ph1_reg)
let ph2_reg  = v(xdut.ph2_reg)
let reg9     = v(xdut.xcore.reg9)
wrdata transfer.dat vout clk ph1_reg ph2_reg reg9
.endc

.end
