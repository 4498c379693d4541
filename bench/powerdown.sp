* ==============================================================================
* powerdown.sp  --  Supply current disabled, clock running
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
* Stimulus: EN low, CLK running, current over the last microsecond
* ------------------------------------------------------------------------------
* The run starts from the disabled operating point, so the pump chain is
* settled: after a disable from regulation the chain recharges from VDD through
* the transfer cells for microseconds (doc/notes.md), which is not standby.
vvdd   vdd      0  {vdd}
* Clock and enable reach the pins from kit buffers, as on chip. The buffers
* have a supply of their own, so the macro's supply current leaves them out.
vbuf   vbuf     0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vbuf 0  sg13g2_buf_4
ven    en_src   0  0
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


* KLU: the same waveforms as the default solver in less CPU
.option klu

.control
save v(en) i(vvdd) i(vbuf) @n.xdut.xheader.nsg13_hv_pmos[ids]
* No step cap: with EN low the switched rail is clamped, so no comparator or
* flip-flop decides
tran 1n 1.5u

* Figures from the table: bench/measure.tcl powerdown
let en        = v(en)
let idd       = -i(vvdd)
* switched rail: the magnitude of the header's channel current, whose sign
* follows the model's drain convention
let idd_vdds  = abs(@n.xdut.xheader.nsg13_hv_pmos[ids])
* the bench's CLK and EN buffers, outside the macro
let idd_buffers = -i(vbuf)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.dat en idd idd_vdds idd_buffers
.endc

.end
