* ==============================================================================
* load_step.sp  --  Load step in regulation, 2 to 10 to 2 uA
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
* Stimulus: EN high, CLK high at the start
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers, as on chip. The buffers
* have a supply of their own, so the macro's supply current leaves them out.
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF, a sink stepped from 2 to 10 uA at 0.2 us and back at 1.2 us;
* the preset state settles within a few periods, well before the step, and
* the run ends 0.5 us after the step back, past the peak that follows it
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  pwl(0 2u 0.2u 2u 0.21u 10u 1.2u 10u 1.21u 2u)
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Preset state: in regulation, between the two trips
* ------------------------------------------------------------------------------
.include preset_regulation.spice

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(en) v(xdut.cmp_reg) @iload[current]
+ v(xdut.run) v(xdut.xsequencer.armed) v(xdut.pgood_seq) v(xdut.xsequencer.streak_0) v(xdut.xsequencer.streak_1)
+ v(xdut.xsequencer.pg_count_0) v(xdut.xsequencer.pg_count_1) v(xdut.xsequencer.over)
* The internal step is capped: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n 1.7u 0 $&step_cap

* Figures from the table: bench/measure.tcl load_step
let vout     = v(vout)
let pgood    = v(pgood)
let en       = v(en)
let load     = @iload[current]
let decision = v(xdut.cmp_reg)
let run      = v(xdut.run)
let armed    = v(xdut.xsequencer.armed)
let pgood_state = v(xdut.pgood_seq)
let streak_0 = v(xdut.xsequencer.streak_0)
let streak_1 = v(xdut.xsequencer.streak_1)
let pg_count_0 = v(xdut.xsequencer.pg_count_0)
let pg_count_1 = v(xdut.xsequencer.pg_count_1)
let over_flag  = v(xdut.xsequencer.over)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata load_step.dat vout pgood en load decision run armed pgood_state
+ streak_0 streak_1 pg_count_0 pg_count_1 over_flag
.endc

.end
