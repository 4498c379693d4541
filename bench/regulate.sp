* ==============================================================================
* regulate.sp  --  Mean output in regulation, mismatch samples
* ==============================================================================

.include ../ip/milbo_top.spice
.include ../ip/milbo_pump_cell.spice
.include ../ip/milbo_pump_core.spice
.include ../ip/milbo_clkgen.spice
.include ../ip/milbo_divider.spice
.include ../ip/milbo_comparator.spice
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
* Load current and run length; the load_efficiency row raises both
.param iload=2u  tstop=0.9u
.csparam run_length={tstop}
cload  vout  0  10p
iload  vout  0  {iload}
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
.ic v(xdut.xcore.reg1) = 0.485
.ic v(xdut.xcore.reg2) = 1.375
.ic v(xdut.xcore.reg3) = 0.729
.ic v(xdut.xcore.reg4) = 1.616
.ic v(xdut.xcore.reg5) = 0.972
.ic v(xdut.xcore.reg6) = 1.906
.ic v(xdut.xcore.reg7) = 1.264
.ic v(xdut.xcore.reg8) = 2.263
.ic v(xdut.xcore.reg9) = 1.601
.ic v(xdut.xcore.boost1) = 0.461
.ic v(xdut.xcore.boost2) = 1.334
.ic v(xdut.xcore.boost3) = 0.652
.ic v(xdut.xcore.boost4) = 1.601
.ic v(xdut.xcore.boost5) = 0.920
.ic v(xdut.xcore.boost6) = 1.929
.ic v(xdut.xcore.boost7) = 1.250
.ic v(xdut.xcore.boost8) = 2.331
.ic v(xdut.xcore.boost9) = 1.634

.control
save v(vout) v(pgood) v(en) v(vdd) i(vvdd)
* The internal step is capped at 50 ps: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n $&run_length 0 50p

* Figures from the table: bench/measure.tcl regulate
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let idd   = -i(vvdd)
let load  = 0 * v(vout) + @iload[dc]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulate.dat vout pgood en vdd idd load
.endc

.end
