# Milbo design notes

## 1 Design failures

Each failure met while building the first cut is listed with its cause and fix.
The runs named here are ngspice runs of the decks with the kit's corner
models, by hand or through `signoff sim`, made while designing.

| No. | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | milbo_sequencer | Nine clock inverters after synthesis, one for each flip-flop | The RTL inverted the pin clock, and ABC duplicated the inverter for each register | The sequencer takes the gated clock itself; one kit inverter on VDDS sits after the pin NAND2 in milbo_top |
| 2 | scripts/verilog_to_spice.tcl | Crash on an assign to an output port | A regular expression was built from a net name | Port aliases are renamed word by word; the case is in tests/verilog_to_spice.test |
| 3 | benches | Operating point failed through gmin and source stepping, with NaN on every node | The idle chain of diode cells and the floating pump nodes have no operating point that ngspice finds | The macro benches start from all nodes at 0 V (uic), a discharged macro with EN low; pump_load ramps its supplies |
| 4 | benches | 0.4 us of the macro took 147 s of CPU | A print step of 50 ps also capped the internal time step at 50 ps | Print step 1 ns; edges still get small steps from the error control |
| 5 | benches | Gear integration at reltol 1e-4 cost three times trapezoidal at 1e-3 for a 0.6 mV difference; gear at 1e-3 stopped with "timestep too small" at enable | Stiff nodes at the enable edge | The macro benches use ngspice's default trapezoidal integration at reltol 1e-3 |
| 6 | milbo_pump_cell | "Timestep too small" at 2.04 us in the first cell with the kit's ddnwpsub well diode; the kit's n-diffusion diodes in its place ran five times slower and added 75 fF a node; a plain diode with ddnwpsub's area terms stopped at enable | The well node floats between the selectors, and a stiff junction on it stalls the step; the sign-off netlist reader also does not take the ddnwpsub subcircuit | The well-to-substrate junction is left out of the schematic and listed in signoff/pending (well_diode); the PSP junctions of the three devices stay |
| 7 | milbo_top | "Timestep too small" at the enable edge | The header switched the rail and its decoupling on within a nanosecond | A 100 kohm rhigh in the header gate ramps VDDS over about 100 ns, which also limits the inrush |
| 8 | milbo_top | "Timestep too small" at node CLK after enable and again near the power-good threshold, at every corner | The gated clock inside milbo_top was named clk and the sequencer's power-good output pgood: SPICE names are not case-sensitive, so both were shorted to the pins CLK and PGOOD, and the clock inverter fought the 50 ohm source | Internal nets renamed clk_seq and pgood_seq; estimated pin wiring of 50 fF added on CLK, EN and VREF |
| 9 | milbo_comparator | A parameter named ln stopped the parser | ln is an ngspice function | Renamed |
| 10 | milbo_comparator | 6 mV of state-dependent hysteresis | A NAND latch loaded the StrongARM nodes unequally | Two inverters and a NOR latch |
| 11 | milbo_comparator | More than 20 mV of offset | Kickback on a capacitive tap against VREF behind 1 kohm | VREF is filtered by 130 kohm and 0.9 pF, so both inputs dip alike |
| 12 | milbo_comparator | 4.4 mV of offset from the latch NMOS | A fast tail left the pair at low gm/Id | Starved tail, larger latch devices |
| 13 | milbo_comparator | Tap mean 10 mV low for 2 us after clocking starts | Net kickback charge drained through the slow divider | Dummy input devices on the buffered clock cancel the channel charge |
| 14 | milbo_divider | Taps lagged a step by up to 18 % | rhigh body capacitance along the string | Grading capacitors from VOUT to every eighth node |
| 15 | bench/pump_load.sp | Operating point failed; the 2 uA sink pulled VOUT below VSS at DC | As in 3 | Supplies ramp from 0 V in 0.2 us, the clock starts at 0.3 us, the sink ramps in from 0.3 to 1 us |
| 16 | bench/cell.sp | A DC measure of v(in,out) found no vector | meas does not take a difference | The difference is taken with let first |
| 17 | milbo_clkgen | A gap set by an rhigh RC or a gate delay varied 2.1 to 2.5 times over the corners | Delay and logic speed track each other poorly | A long-channel NMOS discharges a delay node that the other phase senses with a thick-oxide NMOS, so the gap starts earlier where logic is slow |
| 18 | milbo_clkgen | Boost gap fell to 0.55 ns at ss_cold and ff_cold | Five times the pull-up made the boost rise much faster than its fall | Pull-ups scale as (drive+1)/2 |
| 19 | milbo_clkgen | Operating point failed at ss_cold and ff_cold with the branch between 1.08 and 2 V; with VDD ramping from 0 V, ff_hot stopped with "timestep too small" | As in 3 | The bench starts disabled with the branch at 0 V and ramps VDDS, VIN and VOUT; vntol 1e-5 |
| 20 | milbo_clkgen | Disabled-current figure too high | It read a node still settling from the supply ramp | The disabled instances start from their own operating point |
| 21 | milbo_clkgen | Both phases went high while VDDS ramped at enable | The final stages were released by ENB alone, before the predrivers had a supply | The park signal is NAND(EN, VDDS) on VDD, so the phases stay parked until VDDS is up |
| 22 | benches | "Timestep too small" with "trouble with node clk" between clock edges, at 0.28 to 1.7 us depending on the corner, with trapezoidal or gear integration at reltol 1e-3 | Not found at first; the run was sensitive to the clock edge, and the same deck with 200 ps edges passed that instant but stopped later. Failure 23 gives the cause found since | The macro benches drive CLK and EN from kit buffers (sg13g2_buf_4, sg13g2_buf_2) fed by ideal 100 ps edges, as on chip, in place of the plan's 50 ohm source; the runs still stop (failure 23) |
| 23 | benches | "Timestep too small" during the VDDS ramp after enable, at 0.15 to 0.3 us, and at comparator decisions in regulation, with trouble reported at the first node behind the ideal clock source | At ss_cold the soft-started VDDS is still near 0.6 V when the AND2 rail check releases reset, so flip-flops and latches leave reset at a sub-threshold supply in mid-level states (a saved run shows rst_n, run and cmp_clk between 0.2 and 0.4 V at the stop). A latch with no reset, such as the comparator's output latch, is also balanced when its supply ramps in a noiseless simulation | The comparator's output latch carries 5 fF more on q, so it powers up low; reset and the sequencer clock are now held by a rail detector (failure 25), and the step is capped (failure 24) |
| 24 | benches | With the internal step capped at 0.1 ns, sequence at ff_cold stopped with "timestep too small" at 4.30 us, 1.5 ns after a falling CLK edge, after 1030 s of CPU | At ff_cold the latches regenerate fastest, and a 0.1 ns step can still span a decision; the kit's PSP103 and r3_cmc models then diverge, and ngspice-45 retries from the diverged point | Every macro bench (sequence, regulate, powerdown) caps its step at 50 ps |
| 25 | milbo_top | Flip-flops left reset while VDDS was still near 0.6 V (failure 23) | The AND2 rail check took VDDS as a logic input, and its threshold falls with the rail it senses | A rail detector of a thick-oxide NMOS (1/16 um, gate at VDDS) against a thick-oxide PMOS (1/16 um, gate at VSS) on VDD: rail_low falls once VDDS passes 0.86 to 0.98 V over the corners. rst_n is NOR2(ENB, rail_low) and the sequencer clock NOR2(clk_n, rail_low), so no flip-flop leaves reset and no clock edge arrives before the rail is up; while EN is low the clamped VDDS holds the sense device off, so the detector draws only leakage |
| 26 | bench/powerdown.sp | 5613 nA at ff_hot against the 500 nA row | The bench's CLK and EN buffers drew about 5.2 uA from the macro's supply source, and the run read a pump chain still recharging from VDD through the transfer cells after a disable from regulation | The buffers have their own source, printed apart as idd_buffers; the run starts from the disabled operating point, which ngspice now finds by dynamic gmin stepping (failure 3 met an earlier netlist), and prints the VDD pin (idd) and the switched rail (idd_vdds) |
| 27 | bench/regulate.sp | 32 regulate runs of 4.5 us from a discharged output would take CI past its limit; a preset output fell from 1.90 to 0.63 V within 26 ns of the start | DIS was NAND2(EN, RUN), so the discharge switch stayed on until the synchroniser raised RUN, which drains a charged output in nanoseconds | DIS is the inverse of EN alone, as the plan states, so a re-enable also keeps the output's charge; regulate starts from an operating point with VOUT at 1.90 V and the pump nodes held, and runs 1.1 us |
| 28 | milbo_sequencer | The boost branch ran from the first high power-good decision until the regulation comparator read high, 2 boost pulses in that span in bench/boost_rule_tb.sv | The count of low regulation decisions saturated at 3 during wake-up and nothing cleared it when regulation began | The rule is armed at the first high regulation decision and the count is held at 0 until then; the bench now counts 0 pulses in that span |
| 29 | bench/boost_rule_tb.sv | Icarus stopped on unknown modules ihp_latch and ihp_dff_r | The kit's cell models keep their primitives in a second file | tests/sequencer.test compiles sg13g2_udp.v with sg13g2_stdcell.v |
| 30 | bench/core_headroom.sp | The surplus at the 2.4 V hold was still rising from -3.8 to 11.6 uA over 3 us at ss_cold | The run started with uic from node values taken mid-edge, while every phase line started at 0 V | The run starts from an operating point with CLK low and the nodes held where a 2.4 V hold leaves them as PH2 ends its high half period; the first level reads within 0.3 % of its settled value after 0.5 us |
| 31 | benches | Sequence with N = 9 and the wiring estimates left out of the core gave a lowest pump node of -0.60 V at ff_cold, 0.15 us after enable | A discharged chain is pushed below VSS by the first falling phase edges before the first cell refills it | The wells, not the nodes, face the substrate; they stay within 0.22 V of VSS (failure 49, section 3.2) |
| 32 | layout/milbo_pump_core.tcl | The discharge switch's four fingers came out separate in LVS, with floating sources and drains | Magic's extent of the thick-oxide NMOS ends at its diffusion, because the thick-oxide marker exists only in the GDS; placing it by the marker edge moved it 0.27 um off its Via2 cuts | The switch is placed by its diffusion edge |
| 33 | layout/milbo_pump_core.tcl | 84 M1.d and 125 M2.d violations (least metal area) | The generators draw bottom gate contacts and via pads that nothing connects to | A Metal1 bar joins the bottom gate contacts, and the selector pads are enlarged |
| 34 | layout/milbo_pump_core.tcl | V4.c1 at every Via4 field | Metal4 ended flush with the cuts | Both metals extend 0.5 um beyond every via field |
| 35 | layout/milbo_pump_core.tcl | M1.b where the middle tie row meets the switch's tie ring | A 0.1 um gap was left between the two pieces of Metal1 | The joining wire overlaps the strip |
| 36 | layout/milbo_pump_core.tcl | Empty cells under `magic -dnull` | magic::gencell_makecell followed by getcell placed nothing in batch mode | magic::gencell NAME INSTANCE at the box position |
| 37 | milbo_divider | After a 2 V/us ramp the taps read up to 80 mV high at VOUT (36 mV at tt), and power good was decided at 1.880 V | The comparator input takes the charge of about 70 fF over the ramp, not 100 fF, and the MIM tap and grading capacitors scale with the cap corner while the body, wire and gate loads that they balance do not | The string body is split between the substrate and a VOUT n-well by error diffusion, in place of the grading capacitors; the MIM pairs are in exact ratio, and a thick-oxide PMOS from each tap to VOUT balances the fixed loads |
| 38 | milbo_divider | A fixed compensating capacitance balanced tt only, leaving -11 to +14 mV over the corners | The comparator's input charge over the ramp follows process and temperature (62 to 75 fF equivalent) | The compensation is a PMOS gate capacitance, which follows it |
| 39 | bench/tap_ramp.sp | At ss_cold the first power-good rise was found at VOUT = 0 V | The comparator output latch rises within 5 ns of the operating point and is cleared by the first decision at 10 ns | The trips are measured from 0.5 us |
| 40 | bench/tap_ramp.sp | A held reference read 89 ns after the operating point differed from later held readings by up to 1.1 mV | The net kickback charge drains through the divider and moves the taps over the first microseconds of clocking | A held copy of the divider and comparators is read at the same instants |
| 41 | model/milbo_model.sv | In Icarus the sequencer's flip-flops never saw their reset at time 0 | A continuous assign of rst_n from EN and the rail flag produced no edge that the flops' asynchronous reset waits for | rst_n and the sequencer clock are driven by always_comb, which evaluates once after every flop waits |
| 42 | bench/reset_tb.sv | Icarus's $isunknown reported a fully known vector as unknown | A simulator fault | Each bit is tested with an XOR against itself |
| 43 | model/model_bench.tcl | Every operating point that includes the pump core failed, and ngspice quietly went on with a transient | The floating pump nodes have no DC solution (failure 3) | The discharge resistance comes from a 20 ns transient from preset nodes, and a log that shows the substituted transient fails the bench |
| 44 | model/model_bench.tcl | The model woke 13 % early at ss_cold with 3.2 us charging runs | Each branch's own nodes take charge in proportion to how fast VOUT rises, and VOUT rises faster with both branches running than in either single-branch fit; the pump alone with both branches crossed 1.92 V at 1.166 us at tt where the sum of the two single-branch fits gave 1.056 us | Charging runs stop at 2.05 V or after 2 us, which weights the fit towards the start of wake-up; the error is 8.8 % at tt and 11.1 % at ss_cold. A pump capacitance term fitted from a run with both branches charging would close the gap (1.168 against 1.164 us at tt) and is not built |
| 45 | tests/faults | A phase driver header drawn at 3 um in place of 300 um lowered the free-running output at ss_cold only from 3.87 to 3.41 V, so no row caught it | Not traced; 3 um over 60 fingers is below the device's least finger width, so the kit's model may not simulate the width as drawn | The planted circuit fault is a transfer cell whose well and selectors sit on its input, in schematic and layout alike (tests/faults/cell_well_on_input.patch): headroom falls to 1.27 V at ss_cold. Its charging run then rises only 0.08 V and the model bench rejects the fit, so model_vopen does not judge it (signoff/pending, fault_circuit_model) |
| 46 | bench/regulate.sp | At 20 uA the mean output was 1.93 V and the window after PGOOD only 0.17 to 0.19 us in a 0.9 us run | Near its capacity the pump catches up slowly from the 1.90 V preset | The load_efficiency row runs 1.2 us and stops at 15 uA |
| 47 | tests/faults | Active pumping units drawn at 7.5 um a side in place of 15 um gave a fitted Vopen of 2.89 V (regulation) and 4.50 V (boost) and a headroom of 3.67 V at ss_cold, so no row caught the slip | A quarter of the capacitance still leaves both branches above 2.4 V | The planted unit slip is 5 um a side (tests/faults/pump_units_5um.patch) |
| 48 | model/fit.tcl | With 5 um units the regulation branch's charging run fell to -0.11 V and the fit refused it as a curve that never rises | The branch delivers less than the 2 uA sink, so the bench's output heads below 0 V, while the fitted curve stopped at 0 V | The fitted curve follows the output below 0 V (tests/fit.test, rout-weak); the 5 um slip then gives a fitted regulation Vopen of 0.80 V, which model_vopen catches, while headroom still reads 3.51 V because the boost branch alone carries the load |
| 49 | bench/sequence.sp | The lowest pump node falls to -0.31 V (tt) and -0.55 V (ff_cold) in the first 0.6 us after enable, and the n-well that follows it was not measured | A discharged chain meets the first falling phase edges before the first cell refills it | Each transfer cell's well follows the higher of its two nodes, and a short run of the sequence deck's first 0.8 us gave a lowest well of -0.17 V (tt) and -0.22 V (ff_cold); the sequence bench prints it (vwell_min_v), and the row well_floor holds it above -0.3 V (section 3.2) |
| 50 | rtl/milbo_sequencer.sv | With a load above what the regulation branch alone carries, the loop rode the power-good trip: in the load_efficiency run at 15 uA and tt VOUT stayed between 1.908 and 1.954 V with PGOOD high | The boost rule was armed at the first high regulation decision, which such a load never brings, so the boost branch pumped only on low power-good decisions | The rule is armed at the first high power-good decision and the streak of requests is counted from there; the sequence deck with a 15 uA load at tt then ended at the regulation trip (mean 1.976 V over its last microsecond, PGOOD high, 8 boost pulses in it), and at ff_cold with 2 uA no boost pulse followed the first high power-good decision (VOUT peak after PGOOD 1.995 V, stress 3.001 V) |
| 51 | bench/logic.tcl | The loaded pump of the logic bench ran with the common 2 uA load, not its own 15 uA | The common and the pump's settings were joined as lists, and the later common entry won | The settings are merged as dicts, the pump's own last, and the bench fails unless one pump's regulation branch settles below the regulation trip (regulation_short) |
| 52 | bench/regulate.sp | `stop when v(xdut.cmp_reg) > $&half` met an empty half | A `.csparam` line inside the .control block is not read (a plain ngspice-45 deck echoes it empty); it is a netlist line | `.csparam half={vdd/2}` stands in the netlist |
| 53 | bench/regulate.sp | From a preset of 1.96 V at tt the window's mean was 1.992 V and its last 100 ns 11.6 mV below its first | The regulation branch climbed through the trip and the first decisions overshot; the window still held the settling | The preset is 1.980 V, between the two trips; in 8 samples at tt, ss_cold and ff_cold the first and last 100 ns then agreed within 6 mV, inside the ripple |
| 54 | bench/regulate.sp | Not adopted: breakpoints every 50 ps in place of the 50 ps step cap ran regulate at ff_cold in 126 s against 133 s | The cap rarely binds between the clock's own breakpoints | The step cap stays |
| 55 | bench/sequence.sp | Supply current in regulation read 87.2 uA at tt against 81 uA before, and efficiency 3.78 % against 4.08 % | The window now opens at the first high regulation decision with PGOOD high and lasts 1.01 us, instead of the last microsecond of a 7 us run; the difference was not traced further | The window follows the specification's wake-up and regulation sequence; the efficiency rows report the new figure |
| 56 | benches | regulate at tt took 122 s of CPU for 0.44 us | Every macro bench capped its step at the 50 ps that only the fast corners need (failure 24) | The decks cap the step at 50 ps at 1.32 V, the fast corners' supply, and at 0.1 ns at the others; regulate at tt then took 76 s with the same mean (1.9887 V), ripple (14.27 against 14.28 mV) and supply current (81.02 against 80.92 uA) |
| 57 | benches | Not adopted: a 0.2 ns step cap at the 1.08 V and 1.2 V corners ran regulate at ss_cold in 72 s against 92 s with the same mean (1.9859 against 1.9860 V), but at tt it stopped with "timestep too small" at 0.316 us | The Newton divergence of failure 24 also reaches tt once the step spans 0.2 ns (ngspice named the bench's clock buffer) | The cap stays at 0.1 ns there |
| 58 | model/model_bench.tcl | The charging and free runs of the fit took 409 s of CPU at ss_cold | A 0.5 ns print step capped their internal step, and they used the default solver | A 1 ns print step and KLU: 353 s, with the fitted Vopen within 0.1 % and Rout within 1.1 % (regulation branch 437.5 against 441.7 kohm) |
| 59 | bench/core_headroom.sp | The run took 184 s at tt, and at ss_cold its 3.0 V level was still settling after 3 us | Both levels were held in turn on one copy of the core, and the second level started from the first level's state | Two copies of the core, each held at its own level from its own preset (the 3.0 V state after 5.9 us at ss_cold), run 1 us: 101 s at tt and 103 s at ss_cold, with the surplus at 3.0 V moving by 0.06 and 0.05 uA over the last 0.5 us (figures 4.947 and 3.655 V against 5.034 and 3.646 V) |
| 60 | bench/pump_load.sp | The run took 197 s for 4 us | It averaged its last microsecond after 3 us from a preset that is already the ss_cold free-running state | The run lasts 2.5 us and averages its last 0.5 us: 3.8678 V against 3.8739 V, still rising 2.6 mV over its last 0.5 us, in 129 s |
| 61 | bench/regulate.sp | In the CI run of 6172379, regulate at ff_cold stopped with "timestep too small" at 6.39 ns in samples 7 and 8 | The run stopped at the first high regulation decision with the comparator output at half the supply, halfway through its transition, and the resumed run diverged | The runs of regulate and sequence stop once the decision has settled at 90 % of the supply, and the model's wake-up runs once PGOOD has; sample 7 at ff_cold then ran to the end (mean 1.9850 V, ripple 25.0 mV) |
| 62 | benches | Not adopted: the 0.1 ns step cap at the fast corners. regulate at ff_cold stopped with "timestep too small" at 26.3 ns in sample 1, and at ff_hot at 26.6 ns in sample 5 | Failure 24: at 1.32 V a 0.1 ns step can span a latch decision | The fast corners keep 50 ps |
| 63 | benches | Not adopted: other integration settings for regulate at tt against 81 s of CPU with the trapezoidal rule and 0.1 ns. Gear with 0.4 ns: 66 s; gear with a 1 ns cap: 58 s; gear with 0.2 ns and the trapezoidal rule with 0.2 ns stopped with "timestep too small" at 0.147 and 0.156 us. abstol 1e-9 and vntol 1e-4: 74 s, ripple 17.46 against 16.65 mV; reltol 3e-3: 75 s | The step cap binds at almost every step (4881 accepted points in 0.437 us), so only a larger cap saves much, and which larger cap diverges is not predictable; gear at ff_cold also moved the supply current from 79.3 to 92.7 uA | The trapezoidal rule and the caps of failure 56 stay |
| 64 | model/model_bench.tcl | The free runs of the fit took 110 s of CPU at ss_cold | Each ran 1 us from a preset that is already near its asymptote | Free runs of 0.5 us: asymptotes within 0.5 % at every corner and the same wake-up errors, refitted from the tables of the CI run of 6172379. Not adopted: charging runs of 1.2 and 1.5 us, which raised the wake-up error at ss_cold and 30 pF from 6.7 % to 12.0 and 9.3 % |
| 65 | model/model_bench.tcl | In the CI run of 6172379 the planted pump-unit fault left model_vopen with no value instead of failing it | With the regulation branch's pump units shrunk, that branch no longer pumped (asymptote 0.69 V), no gamma fitted the joint charging curve, and the bench exited before printing any figure | When a branch runs free below the 2 V top of the wake-up span, or no gamma fits, the bench prints the free-run figures (vopen_reg_v, vopen_boost_v, vopen_min_v) and ends, so that model_vopen fails on its figure and the other rows read as not measured; refitted from that run's tables, the bench printed vopen_min_v = 0.694 V and left the charging runs out; in the CI run of 0042e71, with free runs of 0.5 us, it printed -0.35 V, the asymptote of a falling output, and model_vopen failed |
| 66 | benches | Not adopted: a 0.2 ns step cap at ss_cold, the corner whose latches decide slowest. regulate at ss_cold stopped with "timestep too small" in 7 of its 8 samples, the first at 0.228 us | Failure 57 reaches ss_cold as well once the mismatch samples are run | ss_cold keeps 0.1 ns |
| 67 | benches | The CI run of 5d529e3 took 207 core-minutes of bench CPU, past the 200 that a two-core machine allows, and the fast corners' runs cost a quarter more than those at tt | The 50 ps step cap at 1.32 V | A 75 ps cap at the fast corners. `signoff sim` of regulate at ff_cold and ff_hot (16 samples) ran 86 to 111 s against 116 to 142 s with 50 ps, with no "timestep too small", and the sample means within 1.3 mV of those of 50 ps; sequence at ff_cold and ff_hot gave the same wake-up (0.905 and 0.825 us), means within 0.4 mV and oxide stress 2.996 against 3.001 V. The CI run of 0042e71 then took 186 core-minutes |
| 68 | milbo_power_on | The first stage of the output would not switch at low VDD | Its inverters were skewed with long channels on the weak side, and in this kit the long device has the lower threshold (reverse short-channel effect), so the skew worked backwards | The long channel sits on the strong side |
| 69 | milbo_power_on | On a 2 us ramp RAIL_LOW fell below half of VDD early at some corners | The body capacitance of the 800 um resistor chain, 75 fF on VSS, made the sense node lag the ramp | The resistor body is tied to VDD |
| 70 | milbo_clock_monitor | CLOCK_MISSING reached 0.7 V at enable | The capacitor of the clock-stopped-high ramp was returned to VSS, so that node started low while VDDS rose | The capacitor is returned to VDDS and its node rises with the rail |
| 71 | bench/measure.tcl | late_vref at tt gave a wake-up of 0 us from VREF settled | VREF counted as settled only within 1 % of its final value, and the comparators' kickback dips the pin by about 15 mV, so it settled only at the end of the run | VREF is settled at its first rise through 95 % of its final value (1.196 us in that run), and the wake-up is 1.29 us |
| 72 | bench/preset_regulation.spice | In the CI run of f0581f4, regulate at ss_cold sample 2 found no operating point: a singular matrix at the power-on detector's resistor, then "timestep too small" | The detector's hysteresis makes it bistable, and the preset left its nodes and those of the reference check and the clock monitor free | The preset also sets the power-on detector tripped, VREF in its window and the clock present |
| 73 | benches | The CI run of f0581f4 took 218 core-minutes of bench CPU, past the 200 that a two-core machine allows | The protection benches added 20 core-minutes (late_vref 482 s, vdd_ramp 346 s, vref_fault 135 s and its planted fault 210 s), the model bench fitted the core twice at ss_cold and ff_hot, once in its 10 pF run and again in its 30 pF run (465 s), and every wake-up run idled 0.2 us before EN | The 30 pF wake-up runs in the 10 pF bench run with the same fits; EN at 0.1 us in sequence and in the model's wake-up; vref_fault steps VREF at 0.1 us and ends at 0.45 us; load_step steps at 0.2 us and ends at 1.7 us; vdd_ramp ends at 2.1 us. Not enough to show: the CI runs of 8843a4a and 8e017d1, with the over-voltage comparator, took 267 and 279 core-minutes, but the flow, whose inputs did not change, took 80 and 83 s against 61 s, and the model's fitting runs of the pump core a mean 1.32 and 1.53 times their seconds in the run of f0581f4, so the host was a third to a half slower; scaled back, the run of 8e017d1 comes to 182 to 205 core-minutes. The limit stays open in signoff/pending (ci_cpu) |
| 74 | bench/logic_tb.sv | With the over-voltage comparator in the model, the logic bench failed pgood_hold, pgood_steps and pgood_count for all three pumps | The pattern forced high decisions by dropping VREF to 0.3 V, which also drove the over-voltage decision high and PGOOD low at once; the PGOOD check expected the count of four alone | The pattern holds the over-voltage decision low, since it tests the count; the PGOOD check expects PGOOD low on every high over-voltage decision, and a new over_voltage case drives 15 uA into VOUT; failures 0 |
| 75 | bench/measure.tcl | The test regulate-reset-high read an over-voltage time of 3e-12 ns for a decision that never rose | over_high_ns was the window less the time below the level, which rounds | It is the time below the level of the negated decision, exact 0 for a decision that stays low |
| 76 | ip/milbo_reference_check.spice | With the VREF source released in regulation at ff_hot, PGOOD stayed high for 7.28 us while VOUT followed the pin down to 1.565 V | The pin's bleed drew 11 to 53 nA, so the pin fell at about 14 mV/us, slower than VOUT falls at its load, and the loop tracked it; bench/reference_check.sp loaded the pin with two comparators where the macro has three | A 270 kohm rhigh in series with a long thin-oxide NMOS gated by VDDS sinks 1.0 to 1.7 uA (section 6.3); the bench carries three comparator inputs, and the vref_open rows run the case at ss_cold |
| 77 | ip/milbo_clock_monitor.spice | Not adopted: an rhigh RC ramp reset on each clock phase | Such a ramp draws about VDDS/R all the time, and above about 1.8 Mohm the resistor's own capacitance (about 32 aF a kohm) becomes the timing capacitance at 100 ns, so the monitor would draw 0.65 uA or more | A thin-oxide PMOS current charges each ramp (section 6.4) |
| 78 | ip/milbo_clock_monitor.spice | A bias current set by an NMOS gate across a 3.8 Mohm rhigh, with a start-up capacitor, never started at tt: 4 to 5 nA and no detection | The start-up kick overshot, the sense NMOS pulled the second gate to VSS, and the reference decayed through about 120 fF of resistor capacitance into the state with no current | The loop is gone: a long thin-oxide PMOS with its gate on VSS sets each ramp current |
| 79 | ip/milbo_clock_monitor.spice | With an NMOS sink gated by VDDS, a clock stopped with the pin low took 96 ns to detect at ff_hot against 44 ns at ff_cold | The NMOS mobility falls when hot, and the PMOS sources do not fall as much | The sink mirrors a PMOS copy of the source through an NMOS diode |
| 80 | rtl/milbo_sequencer.sv | Not adopted: PGOOD low on two consecutive high over-voltage decisions and high again after four good ones. With the regulation decision stuck low the logic bench counted 21 and 27 PGOOD edges in 2 us for the weak and loaded pumps | With the regulation comparator dead, runs of four requests come before the boost branch brings VOUT back over the trip, so the four good decisions recur | A flag set by a high over-voltage decision is cleared only by a high regulation decision; PGOOD falls on a high over-voltage decision while the flag is set and rises after four decisions with power good high and the flag clear (section 6.5) |
| 81 | bench/logic_tb.sv | The stuck-low case printed two PGOOD edges in its verdict and one in its information line | The verdict counted the edges after the release, including the wake-up that follows it | The count is taken before the release |
| 82 | tests/faults | pgood_three_decisions.patch applied only with fuzz 2 and reference_check_unconnected.patch with fuzz 1 after the PGOOD change | The power-good block and the comment of the PGOOD gate changed under their context | Context refreshed; both apply with no fuzz and the three-decision fault is still caught |
| 83 | model/model_bench.tcl | In the CI run of 189f9c0 the model bench at ss_cold ran 1499 s as one job against 9112 s of bench CPU in all, so it set the wall time of the sign-off run | Failure 73 joined the 30 pF check to the 10 pF run to save the second fit | The 30 pF check is a job of its own (the row model_wake_load sets c_load = 30p) and fits again; at ff_hot the two jobs took 330 and 398 CPU-s, the fits 136 s of each (`signoff sim model --corner ff_hot`, same figures as the CI run of 8e017d1) |
| 84 | model/model_bench.tcl | The model took the reference window and the clock time-out of tt at every corner | One set of plusargs was written when the protections were added | The bench holds them for each corner from the design benches and prints them with the fits |
| 85 | benches | The CI run of 1eeea52 took 240 core-minutes of bench CPU and 41.7 minutes on 8 cores, against 200 and about 30 | The rows added since the CI run of 8e017d1 cost 541 s (vref_open 255 s, clock_stop 208 s, the clock monitor's planted fault 78 s), and the 30 pF jobs at ss_cold and ff_hot fit the core again, about 310 and 210 s; the model's four 10 pF transistor wake-ups (1635 s) repeat the sequence bench's wake-up, since the locked rows read them from two benches; and the jobs start in the order of the rows, so the model jobs start 13 minutes into the run, and the 30 pF job at ss_cold (1380 s) ends last | Not fixed: the longest job is 9.6 % of the bench CPU, within an eighth, but the total stays open in signoff/pending (ci_cpu). The levers left are a wake-up run that serves both benches, and fits that the 30 pF job need not repeat |
| 86 | model/milbo_model.sv | After a sleep with VDD up the model woke 19 to 25 % later than the transistors, and 32 % later on a re-enable 1 us after a disable from regulation at tt | The model had no state for the pump's pumped nodes, and its Rout was fitted to charging from an empty pump, so it gave the empty pump's wake-up whatever came before; the model bench compared only wake-ups from an empty pump | Each branch holds an inner level that follows VOUT with the time constant tau_b = k Rout_b C_b while it runs, 0 V at the disabled operating point and v_empty for an empty pump; a disable leaves at most v_disabled. The model bench fits them from charging runs from an empty pump, from rest and after a disable, and checks the wake-up from rest at every corner and the re-enable at tt (rows model_wake_rest and model_wake_again) |
| 87 | model/charge.sp | The drawn core charged the output to 1.92 V in 1288 ns from an empty pump and 1169 ns from rest at tt, where the macro took 1223 and 1115 ns from its reset release, which still leaves the rail and the phases to start (design runs) | The charging runs started with the phases running, PH2 high at the operating point, so the preset left each even node's capacitor about VDD of charge short of the macro's state, whose phases are parked while it is disabled or unpowered | The charging runs start with the phases parked and release them at 2 ns: 1167 and 1042 ns at tt. The model's wake-up from an empty pump moved from 7.3 % late to 0.1 % at tt (`signoff sim model`, this host) |
| 88 | model/model_bench.tcl | A wake-up from the pump nodes preset at rest and every other node at 0 V (uic) took as long as from an empty pump: 1.366 us at tt and 2.866 us at ss_cold, against 1.226 and 2.646 us from the operating point | With uic the header's gate and the park control start at 0 V, so the phases run for a few nanoseconds before EN's inverter parks them and disturb the preset charge | The wake-up from rest starts from the operating point of the disabled macro with the pump nodes preset |
| 89 | benches | The operating point of the disabled macro, and of the core with its phases parked, was not found at ss_cold (gmin and source stepping failed, NaN on every node) | At -20 C the pump's wells and nodes have no path to a supply but femtoampere junctions while the phases are parked | A 1 Tohm shunt on every node (`.option rshunt=1e12`, 1 pA at 1 V) in the model's charging runs and its wake-up from rest; with it the wake-up from rest at tt took the same 1.226 us as without |
| 90 | model/fit.tcl | With one time constant for the inner level, no level fitted the charging run after a disable at tt: the best, 0.59 V, missed it by 93 mV rms | After a disable the surplus charge sits in the nodes next to the output, which give it up within the first periods, much faster than the chain fills from VDD | A level above VOUT shares its charge with VOUT at once when its branch runs; the fit then misses by 27 mV rms at tt with a level of 0.49 V |
| 91 | model/milbo_model.sv | After a disable and a sleep long enough for the pump to reach rest the model woke in 2.240 us at ss_cold, 15.3 % sooner than the transistors from rest (2.646 us), while on a re-enable 1 us after a disable from regulation it was 4.1 % from them (2.336 us, README section 3.3) | The model held each inner level at v_disabled, fitted 1 us after a disable, for as long as EN stayed low, while the transistors' pump drains towards rest (section 3.4); no row compared the two | While DIS is high each level is held at or below v_disabled ln(t_rest/t)/ln(t_rest/t_disabled), with t_rest fitted to a drain run of the core (section 3.4); row model_wake_sleep holds the wake-up after a 1000 s sleep to the transistors' from rest at every corner. With the level held (fault model_level_held) the model bench gave 15.34 % at ss_cold and 10.25 % at tt on its own ngspice runs; with the fall, 3.25 and 0.46 % |
| 92 | model/model_bench.tcl | Not adopted: the law drawn through the levels fitted 1 us and 100 us after a disable put the pump at rest after 43 s at tt and 1.3e7 s at ss_cold, and the 100 us sleep cost about 115 CPU-s a job | The fitted level falls slowly over the first decades and faster near rest, so two early points extrapolate far past the drain's end; the charging run keeps its 1 ns step through the sleep | t_rest comes from the whole drain of the pumped nodes over 1 s, a run of about 2 CPU-s that takes steps of up to 50 ms (section 3.4) |

## 2 Runs of the plan's review

The review of the plan (doc/design_review.rst) asks for one run of each case
below. Unless stated otherwise the figure comes from the CI run of commit
0bdc980 on 2026-12-23 (section 3 of the README at that commit), with the drawn core extracted, read
from its run folders with the procedures of bench/measure.tcl or, for the
peaks, from the same waveform tables.

| Finding | Run | Figure |
|---|---|---|
| R1, R2 | powerdown at ff_hot, CLK running, from the disabled operating point | VDD pin 64.4 nA, switched rail 4.3 nA, the bench's buffers 5189 nA outside the macro; limit 500 nA |
| R3 | sequence at ff_cold, envelope of every pump node and pumping capacitor at 1 ns with the step capped at 50 ps | vstress_max_v 3.001 V at 1.04 us, near the end of wake-up; limit 3.3 V |
| R4 | bench/cell.sp at all four corners, run by hand during design | drop at 2.5 uA: 0.618 V (tt), 0.730 V (ss_cold), 0.607 V (ff_cold), 0.457 V (ff_hot); README, section 3 |
| R6 | sequence at tt, output transfer | doc/transfer_tt.png: reg9 rises with PH1 at 4.507 us and VOUT steps up within that PH1 phase |
| R7 | sequence at ff_hot, wake-up peak | PGOOD at 1.026 us (0.825 us after EN); VOUT peaks at 1.9972 V within 1 us after PGOOD, inside the 1.88 to 2.12 V band |
| R8 | regulate at every corner, window from 0.2 us after PGOOD | PGOOD 0.11 to 0.19 us into the run, windows of 0.51 to 0.59 us, means 1.9622 to 2.0007 V over 32 samples |
| R9 | pump_load at ss_cold, from its free-running state | vo_loaded_v 3.874 V, still rising 4.8 mV over the last 2 us (vo_settle_mv) |

## 3 Estimates

### 3.1 Leakage of the transfer cells' n-wells

The n-well of each transfer cell forms a junction to the substrate that the
schematic leaves out (signoff/pending, well_diode). Its reverse current at
105 C is estimated here from the kit's junction data. The kit models no plain
n-well diode; its ddnwpsub (deep n-well to substrate, libs.tech/ngspice/models
/diodes.lib) is the nearest, and its terms are used as a stand-in.

The estimate uses the following terms.

| Term | Value |
|---|---|
| Saturation current, area (dsub_mod is) | 4.05e-18 A/um2 at 27 C |
| Saturation current, perimeter (dsubedge0_mod jsw) | 17.3e-18 A/um at 27 C |
| Emission coefficient n, xti | 1.01, 2.11 |
| Scaling from 27 C to 105 C, (T/Tnom)^(xti/n) exp(Eg/(n k) (1/Tnom - 1/T)) with Eg 1.11 eV | about 1.0e4 |
| Well of one cell, as drawn by layout/milbo_pump_core.tcl | 8.54 x 6.24 um: 53 um2, 29.6 um of edge |
| Cells | 20 (two branches of 10) |

Area: 20 x 53 um2 x 4.05e-18 A/um2 x 1.0e4 = 0.04 nA. Edge: 20 x 29.6 um x
17.3e-18 A/um x 1.0e4 = 0.10 nA. The wells sit near VDD while disabled, so
about 0.15 nA in all reaches the supply at ff_hot, within the 20 nA that the
plan's power-down budget gives the pump, divider and discharge switch. Magic's
extraction gives each well only its wiring capacitance (33 aF to VSS for the
first cell), not the junction, so the junction's capacitance and its forward
current at enable (section 3.2) are not simulated.

### 3.2 Forward bias of the n-wells at enable

A discharged chain meets the first falling phase edges before the first cell
refills it, so the lowest pump node falls below VSS in the first cycles after
enable (failure 49). The well of a transfer cell follows the higher of the
cell's two nodes, and two neighbouring nodes sit on opposite phases, so the
wells fall much less than the nodes. The first 0.8 us of bench/sequence.sp
were run through `signoff sim` at each corner, with the extracted core, and
gave the following minima from enable.

| Corner | Lowest pump node | Lowest n-well |
|---|---|---|
| tt | -0.31 V | -0.17 V |
| ss_cold | -0.12 V | -0.03 V |
| ff_cold | -0.55 V | -0.22 V |
| ff_hot | -0.54 V | -0.18 V |

With the terms of section 3.1 (7.3e-16 A a well at 27 C, n 1.01), a well at
-0.3 V passes at most about 70 nA at 105 C and 0.1 nA at 27 C; the stand-in's
high-injection knee holds it lower. Over the 0.15 us of the dip that is about
10 fC a well at most, against about 0.7 pC that a regulation node moves each
cycle. The row well_floor holds the lowest well above -0.3 V at every corner
over the whole sequence bench (figure vwell_min_v).

The junction's capacitance is still not simulated (signoff/pending,
well_diode). By the stand-in's capacitance terms (70 aF/um2 of area and
471 aF/um of edge at zero bias) it is about 18 fF a well, against 0.68 pF of
pumping capacitance on a regulation node and 3.4 pF on a boost node.

