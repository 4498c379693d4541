# Milbo datasheet

Regulated 2.0 V gate rail from the 1.2 V core supply, IHP SG13G2

## 1 Description

Milbo is a charge-pump macro that builds a regulated 2.0 V rail (VOUT) from
the 1.08 to 1.32 V core supply (VDD) of IHP SG13G2. It drives the gates of
the thick-oxide footer switches of a power-gated compute tile. The macro is
off while the tile sleeps and reaches regulation within 6 us of enable.

A Dickson pump of 9 pumped nodes with diode-connected thick-oxide PMOS
transfer cells charges VOUT. Each cell switches its own n-well to the higher
of its two terminals, so it has no body effect while it conducts and no
forward-biased junction while it blocks. The pump is split into a regulation
branch (2 unit capacitors a node) and a boost branch (10 units a node). Both
run during wake-up. In regulation the regulation branch runs once for each
low decision of a clocked comparator (pulse skipping), and the boost branch
joins when the power-good comparator reads low or after four consecutive
requests. PGOOD is asserted after four consecutive power-good decisions.

## 2 Features

- 2.0 V nominal output, 1.88 to 2.12 V untrimmed over process, supply,
  temperature and mismatch
- Wake-up from a discharged output in 0.83 to 2.89 us
- Ripple at most 26 mV peak to peak at the specified load
- 81 uA supply current in regulation at tt, 64 nA disabled at ff_hot with
  the clock running
- Output discharged below 100 mV within 0.08 us of disable
- No node or pumping capacitor above 3.3 V
- Synthesised sequencer on the kit's standard cells
- Real-number SystemVerilog model fitted per corner to the drawn pump core

## 3 Pins

The macro has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | VDD | 50 MHz clock, may run while disabled |
| EN | input | VDD | enable, asynchronous, active high |
| VREF | input | 0.6 V | reference, must be driven while EN is high |
| VOUT | output | 0 to 2.12 V | gate rail |
| PGOOD | output | VDD | power good, active high, valid while CLK runs |

## 4 Block diagram

The blocks and their signals are shown below. The pump core is drawn and
extracted, the other blocks are schematics of kit devices, and the sequencer
is synthesised to the kit's standard cells.

```
             VDD                                           VOUT
              |   +--- milbo_pump_core (drawn) -------+     |
              +---| regulation branch, 2 units a node |-----+---- reservoir, 30 units --- VSS
              +---| boost branch, 10 units a node     |-----+
                  | discharge switch <-- DIS          |-----+
                  +-----------------------------------+     |
                      ^ PH1/PH2            ^ PH1/PH2        +-- milbo_divider --+-- TAPPG --> milbo_comparator (pg) --+
                  +------------+    +-------------+                            +-- TAPREG -> milbo_comparator (reg) -+
                  |milbo_clkgen|    | milbo_clkgen|                                                                   |
                  |  drive=1   |    |   drive=5   |                                                                   |
                  +------------+    +-------------+                                                                   |
                        ^ gclk_reg       ^ gclk_boost                                                                 |
  CLK --NAND2(EN)--> milbo_sequencer (kit cells on switched rail VDDS) <------------- decisions ------------------------+
                        ^               |
                        |               +--> pgood --> always-on AND2 (EN) --> PGOOD
  VDDS rail detector ---+ reset and sequencer clock held until VDDS is up
  EN --> always-on inverter --> DIS
```

## 5 Operation

While EN is low, a static NAND2 at the CLK pin stops the clock ahead of
every other gate, the switched rail VDDS is off, DIS holds the discharge
switch on and PGOOD is low. When EN rises, the rail header turns on and a
rail detector holds the sequencer in reset, with its clock stopped, until
VDDS passes about 0.9 V. Two clock edges later the sequencer runs.

The comparators evaluate while CLK is low. Their decisions reach the two
clock gates through logic only, so each decision acts on the next pump
period, and the output transfer falls in PH1 (CLK high). During wake-up both
branches pump on every low regulation decision. The boost rule is armed at
the first high power-good decision. From then on the boost branch pumps while
the power-good comparator reads low, and on the fourth and every further
consecutive low regulation decision, counted from the first high power-good
decision or from the last high regulation decision. A load that the
regulation branch alone cannot carry therefore brings the boost branch in,
and the loop holds the regulation trip.

