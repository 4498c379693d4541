* ==============================================================================
* wake.sp  --  Wake-up of the whole macro with the extracted core
* ==============================================================================
* Template of model/model_bench.tcl, which fills in the fields marked with @.

.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/ip/milbo_top.spice
.include @ROOT@/ip/milbo_clkgen.spice
.include @ROOT@/ip/milbo_divider.spice
.include @ROOT@/ip/milbo_comparator.spice
.include @ROOT@/ip/milbo_power_on.spice
.include @ROOT@/ip/milbo_reference_check.spice
.include @ROOT@/ip/milbo_clock_monitor.spice
.include @ROOT@/build/rtl/milbo_sequencer.spice

* ------------------------------------------------------------------------------
* Stimulus as bench/sequence.sp: EN rising last at @ENABLE@ s, held high
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse(@CLOCK@ 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  pwl(@EN@)
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: the row's capacitance and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  @LOAD@
iload  vout  0  2u
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Start: @START_NAME@
* ------------------------------------------------------------------------------
@START@

* KLU: the same waveforms as the default solver in less CPU
.option klu

* Step cap of the macro benches
.include @ROOT@/bench/step_cap.spice

.control
save v(vout) v(pgood) v(en) v(xdut.rst_n)

* The run stops a fixed interval after PGOOD has risen, or at its length
* when PGOOD never rises. The step cap is that of the macro benches.
stop when v(pgood) > @SETTLED@ when time > @ENABLE@
tran 1n @LENGTH@ 0 $&step_cap @UIC@
let pgood_time = time[length(time) - 1]
if pgood_time < @LENGTH@
  delete all
  let stop_time = pgood_time + @AFTER@
  stop when time > $&stop_time
  resume
end

set wr_singlescale
set wr_vecnames
option numdgt=7
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let rst_n = v(xdut.rst_n)
wrdata @TABLE@ vout pgood en rst_n
.endc

.end