### 3.3 An empty pump filling to rest while disabled

After VDD rises the pump's nodes start empty, and with the macro disabled the
chain of transfer cells fills them from VDD by leakage towards the rest
staircase, node k at VDD (1 - k/10). The design bench bench/pump_fill.sp
holds the drawn core disabled from an empty pump and gives the last node of
each branch as a share of its rest voltage (`signoff sim
bench/milbo_design.toml pump_fill --corner tt,ff_hot`, run on 2026-12-25 on
the netlists of commit 8b6ea44).

| Corner | Regulation branch at 1 ms | at 1 s | Boost branch at 1 ms | at 1 s |
|---|---|---|---|---|
| tt | 0 % | 99.8 % | 0 % | 101.6 % |
| ff_hot | 99.8 % | 99.8 % | 83.9 % | 100.0 % |

At ss_cold and ff_cold the cells leak femtoamperes, below the picoampere that
ngspice's gmin adds across each junction, so the run gave shares from 76 to
116 % at 100 s depending on the step limit at ss_cold and stopped with
"timestep too small" at 33 ms at ff_cold. Both branches were still empty at
1 s at ss_cold (0 %) in both runs. The model holds an empty pump's level while disabled, and the
datasheet (section 11) gives the rule for its start state.

### 3.4 A disabled pump draining to rest

