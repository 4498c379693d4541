=====================
Milbo design review
=====================

1 Scope
=======

The plan of the macro was reviewed against the specification before circuit
work, by working concrete cases through it: headroom, range, stability and
start-up at the worst corner, the sequences of the logic and the CPU time of
the longest run. A second review of the plan added the cases S1 to S3, and the
review of the first circuit the cases C1 to C7, the review of the
signed-off macro the cases E1 to E9, and the review of the protections the
cases F1 to F8. That review's cases F9 to F13 bear on the efficiency part of
the design, which takes them up; none of them is closed here. W1 and W2 were
found later, in the model's wake-up after a sleep. Each finding
below gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. The figures of those runs are in
section 3 of the README and in doc/notes.md.

2 Findings
==========

The table lists every finding that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A clock-gate cell on the running clock draws 0.7 uA at ff_hot with EN
       low, against the 500 nA power-down limit.
     - high
     - A static NAND2 at the CLK pin stops the clock ahead of every other gate.
     - powerdown at ff_hot (row idd_power_down).
   * - R2
     - Thin-oxide logic and drivers leak tens of nA each at 105 C.
     - high
     - Thick-oxide final stages; sequencer, non-overlap logic, predrivers and
       comparators on a rail behind a thick-oxide header, clamped to VSS while
       disabled; PGOOD and DIS from always-on gates.
     - powerdown at ff_hot, printing the VDD pin and the switched rail.
   * - R3
     - The last pump node peaks near 3.1 V at ff_cold, above the plan's
       budget; L 0.45 um is outside the 3.3 V rating.
     - high
     - Cells and selectors at L 0.5 um, discharge switch at L 0.6 um, twice the
       units on the last node, stress figure including the PH1-edge peaks.
     - sequence at ff_cold (row oxide_stress, figure vstress_max_v).
   * - R4
     - With 11 stages the headroom row fails at a 0.79 V cell drop at ss_cold.
     - high
     - Cell width chosen from the cell bench before N was frozen; the
       simulated drop is 0.73 V at 2.5 uA, so 9 pumped nodes keep 3.7 V at
       ss_cold (C7).
     - bench/cell.sp at all four corners; pump_load at ss_cold (row headroom).
   * - R5
     - A Thevenin model fitted in steady state wakes about twice as fast as
       the transistors.
     - high
     - Vopen from the free-running branch, Rout from the branch charging the
       load from a discharged state.
     - model bench (model/model_bench.tcl) at all four corners in CI, row
       model_wake; tests/fit.test for the fit.
   * - R6
     - N cells give N-1 pumped nodes, so the output transfer falls in the idle
       phase.
     - medium
     - N = 9 pumped nodes and 10 cells, odd nodes on PH1.
     - sequence at tt, output transfer plotted in doc/transfer_tt.png.
   * - R7
     - A registered decision adds a period of latency and one boost step at
       the end of a fast wake-up.
     - medium
     - Comparator latches reach the clock-gate enables through gates only.
     - sequence at ff_hot, wake-up peak of VOUT.
   * - R8
     - A fixed regulation window averages the end of a slow wake-up.
     - medium
     - The window opens 0.2 us after PGOOD rises and runs to the end of the
       run, at least 0.4 us; no value without PGOOD.
     - regulate at every corner in CI; tests/measure.test.
   * - R9
     - A short pump_load reads the output before it has settled.
     - medium
     - 25 us run, mean of the last 1 us, settling figure over the last 2 us.
     - pump_load at ss_cold.
   * - R10
     - The plan's CI time left out several runs.
     - medium
     - Recounted budget; bench times printed by CI.
     - CI log, bench run times.
   * - R11
     - A stopped clock leaves PGOOD asserted while VOUT decays.
     - medium
     - A clock monitor (ip/milbo_clock_monitor.spice) holds the sequencer
       in reset and PGOOD low once CLK has had no edge for 130 to 560 ns,
       stopped high or low, and releases it within 2 ns of the first edge
       back.
     - The logic bench's clock_stop case in CI (PGOOD low within 1 us, back
       in regulation when CLK returns); the design bench clock_stop at tt
       (CLK stopped for 0.5 us in regulation), run once before CI.
   * - R12
     - A floating or wrong VREF runs the pump open loop towards 7 to 10 V.
     - medium
     - An open VREF pin is pulled to VSS and reads as missing, and VREF above
       the reference check's high threshold resets the sequencer; a VREF
       between 0.64 V and that threshold is a datasheet rule; an
       over-voltage comparator stops a loop whose regulation comparator
       fails (E7).
     - vref_fault and overdrive in CI; the model bench runs the model with VREF
       at 1.2 V, above its window, and prints vout_vref_high_v (0 V, held in
       reset).
   * - S1
     - No run of the whole macro uses the extracted pump core, so the binding
       rows could pass on the schematic alone while layout parasitics lower
       the transfer ratio.
     - high
     - The core is drawn (layout/milbo_pump_core.tcl), DRC-clean and
       LVS-matched in signoff/milbo_core.toml, and every macro bench
       simulates its extraction with the schematic clock generators,
       comparators and divider.
     - sequence, regulate, powerdown and pump_load at their corners in CI,
       with the extracted core.
   * - S2
     - Final driver stages fed from a collapsed rail can park both phases
       high and then take a pump node and its n-well below VSS on wake-up.
     - high
     - The final stages are thick-oxide NOR2 gates of a park signal and the
       predriver, so both phases park low, and they stay parked until VDDS is
       up; the switched rail is clamped to VSS. The n-well to substrate
       junction of the cell is not in the schematic yet (signoff/pending,
       well_diode).
     - bench/clkgen.sp with the phases parked; sequence at every corner
       prints the lowest pump node (vnode_min_v, -0.19 to -0.55 V about
       0.15 us after enable) and the lowest n-well (vwell_min_v), which the
       row well_floor holds above -0.3 V (doc/notes.md, section 3.2).
   * - S3
     - The mismatch samples of a 4.5 us regulate bench from a discharged
       output are too long for CI, and too short for a slow wake-up.
     - medium
     - Superseded by C5: regulate starts from a preset state near the end of
       wake-up, and the sign-off command draws the samples at the row's four
       corners.
     - regulate, 8 samples at each of the four corners, in CI.
   * - C1
     - Whole-macro runs stop with "timestep too small" after a Newton
       divergence at a latch decision, or while VDDS ramps through about
       0.67 V with the flip-flops already out of reset.
     - high
     - Every macro bench caps its internal step at 50 ps (0.1 ns still
       stopped sequence at ff_cold); a rail detector near 0.9 V holds reset
       and the sequencer clock until VDDS is up (doc/notes.md, failures 24
       and 25).
     - sequence at every corner in CI; CPU of each bench in the README.
   * - C2
     - The powerdown figure included the bench's clock buffer and a pump chain
       still recharging after a disable.
     - high
     - The bench's CLK and EN buffers have their own source, whose current is
       printed apart; powerdown starts from the disabled operating point and
       prints the VDD pin, the switched rail and the buffers.
     - powerdown at ff_hot in CI.
   * - C3
     - The boost rule's count of low decisions carries over from wake-up, so
       the boost branch runs from the first high power-good decision until the
       regulation comparator reads high (last boost node 3.08 to 3.19 V at
       ff).
     - high
     - The rule is armed at the first high power-good decision, and the
       streak of requests is counted from 0 there (rtl/milbo_sequencer.sv;
       first armed at the first high regulation decision, which E3 replaced).
     - bench/boost_rule_tb.sv in Icarus (tests/sequencer.test): no boost
       pulse on a high power-good decision before the fourth request; the
       logic bench around the model checks the same with a strong, a weak
       and a loaded pump; sequence at ff_cold prints the VOUT peak within
       1 us of PGOOD (vout_peak_pg_v) beside vstress_max_v.
   * - C4
     - The divider taps lag a fast wake-up ramp and settle over microseconds,
       so a window soon after PGOOD reads 10 to 30 mV low.
     - medium
     - The MIM grading capacitors are replaced by the string's own body
       capacitance, half of the units drawn over an n-well tied to VOUT; the
       MIM tap pairs are split in exactly the tap ratio, and a thick-oxide
       PMOS from each tap to VOUT balances the comparator, wire and body
       loads, so the taps divide in their resistive ratio at every corner.
       regulate starts from an operating point, where the taps are settled.
     - bench/tap_ramp.sp (2 V/us ramp, tap error against a held copy) at the
       four corners and the crossings: within 2.6 mV after the ramp, against
       up to 80 mV before; regulate at every corner in CI.
   * - C5
     - 32 regulate runs of 4.5 us would take CI past its limit.
     - medium
     - regulate starts from a preset in regulation (E1) and stops 0.41 us
       after the first high regulation decision; DIS follows EN alone, so the
       preset output is not discharged.
     - regulate, 8 samples at each of the four corners, in CI.
   * - C6
     - Two pending rows stated more than was seen.
     - medium
     - The rows were rewritten to what was run; a row that blames a tool
       starts with "tool:" and names its case.
     - signoff/pending read against the runs of this review.
   * - C7
     - Headroom is twice the row, at a cost in input current, area and
       open-loop stress.
     - medium
     - N chosen again from pump_load at ss_cold for 7, 9, 11 and 13 nodes:
       9 pumped nodes wake fastest and keep 1.54 times the headroom row
       (doc/notes.md, section 4).
     - pump_load at ss_cold for each N; sequence at tt, ss_cold and ff_cold
       with N = 9; pump_load and sequence at every corner in CI.
   * - E1
     - regulate at ss_cold opened its window 0.2 us after PGOOD from a
       1.90 V preset, so its mean held the regulation branch's climb to the
       trip (first 100 ns 1.938 to 1.956 V, last 1.978 to 1.995 V).
     - high
     - regulate starts from a preset between the two trips (VOUT 1.980 V,
       pump nodes, comparator latches and sequencer state of a tt run in
       regulation, bench/preset_regulation.spice), prints the state it
       starts from, opens its window at the first high regulation decision,
       fails if none comes, and stops 0.41 us later; it prints the means of
       the window's first and last 100 ns (vout_first_v, vout_last_v) and
       their difference (drift_mv) beside the ripple.
     - regulate, 8 samples at each of the four corners, in CI; bench/measure.tcl
       cases in tests/measure.test (a run with no high decision fails). In
       the CI run of 0042e71 the first and last 100 ns differ by -3.3 to 1.9 mV
       at ss_cold, within each sample's ripple (README, section 3.2).
   * - E2
     - With VREF arriving after EN, both comparators read high and PGOOD
       rose with VOUT at 0.70 V.
     - high
     - A reference check (ip/milbo_reference_check.spice) holds the
       sequencer in reset and PGOOD low while VREF is below 0.29 to 0.39 V;
       an open pin is pulled to VSS. The datasheet states the rule for a VREF
       that rises slower than the wake-up.
     - late_vref at tt in CI (rows late_vref and late_vref_wake: EN at
       0.1 us, VREF from 1.1 us); the logic bench's late_vref case. In the
       design run before CI, PGOOD was high out of band for 0 ns and the
       macro woke 1.29 us after VREF settled.
   * - E3
     - Between the first high power-good and the first high regulation
       decision the boost branch was locked out, so a load beyond the
       regulation branch rode the power-good trip (1.93 V at 15 uA and tt).
     - medium
     - The boost rule is armed at the first high power-good decision and the
       streak of requests counted from there; the texts that blamed pump
       capacity for the 15 uA sag are corrected.
     - Logic bench with a loaded pump (regulation branch short of its load,
       logic.regulation_short); tests/sequencer.test (heavy load: the boost
       branch joins on the fourth request, VOUT holds the regulation trip);
       load_step at ss_cold (rows load_step and load_step_pgood); the sequence
       deck into 15 uA at tt (doc/notes.md, failure 50); sequence at ff_cold
       (vout_peak_pg_v, vstress_max_v).
   * - E4
     - The fit held the 10 pF load fixed, so Rout absorbed the pump's own
       node charge and the model was right at 10 pF only.
     - medium
     - The model adds each running branch's own charge as a capacitance
       c_pump = gamma C_pump on VOUT, with C_pump the branch's pumping
       capacitors in the extracted netlist and gamma fitted from a charging
       run with both branches (model/fit.tcl, fit::pump_charge); the fits
       stay at 10 pF.
     - model at every corner (model_wake, 10 pF) and, in runs of their own
       that fit the same netlists again, at 30 pF at ss_cold and ff_hot
       (project row model_wake_load), in CI; tests/fit.test (pump
       charge recovered from synthetic curves, netlist capacitors found).
   * - E5
     - The rail detector compares VDDS with VDD, so a supply ramp with EN
       high released reset near 0.5 V.
     - medium
     - A power-on detector (ip/milbo_power_on.spice) on VDDS, whose trip is
       a VDDS level (0.72 to 0.91 V over the corners and crossings), replaces
       the rail detector; the sequencer's flip-flop works down to 0.59 V at
       ss_cold (doc/notes.md, section 6.1).
     - vdd_ramp at ss_cold in CI (rows vdd_ramp_release, vdd_ramp_pgood and
       vdd_ramp_stress: VDD from 0 V over 2 us, EN tied to VDD). In the design
       run before CI, reset was released at VDD 0.928 V, PGOOD was never high
       out of band and the pump nodes stayed below 1.54 V.
   * - E6
     - The efficiency bound in signoff/pending rested on design choices.
     - medium
     - Held by the efficiency part of the design; the pending rows no longer
       call 8 % out of reach.
     - The breakdown bench of the efficiency part; not run here.
   * - E7
     - Any loop fault ran the pump open loop past 3.3 V, and PGOOD rose again
       at 4.4 V.
     - high
     - The reference check also resets the sequencer while VREF is above its
       high threshold (0.74 to 1.06 V over the corners). A third comparator
       decides the divider's 28/96 tap against VREF (trip 2.057 V); a high
       decision stops both branches at once, and PGOOD falls on the second
       in a row (F3), so a regulation comparator that never decides high
       leaves VOUT near 2.06 V with PGOOD low, and PGOOD is low above the
       band (doc/notes.md, section 6.5).
       A divider fault that pulls every tap low is not covered, since the
       comparators share the divider (signoff/pending, divider_fault), and
       a VREF inside the window but off 0.6 V is a datasheet rule (F2, F7).
     - vref_fault at ff_cold in CI (rows vref_fault_stress, vref_fault_vout
       and vref_fault_pgood: VREF stepped to VDD in regulation); overdrive at
       ss_cold in CI (rows overdrive_pgood and overdrive_trip: 15 uA driven
       into VOUT in regulation); regulate_over and regulate_reset at every
       corner and sample (no trip in regulation); the planted faults
       reference_check_unconnected and over_voltage_tap_low; the logic
       bench's vref_fault and over_voltage cases.
   * - E8
     - CI needed about 300 core-minutes, past a 2-core machine's 120
       minutes.
     - high
     - KLU in every transient deck; the step cap at 75 ps at the fast
       corners and 0.1 ns at the others (doc/notes.md, failures 56, 57, 62,
       66 and 67); regulate from the E1 preset; a sequence run of wake-up, a
       1 us window and disable; every macro run stopped and resumed only at
       a settled decision (failure 61); one ngspice at a time in the model
       bench, with free runs of 0.5 us (failure 64); powerdown and
       core_headroom without the step cap, having no latch that decides;
       the model's 30 pF check in its 10 pF bench run with the same fits,
       EN at 0.1 us, and shorter vref_fault, load_step and vdd_ramp runs
       (failure 73); the 30 pF check as a job of its own (F5). Open:
       signoff/pending, ci_cpu.
     - The CI log's bench total (scripts/signoff_run.sh): 186
       core-minutes in the CI run of 0042e71, 218 in that of f0581f4,
       279 in that of 8e017d1 on a host that ran the unchanged flow 1.36
       times slower, and 240 in that of 1eeea52, with the rows vref_open
       and clock_stop added (README, section 3.5).
   * - E9
     - signoff/milbo_design.toml sat in signoff/ although CI never ran it.
     - low
     - Moved to bench/milbo_design.toml, with scripts/crossings.sh.
     - The CI log runs every configuration in signoff/.
   * - F1
     - An open VREF pin in regulation fell at 14 mV/us through a 53 nA
       pull-down, and VOUT followed it out of the band with PGOOD high.
     - high
     - A 270 kohm rhigh and a long thin-oxide NMOS gated by VDDS sink the pin
       (1.04 to 1.65 uA at 0.6 V), so it falls at 0.33 to 0.44 V/us, faster
       than VOUT can follow at 15 uA, and the over-voltage decision takes
       PGOOD low; the sink is off while disabled. bench/reference_check.sp
       loads the pin with the three comparators (doc/notes.md, section 6.3).
     - vref_open at ss_cold in CI (rows vref_open and vref_open_reset: the
       VREF source released through a switch at 0.1 us from the regulation
       preset): PGOOD high out of band 0 ns, PGOOD low 111 ns and reset
       1156 ns after the release, in the CI run of 1eeea52; design runs at
       tt, ff_hot and at 15 uA
       (doc/notes.md, section 6.3); idd_power_down at ff_hot. No planted
       fault guards the sink.
   * - F2
     - A VREF inside the reference window but high drives VOUT and the pump
       nodes past their ratings with PGOOD high.
     - high
     - Not fixed: a reference of the macro's own comes after the efficiency
       redesign, so that its current is budgeted (signoff/pending,
       reference_monitor). The datasheet's limitations give VOUT, the largest
       node voltage and PGOOD for VREF from 0.58 to 0.95 V.
     - Design runs of vref_window at ff_cold (doc/notes.md, section 6.6): at
       0.698 V VOUT settles at 2.316 V, the nodes reach 3.278 V and PGOOD
       stays high; at 0.798 V the nodes reach 3.666 V.
   * - F3
     - One over-voltage decision took PGOOD low with VOUT in band, and with
       the regulation decision stuck low PGOOD toggled; the margin left out
       the regulation comparator's offset.
     - medium
     - The stop of both branches stays immediate. A high decision sets the
       sequencer's flag over, which a high regulation decision with the
       over-voltage decision low clears; PGOOD falls on a high decision while
       the flag is set, and rises after four decisions with power good high
       and the flag clear (doc/notes.md, section 6.5, failure 80).
     - The logic bench's cases over_voltage_once, regulation_stuck_low and
       regulation_stuck_high for three pumps; the planted fault
       over_voltage_first_decision, caught by logic_bench; overdrive_trip and
       overdrive_pgood at ss_cold (PGOOD's fall at VOUT 2.0734 V, 0 ns high
       out of band, CI run of 1eeea52); a design run of the
       regulate deck at tt with the regulation input on VSS (one PGOOD fall,
       VOUT 2.052 to 2.068 V); regulate at ff_cold and ff_hot over 32
       samples (no over-voltage decision, highest VOUT 2.0141 V, margin 5.3
       to 6.5 sigma, doc/notes.md, section 6.5).
   * - F4
     - The clock monitor had no CI row.
     - low
     - clock_stop runs in CI from the regulation preset.
     - clock_stop at ss_cold in CI (rows clock_stop_detect and
       clock_stop_pgood): detect 102.4 ns, PGOOD high out of band 0 ns, in
       the CI run of 1eeea52; the planted fault clock_monitor_cap_tenfold,
       caught by clock_stop_pgood (121.1 ns).
   * - F5
     - CI took 38 minutes on 8 cores; one model job of 1499 s set the wall
       time.
     - low
     - The model's 30 pF check is a job of its own, run through the row's
       c_load (model/model_bench.tcl), so each model job holds the fits and
       one transistor wake-up.
     - The CI run of 1eeea52: the longest job, the 30 pF check at ss_cold,
       took 1380 s, 9.6 % of the bench CPU. The run took 41.7 minutes on 8
       cores and 240 core-minutes, past the 200 budget, so signoff/pending
       keeps ci_cpu open (README, section 3.5; doc/notes.md, failure 85).
   * - F6
     - With CLK stopped at 15 uA and tt, PGOOD stayed high for 94 ns out of
       band before the monitor acted.
     - medium
     - A faster monitor: two cap_cmim ramps fed by one long thin-oxide PMOS
       and its NMOS mirror detect a stopped clock in 56 to 88 ns (doc/notes.md,
       section 6.4), against about 110 ns for VOUT to leave the band at 15 uA
       and 160 ns at 10 uA; the datasheet's load limit at ss_cold is 10 uA.
     - clock_stop at ss_cold and 10 uA in CI, CI run of 1eeea52; design runs
       at tt and ff_hot with 15 uA (PGOOD high out of band 0 ns).
   * - F7
     - The datasheet's VREF rule (0.568 to 0.640 V) came from the regulation
       ratio alone.
     - medium
     - The rule is derived from the power-good and over-voltage ratios with
       their four-sigma spread: 0.596 to 0.609 V, with the trips given as
       3.200, 3.310 and 3.429 times VREF (doc/notes.md, section 6.6).
     - The design runs of vref_window at 0.58 and 0.625 V with those of F2.
   * - F8
     - The flow's constraints loaded the comparator clock with two
       comparators and PGOOD with an AND2, and the datasheet's plusarg table
       lacked three required plusargs, set from tt at every corner.
     - low
     - flow/constraint.sdc matches milbo_top; the model bench sets the
       reference window and the clock time-out per corner; the datasheet's
       table lists every plusarg with its value at each corner.
     - The flow rows in the CI run of 1eeea52 (no violation, setup slack
       5.481 ns, hold slack 0.119 ns); the model run in Icarus from the
       datasheet's table alone at tt woke in 1.465 us, as the model bench's
       own run (README, section 3.3).
   * - W1
     - After a sleep with VDD up the model woke 19 to 25 % late.
     - medium
     - Each branch holds an inner level, fitted from empty, at rest and after
       a disable.
     - Rows model_wake_rest and model_wake_again.
   * - W2
     - After a disable and a long sleep the model woke 15.3 % sooner than the
       transistors from rest at ss_cold.
     - low
     - The disabled level falls to rest with the logarithm of the time, timed
       by the drained core.
     - Row model_wake_sleep; fault model_level_held.
