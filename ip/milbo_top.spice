* ==============================================================================
* milbo_top.spice  --  Milbo charge-pump macro, 2.0 V gate rail
* ==============================================================================
* Blocks are included by the benches: milbo_pump_cell, milbo_pump_core,
* milbo_clkgen, milbo_divider, milbo_comparator and the synthesised
* milbo_sequencer.

.subckt milbo_top VDD VSS CLK EN VREF VOUT PGOOD

* ------------------------------------------------------------------------------
* Estimated pin wiring
* ------------------------------------------------------------------------------
cpar_clk    CLK   VSS  50f
cpar_en     EN    VSS  50f
cpar_ref    VREF  VSS  50f

* ------------------------------------------------------------------------------
* Always-on gates on VDD
* ------------------------------------------------------------------------------
* The NAND2 stops the pin clock ahead of every other gate, so nothing toggles
* while EN is low.
xpin_gate   clk_n CLK EN        VDD VSS  sg13g2_nand2_1
* header gate through the soft-start resistor, and the rail clamp
xenable_inv enb   EN            VDD VSS  sg13g2_inv_1
* reset held while EN is low or the switched rail is not up
xreset_gate rst_n enb rail_low  VDD VSS  sg13g2_nor2_1
* DIS high while EN is low; a re-enable keeps the charge left on VOUT
xdis_gate   dis   EN            VDD VSS  sg13g2_inv_1
* PGOOD low at once on EN low
xpg_gate    PGOOD EN pgood_seq  VDD VSS  sg13g2_and2_1

* ------------------------------------------------------------------------------
* Switched rail VDDS for the thin-oxide logic
* ------------------------------------------------------------------------------
* Thick-oxide header and clamp leak picoamperes at ff_hot. The clamp holds the
* rail at VSS while disabled, so no thin-oxide input floats mid-rail.
* 200 um: about 25 mV drop at 100 uA average
xheader     VDDS soft VDD  VDD    sg13_hv_pmos  w=200u l=0.5u ng=20
* 100 kohm with the header gate: the rail ramps over about 100 ns, which
* limits the inrush into the rail decoupling
xsoft       enb soft VSS         rhigh         w=0.5u l=36u
* 2 um: rail discharged within 100 ns
xclamp      VDDS enb VSS  VSS    sg13_hv_nmos  w=2u   l=0.6u
* 20 units, about 7 pF: predriver peaks
xrail_decap VDDS VSS             cap_cmim      w=15u  l=15u  m=20
* estimated rail wiring
cpar_vdds   VDDS VSS 200f

* ------------------------------------------------------------------------------
* Rail detector
* ------------------------------------------------------------------------------
* rail_low stays high until VDDS passes 0.86 to 0.98 V (0.78 V at ff, 105 C,
* 1.08 V), so no flip-flop leaves reset and no clock edge arrives while the kit
* cells are below their working supply. The thick-oxide threshold tracks the
* thin-oxide one over the corners. While disabled VDDS is clamped to VSS, so
* the sense device is off and the detector draws only leakage.
* 1/16 um against 1/16 um: trip near 0.9 V, 0.26 uA at tt when up
xrail_sense rail_low VDDS VSS  VSS  sg13_hv_nmos  w=1u  l=16u
xrail_load  rail_low VSS  VDD  VDD  sg13_hv_pmos  w=1u  l=16u

* ------------------------------------------------------------------------------
* Sequencer and comparators on VDDS
* ------------------------------------------------------------------------------
* nor2_2: clock for eight flip-flops and two clock gates, held low until
* the rail is up
xclk_gate   clk_seq clk_n rail_low VDDS VSS  sg13g2_nor2_2
xsequencer  clk_seq rst_n cmp_reg cmp_pg gclk_reg gclk_boost cmp_clk pgood_seq run VDDS VSS  milbo_sequencer
xcmp_reg    tap_reg VREF cmp_clk cmp_reg VDDS VSS  milbo_comparator
xcmp_pg     tap_pg  VREF cmp_clk cmp_pg  VDDS VSS  milbo_comparator
xdivider    VOUT tap_pg tap_reg VSS                 milbo_divider

* ------------------------------------------------------------------------------
* Pump core: regulation and boost branches, discharge switch
* ------------------------------------------------------------------------------
xclk_reg    gclk_reg   enb ph1_reg   ph2_reg   VDD VDDS VSS  milbo_clkgen  drive=1
xclk_boost  gclk_boost enb ph1_boost ph2_boost VDD VDDS VSS  milbo_clkgen  drive=5
xcore       VDD VOUT ph1_reg ph2_reg ph1_boost ph2_boost dis VSS  milbo_pump_core

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* 30 units, about 10 pF reservoir: ripple at ff_hot
xreservoir  VOUT VSS             cap_cmim      w=15u  l=15u  m=30
* estimated output wiring
cpar_vout   VOUT VSS 100f

.ends milbo_top