PGOOD rises after four consecutive high power-good decisions and falls after
four consecutive low ones, or at once when EN falls. When EN falls, DIS turns
the discharge switch on and VOUT falls below 100 mV within 0.1 us.

The sequencer's registers are listed below.

| Register | Bits | Function |
|---|---|---|
| sync | 2 | EN synchroniser; its last stage is run |
| armed | 1 | set at the first high power-good decision |
| streak | 2 | consecutive low regulation decisions once armed, cleared by a high regulation decision, saturating at 3 |
| pg_count | 2 | consecutive power-good decisions against the present PGOOD |
| pgood | 1 | power good, before the always-on output gate |

## 6 Operating conditions

The macro is specified under the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 105 | C |
| CLK frequency | | 50 | | MHz |
| VREF | | 0.600 | | V |
| Load capacitance at VOUT | | 10 | | pF |
| Load current at VOUT | | 2 | | uA |

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C, capacitors bcs),
ff_cold (1.32 V, -20 C, capacitors wcs) and ff_hot (1.32 V, 105 C, capacitors
wcs).

## 7 Electrical characteristics

The table gives every row of the specification with its limit and the
figure at each corner, under the conditions of section 6. The view column
says what was simulated. Extracted means the whole macro on transistors with
the drawn pump core extracted and the other blocks as schematics with
estimated wiring, as the sign-off report marks "schematic". Every figure
but the n-well row comes from the CI run of commit ff15efc on 2026-12-23
(`signoff run signoff/milbo_core.toml` and `signoff run signoff/milbo.toml`
in a fresh clone, both SIGNOFF PASS). The transistor figures equal those of
the CI run of 7a11863, from which the wake-up and regulation curves are
drawn. Mismatch figures are the range over 8 fixed seeds. The n-well row is
a project row added later; its figures come from runs of the sequence deck's
first 0.8 us, and the CI run judges it over the whole bench.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| Mean output in regulation (V) | 1.88 to 2.12 | 1.9852 | 1.9815 | 1.9882 | 1.9885 | extracted |
| Mean output, 8 mismatch seeds (V) | 1.88 to 2.12 | 1.9804 to 2.0002 | 1.9622 to 1.9757 | 1.9829 to 2.0007 | 1.9811 to 2.0005 | extracted |
| Wake-up to PGOOD with VOUT in band (us) | at most 6 | 1.366 | 2.886 | 0.905 | 0.825 | extracted |
| Ripple in regulation, peak to peak (mV) | at most 80 | 16.4 | 9.6 | 21.7 | 26.0 | extracted |
| Disable to VOUT below 100 mV (us) | at most 1 | 0.040 | 0.079 | 0.021 | 0.030 | extracted |
| Power-down supply current, CLK running (nA) | at most 500 | | | | 64.4 | extracted |
| Supply current in regulation at 2 uA (uA) | at most 140 | 81.0 | | | | extracted |
| Largest pump node or capacitor voltage (V) | at most 3.3 | 2.946 | 2.933 | 3.001 | 2.929 | extracted, judged at ff_cold |
| Free-running output at 2 uA and the divider (V) | at least 2.4 | | 3.874 | | | extracted |
| Free-running output of the core alone (V) | at least 2.4 | 5.035 | 3.646 | 5.781 | 6.654 | extracted |
| Model wake-up against the transistors (%) | at most 15 | 8.83 | 11.12 | 4.46 | 4.90 | model and extracted |
| Fitted Vopen of the weaker branch (V) | at least 2.4 | 6.32 | 4.20 | 7.35 | 8.35 | model, judged at ss_cold |
| Lowest transfer-cell n-well, first 0.8 us (V) | at least -0.3 | -0.17 | -0.03 | -0.22 | -0.18 | extracted, `signoff sim` runs of the first 0.8 us of the sequence bench |
| Sequencer bench failures | 0 | 0 | | | | model with the sequencer RTL |
| Unknown outputs after reset | 0 | 0 | | | | RTL and kit-cell netlist |
| Routing violations of the sequencer | 0 | 0 | | | | flow |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 5.901 | | | | flow |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.126 | | | | flow |
| Wake-up, stretch (us) | at most 3 | 1.366 | 2.886 | 0.905 | 0.825 | extracted, met |
| Efficiency at 2 uA, stretch (%) | at least 8 | 4.08 | | | | extracted, missed |