After a disable the discharge switch holds VOUT at 0 V and the transfer cells
drain the pumped nodes towards it, first at once and then as a chain of
diodes in weak inversion, whose current falls tenfold for each fixed drop, so
that the drop grows with the logarithm of the time. Nodes next to VDD fill
from it meanwhile, and the pump ends at rest, node k at VDD (1 - k/10). The
model bench's drain run (model/drain.sp) holds the core disabled for 1 s from
the regulation preset with CLK low and gives the pumped nodes' summed
distance from rest as a share of that 1 us after the disable. Its figures in
the CI run of 31508f8 follow, with the time t_rest at which the model's level
reaches rest: the longest for which v_disabled ln(t_rest/t)/ln(t_rest/1 us)
stays at or below the share at every sample, three a decade from 1 us.

| Corner | 10 us | 100 us | 1 ms | 10 ms | 0.1 s | 1 s | t_rest |
|---|---|---|---|---|---|---|---|
| tt | 86.7 % | 69.6 % | 49.6 % | 24.2 % | 2.3 % | 0.0 % | 0.109 s |
| ss_cold | 96.3 % | 90.5 % | 81.1 % | 67.1 % | 49.9 % | 33.9 % | 1198 s |
| ff_cold | 89.6 % | 75.9 % | 59.8 % | 41.9 % | 13.8 % | 0.6 % | 0.599 s |
| ff_hot | 63.4 % | 17.8 % | 0.3 % | 0.0 % | 0.0 % | 0.0 % | 260 us |

