* ==============================================================================
* powerdown.sp  --  Supply current disabled, clock running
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
* Stimulus: regulate from 0.1 us, EN low at 1.5 us, current over 3 to 4 us
* ------------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
* clock and enable reach the pins from kit buffers, as on chip
vclk   clk_src  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk   clk clk_src vdd 0  sg13g2_buf_4
ven    en_src   0  pwl(0 0 0.1u 0 0.1001u {vdd} 1.5u {vdd} 1.5001u 0)
xen    en  en_src  vdd 0  sg13g2_buf_2
vref   ref_src  0  0.6
rref   ref_src  vref 1k

xdut   vdd 0 clk en vref vout pgood  milbo_top

* ------------------------------------------------------------------------------
* Load: 10 pF and 2 uA at VOUT, one gate input at PGOOD
* ------------------------------------------------------------------------------
cload  vout  0  10p
iload  vout  0  2u
cpgood pgood 0  5f


.control
save v(en) i(vvdd) @n.xdut.xheader.nsg13_hv_pmos[ids]
tran 1n 4u uic

* Figures from the table: bench/measure.tcl powerdown
let en        = v(en)
let idd       = -i(vvdd)
* switched rail: the header's channel current
let idd_vdds  = -@n.xdut.xheader.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.dat en idd idd_vdds
.endc

.end
