* ==============================================================================
* late_vref.sp  --  Enable ahead of the reference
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
* Stimulus: EN at 0.1 us, VREF from 0 V to 0.6 V over 1.1 to 1.2 us
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers on a supply of their own
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  pwl(0 0 0.1u 0 0.1001u {vdd})
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  pwl(0 0 1.1u 0 1.2u 0.6)
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
cpgood pgood 0  5f

.csparam half={vdd/2}
.csparam decided={0.9 * vdd}

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(en) v(vdd) v(vref) v(xdut.cmp_reg)
* The run ends 0.1 us after the first high regulation decision with PGOOD
* high, or at 5 us, which leaves the wake-up unmeasured
stop when v(xdut.cmp_reg) > $&decided when v(pgood) > $&half
tran 1n 5u 0 $&step_cap uic
let reached = time[length(time) - 1]
if reached < 5u
  let stop_time = reached + 0.1u
  delete all
  stop when time > $&stop_time
  resume
end

* Figures from the table: bench/measure.tcl late_vref
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let vref  = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata late_vref.dat vout pgood en vdd vref
.endc

.end