Over the run the model's level thus falls at least as fast as the pump's
distance from rest, the side on which the model wakes no sooner than the
pump's state allows. At ss_cold the law reaches rest at 1198 s by
extrapolation; the bench does not run the drain past 1 s, where the cells'
currents near rest fall towards the picoampere of gmin (section 3.3). In the
first attempt of failure 92 a level fitted to a charging run 100 us after
the disable fell from v_disabled by 26 % at tt and 15 % at ss_cold, where the
share fell by 30 and 10 %, so there the share stands for the level within
5 points. The transistors' wake-up after a sleep between 1 us and t_rest is
not simulated.

## 4 Stage count

The stage count was chosen again before the core was drawn, with the wake-up
row at ss_cold as the bound. pump_load was run at ss_cold through `signoff
sim` for N = 7, 9, 11 and 13 pumped nodes on the branch schematic of commit
34569e6 (both branches, real clock generators, the 20 pF output, the 2 uA
sink and the divider), in private copies that differed only in N. Its output
crosses 1.92 V (the power-good trip) from a discharged start, which tracks
the wake-up of the macro, and settles to the free-running output.

| N | Crossing 1.92 V | Free-running output | Last nodes' peak |
|---|---|---|---|
| 7 | 3.13 us | 3.026 V | 3.97 V |
| 9 | 2.97 us | 3.697 V | 4.64 V |
| 11 | 2.99 us | 4.311 V | 5.24 V |
| 13 | 3.09 us | 4.851 V | 5.78 V |

