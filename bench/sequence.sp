* ==============================================================================
* sequence.sp  --  Enable, wake, regulate and disable of the macro
* ==============================================================================

.include ../ip/milbo_top.spice
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_branch.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice
.include ../ip/milbo_comparator.spice
.include ../ip/milbo_discharge.spice
.include ../build/rtl/milbo_sequencer.spice

* ------------------------------------------------------------------------------
* Stimulus: EN at 0.2 us, regulation window 7 to 9 us, EN low at 9 us
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers, as on chip. The buffers
* have a supply of their own, so the macro's supply current leaves them out.
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  pwl(0 0 0.2u 0 0.2001u {vdd} 9u {vdd} 9.0001u 0)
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


.control
save v(vout) v(pgood) v(en) v(vdd) i(vvdd) v(clk)
+ v(xdut.ph1_reg) v(xdut.ph2_reg) v(xdut.xpump_reg.n1) v(xdut.xpump_reg.n2) v(xdut.xpump_reg.n3) v(xdut.xpump_reg.n4) v(xdut.xpump_reg.n5) v(xdut.xpump_reg.n6) v(xdut.xpump_reg.n7) v(xdut.xpump_reg.n8) v(xdut.xpump_reg.n9) v(xdut.xpump_reg.n10) v(xdut.xpump_reg.n11) v(xdut.xpump_reg.n12) v(xdut.xpump_reg.n13)
+ v(xdut.ph1_boost) v(xdut.ph2_boost) v(xdut.xpump_boost.n1) v(xdut.xpump_boost.n2) v(xdut.xpump_boost.n3) v(xdut.xpump_boost.n4) v(xdut.xpump_boost.n5) v(xdut.xpump_boost.n6) v(xdut.xpump_boost.n7) v(xdut.xpump_boost.n8) v(xdut.xpump_boost.n9) v(xdut.xpump_boost.n10) v(xdut.xpump_boost.n11) v(xdut.xpump_boost.n12) v(xdut.xpump_boost.n13)
* The internal step is capped at 50 ps: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n 10.5u 0 50p uic

* Figures from the table: bench/measure.tcl sequence
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let idd   = -i(vvdd)

* Stress envelope: every pump node and every pumping capacitor
let stress = v(vout)
let node = v(xdut.xpump_reg.n1)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n1) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n2)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n2) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n3)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n3) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n4)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n4) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n5)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n5) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n6)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n6) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n7)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n7) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n8)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n8) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n9)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n9) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n10)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n10) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n11)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n11) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n12)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n12) - v(xdut.ph2_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n13)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_reg.n13) - v(xdut.ph1_reg)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n1)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n1) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n2)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n2) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n3)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n3) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n4)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n4) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n5)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n5) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n6)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n6) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n7)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n7) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n8)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n8) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n9)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n9) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n10)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n10) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n11)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n11) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n12)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n12) - v(xdut.ph2_boost)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n13)
let stress = (stress + node + abs(stress - node)) / 2
let node = v(xdut.xpump_boost.n13) - v(xdut.ph1_boost)
let stress = (stress + node + abs(stress - node)) / 2

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sequence.dat vout pgood en vdd idd stress

* Output transfer for the plot of doc/transfer_tt.png
let clk      = v(clk)
let ph1_reg  = v(xdut.ph1_reg)
let ph2_reg  = v(xdut.ph2_reg)
let n13_reg  = v(xdut.xpump_reg.n13)
wrdata transfer.dat vout clk ph1_reg ph2_reg n13_reg
.endc

.end
