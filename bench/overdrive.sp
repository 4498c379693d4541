* ==============================================================================
* overdrive.sp  --  VOUT driven above the band from outside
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
* Stimulus: EN high, CLK high at the start, VREF at 0.6 V
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers on a supply of their own
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  {vdd}
xen    en  en_src  vbuf 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD; from 50 ns a source
* outside the macro drives 15 uA into VOUT
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
idrive 0     vout  pwl(0 0 50n 0 51n 15u)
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
save v(vout) v(pgood) v(en) v(vdd) v(xdut.cmp_ov)
* VOUT rises about 0.65 V/us: past the over-voltage trip near 0.17 us and
* the band's top near 0.27 us; the run ends at 0.35 us, near 2.17 V
tran 1n 0.35u 0 $&step_cap

* Figures from the table: bench/measure.tcl overdrive
let vout  = v(vout)
let pgood = v(pgood)
let en    = v(en)
let vdd   = v(vdd)
let over  = v(xdut.cmp_ov)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overdrive.dat vout pgood en vdd over
.endc

.end