The crossing is fastest near N = 9 to 11, because each stage
above the need adds output resistance (N/fC) faster than it adds open-circuit
voltage. N = 9 was chosen: it wakes fastest, keeps 1.54 times the headroom
row at ss_cold, and needs 10 cells a branch in place of 14. The input current
of a Dickson pump is (N+1) times its output current, so the chain's floor at
tt falls by about 10 uA, and the open-loop output with VREF lost (R12) falls
with the stage count.

The sequence bench was then run at tt, ss_cold and ff_cold with N = 9 (the
pump core schematic, without wiring estimates) through `signoff sim`. The
table gives the trade against the CI run of 53e1293 with N = 13.

| Figure | N = 13 (CI run of 53e1293) | N = 9, private runs | N = 9 (CI run of 0bdc980) |
|---|---|---|---|
| Wake-up at ss_cold | 3.166 us | 2.766 us | 2.886 us |
| Wake-up at tt | 1.446 us | 1.286 us | 1.366 us |
| IDD in regulation at tt | 89.6 uA | 76.4 uA | 81.0 uA |
| Efficiency at tt | 3.69 % | 4.32 % | 4.08 % |
| Largest node or capacitor voltage, ff_cold | 2.979 V | 3.016 V | 3.001 V |
| Largest node or capacitor voltage, ss_cold | 2.977 V | 3.047 V | 2.933 V |
| Unit capacitors in the two branches | 168 | 120 | 120 |

