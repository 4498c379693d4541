* ==============================================================================
* clock_stop.sp  --  CLK stopped and restarted in regulation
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
* Stimulus: EN high, CLK stopped low from 0.2 to 0.45 us
* ------------------------------------------------------------------------------
* At ss_cold the monitor is slower with CLK stopped low than high
* (bench/clock_monitor.sp), so the pin is stopped low. The stop lasts
* 250 ns, so a detect time longer than that leaves no figure and fails.
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers on a supply of their own
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vrun   clk_run  0  pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 0.45u 0 0.4501u {vdd})
xrun   clk_gated clk_src clk_run vbuf 0  sg13g2_and2_1
xclk   clk clk_gated vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and the heaviest load of the datasheet at ss_cold, one gate
* input at PGOOD
* ------------------------------------------------------------------------------
.param iload=10u
cload  vout  0  10p
iload  vout  0  {iload}
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Preset state: in regulation, between the two trips
* ------------------------------------------------------------------------------
.include preset_regulation.spice

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.csparam settled={0.9 * vdd}

.control
save v(vout) v(pgood) v(en) v(vdd) v(clk)
* Run past the restart, then on until PGOOD is back and 20 ns more. A PGOOD
* that never returns ends the run at 1.2 us, which the measurement fails.
stop when time > 0.46u
tran 1n 1.2u 0 $&step_cap
let reached = time[length(time) - 1]
if reached < 1.2u
  delete all
  stop when v(pgood) > $&settled
  resume
  let reached = time[length(time) - 1]
  if reached < 1.2u
    let stop_time = reached + 20n
    delete all
    stop when time > $&stop_time
    resume
  end
end

* Figures from the table: bench/measure.tcl clock_stop
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let clk   = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock_stop.dat vout pgood en vdd clk
.endc

.end
