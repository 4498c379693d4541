* ==============================================================================
* regulate.sp  --  Mean output in regulation, mismatch samples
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
* Stimulus: EN high, the macro preset near the end of wake-up
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers, as on chip. The buffers
* have a supply of their own, so the macro's supply current leaves them out.
vbuf   vbuf     0  {vdd}
* CLK low at the operating point, first rising edge at 5 ns
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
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


* ------------------------------------------------------------------------------
* Preset state: wake-up about to end
* ------------------------------------------------------------------------------
* The run starts from an operating point with VOUT held at 1.90 V, just below
* the power-good trip, and every pumped node held where the sequence run at tt
* holds it as VOUT passes 1.90 V, at the end of a CLK-low half period (PH1 low,
* PH2 high). Other corners start from the same values; their pump nodes
* settle within a few periods, before PGOOD. The divider taps, the comparator
* references and the switched rail settle in that operating point, so the
* mismatch of each sample is in the preset. The sequencer starts from the
* state that the operating point gives its latches: the synchroniser raises RUN
* within two clock edges, the pump starts with both branches, PGOOD rises inside
* the run, and the window opens 0.2 us after it (bench/measure.tcl).
.ic v(vout) = 1.90
.ic v(xdut.xpump_reg.n1) = 0.452
.ic v(xdut.xpump_reg.n2) = 1.258
.ic v(xdut.xpump_reg.n3) = 0.586
.ic v(xdut.xpump_reg.n4) = 1.369
.ic v(xdut.xpump_reg.n5) = 0.700
.ic v(xdut.xpump_reg.n6) = 1.513
.ic v(xdut.xpump_reg.n7) = 0.846
.ic v(xdut.xpump_reg.n8) = 1.705
.ic v(xdut.xpump_reg.n9) = 1.041
.ic v(xdut.xpump_reg.n10) = 1.959
.ic v(xdut.xpump_reg.n11) = 1.298
.ic v(xdut.xpump_reg.n12) = 2.292
.ic v(xdut.xpump_reg.n13) = 1.613
.ic v(xdut.xpump_boost.n1) = 0.286
.ic v(xdut.xpump_boost.n2) = 1.285
.ic v(xdut.xpump_boost.n3) = 0.416
.ic v(xdut.xpump_boost.n4) = 1.408
.ic v(xdut.xpump_boost.n5) = 0.542
.ic v(xdut.xpump_boost.n6) = 1.566
.ic v(xdut.xpump_boost.n7) = 0.707
.ic v(xdut.xpump_boost.n8) = 1.777
.ic v(xdut.xpump_boost.n9) = 0.928
.ic v(xdut.xpump_boost.n10) = 2.062
.ic v(xdut.xpump_boost.n11) = 1.229
.ic v(xdut.xpump_boost.n12) = 2.445
.ic v(xdut.xpump_boost.n13) = 1.618

.control
save v(vout) v(pgood) v(en)
* The internal step is capped at 50 ps: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n 1.1u 0 50p

* Figures from the table: bench/measure.tcl regulate
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulate.dat vout pgood en
.endc

.end