The CI run simulates the extracted core and the divider of failure 37; the
private runs had the core's schematic and the previous divider.

The stress rises by up to 70 mV because each of fewer stages carries more of
the step, and stays 0.25 V inside the 3.3 V rating.

## 5 Crossings

`make crossings` (scripts/crossings.sh) runs the shortest bench of each block
once at the four crossings of bench/milbo_design.toml: ss at 1.08 V and
105 C (ss_hot), ff at 1.08 V and 105 C (ff_hot_low), ss transistors with cap
wcs and res bcs at 1.08 V and -20 C (ss_passive_fast), and ff transistors with
cap bcs and res wcs at 1.32 V and -20 C (ff_passive_slow). The runs below were
made on 2026-12-23 on the netlists of commit 0bdc980, in copies of the
project through `signoff sim`. The design configuration simulates the pump
core's schematic, and regulate there runs without mismatch samples.

| Bench and figure | ss_hot | ff_hot_low | ss_passive_fast | ff_passive_slow |
|---|---|---|---|---|
| cell: drop at 2.5 uA | 0.578 V | 0.458 V | 0.730 V | 0.607 V |
| clkgen: smallest non-overlap gap | 0.98 ns | 0.79 ns | 0.80 ns | 0.58 ns |
| clkgen: disabled current, drive 1 and drive 5 | 1.2 and 3.5 nA | 6.9 and 20.8 nA | 0.0 and 0.0 nA | 0.0 and 0.0 nA |
| comparator: regulation and power-good thresholds | 1.9847 and 1.9177 V | 1.9856 and 1.9186 V | 1.9856 and 1.9196 V | 1.9876 and 1.9216 V |
| comparator: decision time, supply current | 2.46 ns, 19.2 uA | 1.74 ns, 24.7 uA | 2.05 ns, 16.3 uA | 0.98 ns, 23.6 uA |
| tap_ramp: largest tap error, and its part caused by the ramp | 2.8 and 2.6 mV | 3.2 and 2.1 mV | 1.2 and 1.2 mV | 3.7 and 0.5 mV |
| core_headroom: free-running core output | 4.450 V | 5.059 V | 3.617 V | 5.994 V |
| regulate: mean output, PGOOD after the start | 1.9849 V, 0.126 us | 1.9882 V, 0.126 us | 1.9780 V, 0.166 us | 1.9935 V, 0.106 us |

Every block works at every crossing and every figure meets the row that it
feeds: the regulate means lie inside 1.88 to 2.12 V, core_headroom is above
2.4 V, and the smallest gap, 0.58 ns at ff_passive_slow, is 0.02 ns below the
smallest at the four corners. No crossing needed a row of its own.

## 6 Protections

Three small blocks on the switched rail hold the sequencer in reset and PGOOD
low through one NOR4 gate on VDD: a power-on detector, a reference check and a
clock monitor. The figures below are from the blocks' design benches in
bench/milbo_design.toml, run once at each corner and crossing with
`signoff sim` while designing, and from the deck bench/flop_supply.sp.

### 6.1 Working supply of the sequencer's flip-flop

The synthesised sequencer uses sg13g2_dfrbpq_1. bench/flop_supply.sp runs it
as a divide-by-two at 50 MHz, with clock and reset through sg13g2_buf_1, at
supplies from 0.35 to 0.65 V in 10 mV steps. The lowest working supply is
listed below.

| Corner | Lowest working supply | First failing supply | Clock to Q at the limit |
|---|---|---|---|
| ss_cold | 0.59 V | 0.58 V | 9.7 ns |
| tt | 0.49 V | 0.48 V | 9.0 ns |

The asynchronous reset holds Q low down to 0.35 V at both corners. The row
vdd_ramp_release therefore bars release below 0.59 V at ss_cold.

### 6.2 Power-on detector

A thick-oxide NMOS (1/6 um) with its gate on VDDS sinks the current of a
2.6 Mohm rhigh chain from VDD, so its trip is a VDDS level and does not follow
VDD. The chain's resistance falls where the NMOS threshold falls, and the two
largely cancel. A PMOS that shorts part of the chain while RAIL_LOW is high
gives hysteresis. The trips on a 2 us ramp of VDD and VDDS together are given
below (bench/power_on.sp).

| Corner | Trip | Release | Current, EN high | Leakage, EN low |
|---|---|---|---|---|
| tt | 0.809 V | 0.656 V | 0.45 uA | 0.8 nA |
| ss_cold | 0.877 V | 0.690 V | 0.29 uA | 0.1 nA |
| ff_cold | 0.797 V | 0.655 V | 0.60 uA | 3.1 nA |
| ff_hot | 0.731 V | 0.602 V | 0.87 uA | 9.8 nA |
| ss_hot | 0.798 V | 0.645 V | 0.39 uA | 0.2 nA |
| ff_hot_low | 0.723 V | 0.611 V | 0.74 uA | 4.7 nA |
| ss_passive_fast | 0.914 V | 0.776 V | 0.47 uA | 0.1 nA |
| ff_passive_slow | 0.765 V | 0.577 V | 0.36 uA | 3.1 nA |

