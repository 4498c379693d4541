=====================
Milbo design review
=====================

1 Scope
=======

The plan of the macro was reviewed against the specification before circuit
work, by working concrete cases through it: headroom, range, stability and
start-up at the worst corner, the sequences of the logic and the CPU time of
the longest run. A second review of the plan added the cases S1 to S3. Each
finding below gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. The figures of those runs are in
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
     - 13 pumped nodes; cell width chosen from the cell bench before N was
       frozen.
     - bench/cell.sp at all four corners; pump_load at ss_cold (row headroom).
   * - R5
     - A Thevenin model fitted in steady state wakes about twice as fast as
       the transistors.
     - high
     - Vopen from the free-running branch, Rout from the branch charging the
       load from a discharged state.
     - model bench at all four corners; not built yet (signoff/pending).
   * - R6
     - N cells give N-1 pumped nodes, so the output transfer falls in the idle
       phase.
     - medium
     - N = 13 pumped nodes and 14 cells, odd nodes on PH1.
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
     - The window opens 0.5 us after PGOOD rises; no value without PGOOD.
     - regulate at ss_cold, once outside CI.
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
     - PGOOD is valid only while CLK runs; stated in the datasheet.
     - Known limitation; the stopped-clock case is listed in signoff/pending.
   * - R12
     - A floating or wrong VREF runs the pump open loop towards 7 to 10 V.
     - medium
     - VREF must be driven while EN is high; stated in the datasheet.
     - Known limitation; the VREF-high case of the model bench is listed in
       signoff/pending.
   * - S1
     - No run of the whole macro uses the extracted pump core, so the binding
       rows could pass on the schematic alone while layout parasitics lower
       the transfer ratio.
     - high
     - Once the core is drawn, sequence and regulate run at every corner with
       the extracted core and the schematic comparators and divider.
     - Not built yet: listed in signoff/pending.
   * - S2
     - Final driver stages fed from a collapsed rail can park both phases
       high and then take a pump node and its n-well below VSS on wake-up.
     - high
     - The final stages are thick-oxide NOR2 gates of a park signal and the
       predriver, so both phases park low, and they stay parked until VDDS is
       up; the switched rail is clamped to VSS; the powerdown bench starts
       from regulation. The n-well to substrate junction of the cell is not
       in the schematic yet (signoff/pending, well_diode).
     - powerdown at ff_hot, starting from regulation; bench/clkgen.sp with
       the phases parked.
   * - S3
     - The mismatch samples run at the typical corner only, and a 4.5 us
       bench is too short for a slow wake-up.
     - medium
     - The sign-off command runs the samples of this row at the typical corner
       alone; the window follows PGOOD, and regulate at ss_cold is run once
       outside CI with a longer stop time.
     - regulate at tt with 8 samples in CI; regulate at ss_cold outside CI.
