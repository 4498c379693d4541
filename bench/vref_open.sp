* ==============================================================================
* vref_open.sp  --  VREF pin released in regulation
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
* Stimulus: EN high, CLK high at the start, VREF released at 0.1 us
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers on a supply of their own
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2

* The source reaches the pin through a thick-oxide NMOS and 1 kohm. Its gate
* falls from 3.3 V over 10 ns, which puts about 4 fC on the pin side, a few
* millivolts on the pin's 2.8 pF.
vref    ref_src   0  0.6
vopen   release   0  pwl(0 3.3 0.1u 3.3 0.11u 0)
xswitch ref_drive release ref_src 0  sg13_hv_nmos w=2u l=0.45u
rref    ref_drive vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
.param iload=2u
cload  vout  0  10p
iload  vout  0  {iload}
cpgood pgood 0  5f

* ------------------------------------------------------------------------------
* Preset state: in regulation, between the two trips
* ------------------------------------------------------------------------------
.include preset_regulation.spice

* Level for the control section: reset settled low. A run stopped halfway
* through a transition and resumed can diverge (doc/notes.md, failure 61).
.csparam settled={0.1 * vdd}

* Step cap of the macro benches
.include step_cap.spice

* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(vout) v(pgood) v(en) v(vdd) v(vref) v(release) v(xdut.rst_n)
* The run ends 30 ns after the reset gate has fallen. A pin that never
* reaches the presence threshold ends at 2.5 us with no reset figure.
stop when v(xdut.rst_n) < $&settled
tran 1n 2.5u 0 $&step_cap
let reached = time[length(time) - 1]
if reached < 2.5u
  let stop_time = reached + 30n
  delete all
  stop when time > $&stop_time
  resume
end

* Figures from the table: bench/measure.tcl vref_open
let vout    = v(vout)
let pgood   = v(pgood)
let en      = v(en)
let vdd     = v(vdd)
let vref    = v(vref)
let release = v(release)
let rst     = v(xdut.rst_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vref_open.dat vout pgood en vdd vref release rst
.endc

.end