Most of the 110 to 190 mV between trip and release on a 2 us ramp is the
chain's RC lag; on a 20 us ramp it is 31 to 41 mV. The lowest trip, 0.72 V, is
130 mV above the flip-flop's 0.59 V, and the highest, 0.914 V, stays below the
1.05 V that VDDS reaches at 1.08 V.

### 6.3 Reference check

An inverter with a weak long thin-oxide pull-down detects VREF present, and an
inverter with a strong thin-oxide pull-up and a weak long thick-oxide
pull-down detects VREF high. The thresholds, each the mean of the rising and
falling crossing in a 0.275 V/us sweep, are listed below
(bench/reference_check.sp).

| Corner | Presence | High |
|---|---|---|
| tt | 0.346 V | 0.876 V |
| ss_cold | 0.307 V | 0.740 V |
| ff_cold | 0.384 V | 0.981 V |
| ff_hot | 0.389 V | 1.061 V |
| ss_hot | 0.311 V | 0.802 V |
| ff_hot_low | 0.293 V | 0.859 V |
| ss_passive_fast | 0.307 V | 0.740 V |
| ff_passive_slow | 0.384 V | 0.981 V |

The high threshold sits a nearly fixed step below VDDS, so it spans 0.74 to
1.06 V over the corners. VREF stepped to VDD sets REF_BAD within 10 ns at every
corner, and VREF arriving clears it within 5 ns.

An open pin must fall faster than VOUT can follow, or the loop tracks it out
of the band with PGOOD high (failure 76). VOUT, with about 20 pF, falls at
most about 0.75 V/us at 15 uA, and the over-voltage trip falls at 3.43 times
the pin's rate, so the pin must fall faster than about 0.25 V/us. A 270 kohm
rhigh in series with a long thin-oxide NMOS (0.15/6 um) gated by VDDS sinks the
pin. The resistor's negative temperature coefficient and the NMOS's loss of
mobility when hot partly cancel, so the current spreads 1.6 times over the
corners, against 2.2 to 2.8 times for either device alone in DC sweeps. The
sink is off while disabled and has no path from VDD. The bench loads the pin
with the three comparator inputs (about 3.4 pF in all) and releases the
source through a thick-oxide NMOS. The figures below are from those runs,
one at each corner.

| Corner | Pin current at 0.6 V | Fall rate | Release to reset | Pin current of the check alone, disabled | Current from VDDS |
|---|---|---|---|---|---|
| tt | 1.31 uA | 0.384 V/us | 702 ns | 70 pA | 21.8 nA |
| ss_cold | 1.04 uA | 0.334 V/us | 1051 ns | 7 pA | 0.9 nA |
| ff_cold | 1.65 uA | 0.435 V/us | 473 ns | 147 pA | 91.8 nA |
| ff_hot | 1.63 uA | 0.443 V/us | 479 ns | 4.0 nA | 285.7 nA |

The pin current drops 1.0 to 1.7 mV across the 1 kohm source of the benches,
which lowers VOUT by 3.4 to 5.6 mV. ss_cold has the weakest sink, so the rows
vref_open and vref_open_reset run there. Design runs of bench/vref_open.sp
before the qualified over-voltage flag (section 6.5) gave the figures below,
with 10 pF at VOUT.

| Corner, load | Release to PGOOD low | VOUT at PGOOD's fall | Release to reset | Lowest VOUT before reset | PGOOD high out of band |
|---|---|---|---|---|---|
| ss_cold, 2 uA | 83.0 ns | 1.972 V | 1155 ns | 1.848 V | 0 ns |
| tt, 2 uA | 62.1 ns | 1.978 V | 772 ns | 1.894 V | 0 ns |
| ff_hot, 2 uA | 41.9 ns | 1.992 V | 528 ns | 1.930 V | 0 ns |
| tt, 15 uA | 122.1 ns | 1.905 V | 770 ns | 1.435 V | 0 ns |

VOUT falls below the band only after PGOOD has fallen, while the pump is
stopped. At 15 uA and tt one more period before PGOOD falls leaves VOUT at
1.890 V, 10 mV above the band's bottom, so 15 uA is the heaviest load at
which an open pin is flagged in band.

### 6.4 Clock monitor

With CLK stopped the comparators stop deciding, so PGOOD holds its state
until the clock monitor acts while the load discharges VOUT. The detect time
must be shorter than the time VOUT takes from its lowest regulation level,
about 1.965 V, to 1.88 V at the heaviest load the datasheet allows: about
110 ns at 15 uA and 160 ns at 10 uA. The first monitor, a weak thick-oxide
source on each ramp, took 152 to 476 ns, and at 15 uA and tt PGOOD stayed
high for 94 ns with VOUT down to 1.812 V.

Each of two 2 x 2 um cap_cmim ramps is charged while CLK holds one level and
emptied by the other. A long thin-oxide PMOS (0.15/48 um, gate on VSS)
charges ramp_low. A PMOS copy feeds a 0.5/4 um NMOS diode, and a 0.5/6.5 um
NMOS mirror discharges ramp_high, so both ramps follow the same PMOS current
(failure 79). An inverter on VDDS senses each ramp, and a NAND2 sets
CLOCK_MISSING. The detect time, from the last edge at the CLK pin to
CLOCK_MISSING high, the release after the first edge back, the current with
CLK running and the lowest 50 % clock that never trips the monitor are listed
below (bench/clock_monitor.sp, one run at each corner).

| Corner | CLK stopped high | CLK stopped low | Release | Current, CLK running | Lowest quiet clock |
|---|---|---|---|---|---|
| tt | 76.6 ns | 78.6 ns | 0.4 ns | 0.328 uA | 6.5 MHz |
| ss_cold | 84.2 ns | 88.4 ns | 0.6 ns | 0.242 uA | 5.9 MHz |
| ff_cold | 57.1 ns | 55.6 ns | 0.3 ns | 0.559 uA | 9.0 MHz |
| ff_hot | 87.6 ns | 81.6 ns | 0.3 ns | 0.425 uA | 6.1 MHz |

The lowest quiet clock is one over twice the shorter detect time, since each
phase empties its ramp completely; no slow-clock run checks it. The shortest
detect time, 55.6 ns at ff_cold, is 2.8 periods of the 50 MHz clock. The first
monitor drew 0.172 uA at tt, so the new one adds 0.156 uA. Disabled, it leaks
0.02 to 0.10 nA.

Design runs of bench/clock_stop.sp, from the regulation preset with CLK
stopped low at the pin, before the qualified over-voltage flag, gave the
figures below. The lowest VOUT comes after PGOOD has fallen, while reset holds
the pump.

| Corner, load | Detect | VOUT at PGOOD's fall | PGOOD back after CLK returns | Lowest VOUT | PGOOD high out of band |
|---|---|---|---|---|---|
| ss_cold, 10 uA | 102.3 ns | 1.909 V | 561 ns | 1.799 V | 0 ns |
| tt, 15 uA | 81.8 ns | 1.918 V | 241 ns | 1.748 V | 0 ns |
| ff_hot, 15 uA | 81.9 ns | 1.920 V | not recorded | 1.755 V | 0 ns |

A ramp capacitor about ten times too large (tests/faults/clock_monitor_cap_tenfold.patch)
left PGOOD high out of band for 120.9 ns at ss_cold.

### 6.5 Over-voltage stop

The pump nodes reach 3.3 V at ff_cold with VOUT near 2.3 V, and VOUT in
regulation peaks near 2.02 V (ff_hot, highest mismatch sample), so a stop
must act between about 2.05 and 2.3 V, and PGOOD must fall before VOUT passes
the band's top at 2.12 V. That window is the crux of the stop.

A threshold from device thresholds alone, a divided VOUT against an NMOS
threshold or a diode stack, spreads by 0.1 to 0.15 V of threshold over the
corners, which is 0.3 to 0.5 V at VOUT, twice the window. A VOUT threshold
against a fraction of VDD moves by 20 % over 1.08 to 1.32 V. Neither fits.
The stop therefore has two parts:

- VREF itself is checked against device thresholds (section 6.3): above the
  high threshold, 0.74 to 1.06 V, or below the presence threshold, the
  sequencer is held in reset and the pump stops within one clock phase.