The fitted branch sources follow. Rout is fitted to each branch charging the
output from a discharged state, and Vopen to the branch running free into
the divider.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Regulation branch Vopen (V) | 6.323 | 4.201 | 7.345 | 8.350 |
| Regulation branch Rout (kohm) | 396.7 | 481.1 | 326.9 | 322.6 |
| Boost branch Vopen (V) | 6.496 | 4.579 | 7.567 | 8.560 |
| Boost branch Rout (kohm) | 214.3 | 302.3 | 155.6 | 164.2 |
| Output capacitance without the load (pF) | 10.20 | 9.18 | 11.21 | 11.21 |
| Divider resistance (Mohm) | 3.967 | 5.515 | 3.314 | 2.482 |
| Discharge switch on resistance (ohm) | 1504 | 3200 | 749 | 992 |
| EN rising to the sequencer's reset release (ns) | 81.5 | 135.8 | 59.8 | 55.3 |
| Model wake-up (us) | 1.245 | 2.565 | 0.865 | 0.785 |

The model wakes 4 to 11 % early. Each branch's own nodes take charge in
proportion to how fast VOUT rises, which is faster with both branches running
than in the single-branch runs that the fit uses.

## 8 Typical curves

The curves below are drawn by committed scripts from the run folders of a
sign-off run (`make plots RUN=...`).

Wake-up at the four corners, from EN rising at 0.2 us (scripts/plot_wake.gp,
CI run of 7a11863):

![Wake-up](wake.png)

VOUT in regulation over the window of the sequence bench, with a detail of
the pulse skipping (scripts/plot_regulation.tcl, CI run of @RUN@):

![Regulation](regulation.png)

Supply current, efficiency and mean VOUT at tt against load, from the
load_efficiency runs of the regulate bench (scripts/plot_load.tcl, CI run
of @RUN@). The boost branch joins on the fourth consecutive request in
regulation, so VOUT holds the regulation trip up to 15 uA:

![Load](load.png)

The drawn pump core, 205.4 x 295.5 um, with the two rows of transfer cells
and the discharge switch above the 12 x 14 array of unit capacitors whose
outer ring is dummies (scripts/plot_layout.py, from `make layout`):

![Pump core layout](pump_core_layout.png)

## 9 Known limitations

The macro has the following known limitations. Each is what the macro does
when the condition is met, not a mode that it detects.

| Condition | Behaviour |
|---|---|
| CLK stops while EN is high | No comparator evaluates and nothing pumps, so PGOOD stays asserted while the load and the divider discharge VOUT at about 0.12 V/us (20 pF, 2.5 uA). The logic bench shows a fall from 1.98 to 1.74 V over 2 us with PGOOD high, and regulation and power good resume with the clock. PGOOD is valid only while CLK runs. |
| VREF floating, high or wrong while EN is high | The loop regulates at 3.31 times VREF, so VOUT leaves the 1.88 to 2.12 V band for VREF outside 0.568 to 0.640 V. A VREF above the free-running output divided by 3.31 keeps both comparators low and the pump runs open loop towards that output, 3.65 V at ss_cold to 6.65 V at ff_hot for the drawn core into the 2 uA load and the divider (core_headroom), past the 3.3 V rating of the pump nodes and of the footer gates. Power good has no upper threshold, so PGOOD can be asserted again with VOUT above the band (in the run of finding E7 at ff_cold, with VREF stepped to VDD, PGOOD rose again with VOUT at 4.4 V). In the model bench, VREF at 1.2 V gives 3.97 V at tt, ff_cold and ff_hot after 5 us, and 2.90 V at ss_cold, still rising. VREF must be driven at its level while EN is high. |
| VREF below its level when EN rises | Both comparators read high once the divider taps turn their input devices on, so PGOOD can rise with VOUT far below the band and the pump stops. In the run of finding E2 (doc/design_review.rst), at tt with VREF held at 0 V until 1.8 us after EN and ramped to 0.6 V over the next 0.5 us, PGOOD was high with VOUT at 0.70 V, falling to 0.57 V, for 1.7 us, and the macro woke normally once VREF arrived. VREF must be settled before EN rises. |
| VDD ramping with EN high | The rail detector compares the switched rail with VDD itself, so it holds nothing during a supply ramp, and the sequencer leaves reset near 0.5 V of VDD with its flip-flops in an undefined state. EN must stay low until VDD is within its operating range. |
| Enable from a discharged pump | About 0.15 us after enable the first phase edges push the lowest pump node of a discharged chain 0.19 to 0.55 V below VSS. Each transfer cell's n-well follows the higher of the cell's two nodes and fell to at most 0.22 V below VSS in the first 0.8 us of the sequence bench at the four corners, where the well junction passes some femtocoulombs. The well junction is not in the simulated netlists, so its current and capacitance are estimates (doc/notes.md, section 3). |

