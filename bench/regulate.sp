* ==============================================================================
* regulate.sp  --  Mean output in regulation, mismatch samples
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
* CLK high at the operating point, so the comparators start precharged; first
* decision at the falling edge at 5 ns
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
* Load current; the load_efficiency row sets it
.param iload=2u
cload  vout  0  10p
iload  vout  0  {iload}
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Preset state: in regulation, between the two trips
* ------------------------------------------------------------------------------
.include preset_regulation.spice

* Level for the control section: a settled decision. A run stopped halfway
* through a decision and resumed diverged (doc/notes.md, failure 61).
.csparam decided={0.9 * vdd}

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(en) v(vdd) i(vvdd) v(xdut.cmp_reg) v(xdut.rst_n) v(xdut.cmp_ov)
+ v(xdut.run) v(xdut.xsequencer.armed) v(xdut.pgood_seq) v(xdut.xsequencer.streak_0) v(xdut.xsequencer.streak_1)
+ v(xdut.xsequencer.pg_count_0) v(xdut.xsequencer.pg_count_1) v(xdut.xsequencer.over)
* The run stops 0.41 us after the first high regulation decision, so that
* the window holds at least 0.4 us. A run with no high decision ends at 1 us,
* which the measurement fails.
stop when v(xdut.cmp_reg) > $&decided
* The internal step is capped: an uncapped step can span a whole latch
* decision, and Newton does not recover from the diverged point.
tran 1n 1u 0 $&step_cap
let reached = time[length(time) - 1]
if reached < 1u
  let stop_time = reached + 0.41u
  delete all
  stop when time > $&stop_time
  resume
end

* Figures from the table: bench/measure.tcl regulate
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let idd   = -i(vvdd)
let load  = 0 * v(vout) + @iload[dc]
let decision = v(xdut.cmp_reg)
let reset    = v(xdut.rst_n)
let over     = v(xdut.cmp_ov)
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
wrdata regulate.dat vout pgood en vdd idd load decision reset over run armed pgood_state
+ streak_0 streak_1 pg_count_0 pg_count_1 over_flag
.endc

.end