- With VREF in its window, a third comparator, the same StrongARM cell as the
  other two, decides the divider's 28/96 tap against VREF on the same clock.
  Its trip is 0.6 V x 96/28 = 2.057 V. A ratio of the one string moves with
  no corner, so its spread is that of mismatch: the pair's 2.0 mV sigma at the
  tap is 6.9 mV at VOUT, 28 mV at four sigma, and the resistor units add 8 mV
  at four sigma (milbo_divider), 29 mV together. The trip then lies between
  2.028 and 2.086 V at four sigma: above the highest regulation peak, about
  2.016 V, and at least 34 mV under the band's top. A high decision stops
  both branches at once, as a high regulation decision does (an OR2 ahead of
  the sequencer's regulation input).

PGOOD follows the decision through the sequencer, which qualifies it. A high
decision sets a flag (the flip-flop `over`), which the next high regulation
decision taken with the over-voltage decision low clears. PGOOD falls on a
high over-voltage decision while the flag is set, which is the second such
decision in a row at the earliest, and rises again only after four decisions
in a row with power good high and the flag clear. The first design took PGOOD
low at once on every high decision through the PGOOD gate, so one decision
took it low with VOUT in band, and with the regulation decision tied low at
tt VOUT rode the trip at 2.052 to 2.068 V while PGOOD toggled 22 times in
1 us. A flag cleared by good decisions alone still toggled (failure 80).
With the regulation input of the sequencer on VSS (a design run of the
regulate deck at tt, 1.2 us from the preset) the over-voltage decision rose
at 107.8 and 147.1 ns, PGOOD fell once at 155.9 ns with VOUT at 2.0615 V and
stayed low, and VOUT stayed at 2.052 to 2.068 V after 0.2 us with 12 high
decisions. The logic bench's cases (bench/logic_tb.sv) give the same
for the model's three pumps: one PGOOD edge with 67, 45 and 28 high
decisions in the stuck-low case. The overdrive bench at ss_cold, 15 uA
driven into VOUT, now gives the over-voltage decision at 2.0607 V and PGOOD's
fall at 2.078 V, one period later, with no time high above the band.

The margin between the highest regulation peak and the over-voltage trip
comes from a design run of regulate at ff_cold and ff_hot over 32 mismatch
samples each (`signoff sim signoff/milbo.toml regulate --corner
ff_cold,ff_hot --samples 32`, on the netlists of commit 07071d6, 2026-12-25,
125.8 CPU-minutes in 26.1 minutes with five workers). No sample took a high over-voltage decision
(over_decisions 0 in all 64). The peak VOUT of each sample's 0.41 us window,
which carries the regulation comparator's offset and the divider's, is
listed below.

| Corner | Peak VOUT, mean of the samples | Sigma | Highest sample | Mean VOUT, mean and sigma |
|---|---|---|---|---|
| ff_cold | 1.9997 V | 5.1 mV | 2.0100 V | 1.9879 V, 6.4 mV |
| ff_hot | 2.0047 V | 5.0 mV | 2.0141 V | 1.9893 V, 6.1 mV |

The over-voltage trip is 2.057 V with VREF at 0.6 V, with a sigma at VOUT of
about 7.2 mV: 6.9 mV from the comparator pair and 2 mV from the divider's
units. The gap from the mean peak to the trip, 52.3 mV at ff_hot and 57.3 mV
at ff_cold, is then 5.9 and 6.5 sigma of the two spreads together (8.8 mV).
Taking the regulation comparator's spread at its computed 6.9 mV in place of
the 5.0 mV measured (9.8 mV together), the gap is 5.3 sigma at ff_hot. The
highest sample, 2.0141 V, lies 14 mV under the trip's four-sigma low end of
2.028 V. One high decision in regulation would still leave PGOOD high; the
second in a row takes it low.

The comparator covers a regulation comparator that never decides high, and a
divider fault that lifts the taps. It does not cover a divider fault that
pulls every tap low (the top resistor open, or a tap shorted to VSS): all
three comparators then read low and the pump runs open loop. It does not
cover a VREF inside the reference check's window but off 0.6 V either: every
trip scales with VREF, so regulation and PGOOD then sit off the band (section
6.6). The datasheet states both as limitations.

The third comparator moved other figures in the CI runs of 8843a4a and
8e017d1 against that of f0581f4, all rows still met. The supply current in regulation at tt
rose from 87.9 to 103.5 uA, about 10 uA of it the comparator's own clocked
charge (its kickback dummies and latch), so efficiency at tt fell from 3.76 to
3.18 %. The sequence bench's mean fell by 4.5 mV at tt, ss_cold and ff_hot,
and at ff_cold the wake-up ended higher, VOUT peaking at 2.013 V against
1.995 V within 1 us of PGOOD, which raised the ripple over the window to
40.1 mV and the oxide stress to 3.087 V (3.3 V limit). A design run of
sequence at ff_cold with the taps saved showed the regulation and
over-voltage taps 3.2 mV above their resistive share of VOUT in regulation.
Its cause was not found; the over-voltage tap's compensation PMOS was sized
from the other two taps, not on the extracted netlist, and bench/tap_ramp.sp
has not yet been rerun with three taps.

Design runs of the overdrive bench (`signoff sim overdrive --corner ss_cold`),
15 uA driven into VOUT from 50 ns, with the first, unqualified design: the
over-voltage decision and PGOOD's fall at VOUT 2.0607 and 2.0608 V, no time
with PGOOD high above the band. With the
tap moved two units low (tests/faults/over_voltage_tap_low.patch, trip near
2.215 V) PGOOD stayed high above the band for 86 ns.

### 6.6 VREF off 0.6 V inside the reference window

The regulation, power-good and over-voltage taps sit at 29, 30 and 28 of the
divider's 96 units, so the three trips are 3.310, 3.200 and 3.429 times VREF:
1.986, 1.920 and 2.057 V at 0.6 V. A VREF inside the reference check's window
(section 6.3) but off 0.6 V moves all three with it. PGOOD high then means
VOUT above 3.200 VREF and, from the second high over-voltage decision on,
below 3.429 VREF. Before mismatch that lies inside 1.88 to 2.12 V only for
VREF from 1.88/3.200 = 0.5875 V to 2.12/3.429 = 0.6183 V. At four sigma the
power-good trip lies 27 mV lower (6.7 mV sigma at VOUT) and the over-voltage
trip 29 mV higher (section 6.5), which narrows the range to
(1.88 + 0.027)/3.200 = 0.596 V up to (2.12 - 0.029)/3.429 = 0.609 V. The
datasheet's VREF rule is that range (section 10 of the datasheet).

Design runs of vref_window (bench/milbo_design.toml, the vref_fault deck
with the step's level and the run's end as parameters) at ff_cold, the
stress corner, start from the regulation preset with 10 pF and 2 uA at VOUT,
step VREF from 0.6 V at 0.1 us and end at 2 us (`signoff sim
bench/milbo_design.toml vref_window --corner ff_cold --at
vref_step=0.58,0.625,0.64,0.70,0.80,0.95 --at fault_end=2u`, on the netlists
of commit 07071d6 with the drawn core extracted, 2026-12-25, 48.3
CPU-minutes). VREF is read at the pin, after the 1 kohm source and the pin's
sink.

| VREF at the pin | VOUT at 2 us | Highest VOUT | Largest node or capacitor voltage | PGOOD at 2 us | PGOOD high out of band |
|---|---|---|---|---|---|
| 0.578 V | 1.9216 V | 2.0012 V | 2.911 V | high | 0 ns |
| 0.623 V | 2.0695 V | 2.0793 V | 3.002 V | high | 0 ns |
| 0.638 V | 2.1153 V | 2.1291 V | 3.136 V | high | 543 ns |
| 0.698 V | 2.3160 V | 2.3261 V | 3.278 V | high | 1782 ns |
| 0.798 V | 2.6435 V | 2.6539 V | 3.666 V | high | 1516 ns |
| 0.947 V | 3.1417 V | 3.1505 V | 4.142 V | high | 1156 ns |

VOUT settles at 3.31 VREF as the ratio says, and PGOOD never falls for good
while the pump holds it there. At 0.638 V VOUT peaks 9 mV above the band on
the way up and PGOOD stays high through it. At 0.798 and 0.947 V PGOOD falls
while VOUT climbs through the scaled power-good trip and rises again once it
is past, so its time out of band is shorter than at 0.698 V. The pump nodes
pass 3.3 V between 0.70 and 0.80 V of VREF, about 0.70 V on the line between
the two runs. At 0.58 V VOUT sits 42 mV above the band's bottom and PGOOD is
true. Only a reference of the macro's own would catch these cases
(signoff/pending, reference_monitor).
