* ==============================================================================
* milbo_top.spice  --  Milbo charge-pump macro, 2.0 V gate rail
* ==============================================================================
* Blocks are included by the benches: milbo_pump_cell, milbo_pump_core,
* milbo_clkgen, milbo_divider, milbo_comparator, milbo_power_on,
* milbo_reference_check, milbo_clock_monitor and the synthesised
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
* Reset while EN is low, the switched rail is below the power-on trip, VREF
* is outside its window or CLK has stopped
xreset_gate rst_n enb rail_low ref_bad clock_missing  VDD VSS  sg13g2_nor4_1
* DIS high while EN is low; a re-enable keeps the charge left on VOUT
xdis_gate   dis   EN            VDD VSS  sg13g2_inv_1
* PGOOD low at once on reset, whatever state the sequencer holds
xpg_gate    PGOOD rst_n pgood_seq   VDD VSS  sg13g2_and2_1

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
* Protections on VDDS
* ------------------------------------------------------------------------------
* Each holds the sequencer in reset and PGOOD low through xreset_gate. VDDS
* follows VDD while EN is high, so the power-on trip on VDDS covers both a
* supply ramp with EN high and the rail ramp at enable.
xpower_on   VDD VDDS VSS rail_low            milbo_power_on
xref_check  VREF VDDS VSS ref_bad            milbo_reference_check
xclock_mon  clk_n VDDS VSS clock_missing     milbo_clock_monitor

* ------------------------------------------------------------------------------
* Sequencer and comparators on VDDS
* ------------------------------------------------------------------------------
* nor2_2: clock for nine flip-flops and two clock gates, held low until
* the rail is up
xclk_gate   clk_seq clk_n rail_low VDDS VSS  sg13g2_nor2_2
xsequencer  clk_seq rst_n cmp_stop cmp_pg cmp_ov gclk_reg gclk_boost cmp_clk pgood_seq run VDDS VSS  milbo_sequencer
xcmp_reg    tap_reg VREF cmp_clk cmp_reg VDDS VSS  milbo_comparator
xcmp_pg     tap_pg  VREF cmp_clk cmp_pg  VDDS VSS  milbo_comparator
xdivider    VOUT tap_pg tap_reg tap_ov VSS          milbo_divider

* ------------------------------------------------------------------------------
* Over-voltage stop on VDDS
* ------------------------------------------------------------------------------
* A third comparator on the divider's 28/96 tap decides VOUT above 2.057 V,
* 71 mV over the regulation trip and 63 mV under the band's top. A high
* decision stops both branches as a high regulation decision does, so a
* regulation comparator that never decides high cannot run the pump open
* loop. The sequencer takes PGOOD low on the second high decision.
xcmp_ov     tap_ov  VREF cmp_clk cmp_ov  VDDS VSS  milbo_comparator
xstop_gate  cmp_stop cmp_reg cmp_ov     VDDS VSS  sg13g2_or2_1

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