A missing-clock detector, an over-voltage stop against a fraction of VDD, a
reference-present qualification and a power-on reset would cover the first
four conditions. None is built.

## 10 Integration

Three views of the macro are delivered.

| View | Files | Use |
|---|---|---|
| Schematic | ip/milbo_top.spice and the block subcircuits in ip/, the sequencer netlist build/rtl/milbo_sequencer.spice from `make rtl` | transistor simulation with ngspice and the kit's models |
| Extracted core | build/layout/milbo_pump_core.gds and its capacitance-only extraction build/layout/milbo_pump_core.spice from `make layout` | replaces the schematic of milbo_pump_core in transistor simulation, as every macro bench does |
| Model | model/milbo_model.sv with rtl/milbo_sequencer.sv and the kit's Verilog cells (sg13g2_udp.v, sg13g2_stdcell.v) | chip-level simulation in Icarus or any SystemVerilog simulator with real ports |

The model's pins are CLK, EN, VREF (real), VOUT (real) and PGOOD. Every
parameter is a required plusarg in SI units. The fitted ones come from the
model bench at the corner to be simulated (section 7), and the load is the
chip's own.

| Plusarg | Meaning | Source |
|---|---|---|
| +milbo_vopen_reg, +milbo_rout_reg | regulation branch Thevenin source | model bench fit |
| +milbo_vopen_boost, +milbo_rout_boost | boost branch Thevenin source | model bench fit |
| +milbo_c_pump_reg, +milbo_c_pump_boost | each branch's own pump charge, per volt of VOUT, while it runs | model bench fit |
| +milbo_c_out | reservoir and output wiring | model bench, measured |
| +milbo_r_divider, +milbo_ratio_reg, +milbo_ratio_pg | divider | model bench, measured |
| +milbo_r_discharge | discharge switch on resistance | model bench, measured |
| +milbo_t_reset | EN rising to the sequencer's reset release | model bench, measured |
| +milbo_c_load, +milbo_i_load | load at VOUT | the chip |

The model integrates
(C_out + C_load + on_reg C_pump_reg + on_boost C_pump_boost) dVOUT/dt = i_reg + i_boost - I_load - VOUT/R_divider - DIS VOUT/R_discharge,
where each branch delivers 2 (Vopen - VOUT)/Rout while its gated clock is
high, and on_b is 1 through each clock period in which branch b's gated
clock passes. C_pump_b is gamma times the pumping capacitance of branch b in
the extracted core, with gamma fitted to a run with both branches charging
the output. The model is checked against the transistors at 10 pF at the
four corners and at 30 pF at ss_cold and ff_hot (section 7), so C_load from
10 to 30 pF is its range. It does not model ripple within a period, supply
current or the pump's internal nodes.

The sequencer goes through the kit's stock OpenROAD flow with
`tclsh flow/run_flow.tcl` (flow/config.mk and flow/constraint.sdc), at 50 MHz
with the slow and fast Liberty corners and a 5 % derate. The comparator
decisions are constrained to arrive at most 3.5 ns after the falling CLK
edge.
