# Milbo

Milbo is a charge-pump macro on IHP SG13G2 that builds a regulated 2.0 V gate
rail (VOUT) from the 1.08 to 1.32 V core supply (VDD). The rail drives the
thick-oxide footer switches of a power-gated compute tile. The macro is off
while the tile sleeps and reaches regulation within 6 us of enable.

A Dickson pump of 9 pumped nodes with diode-connected thick-oxide PMOS cells
charges VOUT. Each cell switches its own n-well to the higher of its two
terminals, so it has no body effect while it conducts and no forward-biased
junction while it blocks. The pump is split into a regulation branch (2 unit
capacitors a node) and a boost branch (10 units a node). Both run during
wake-up. In regulation only the regulation branch runs, once for each low
decision of a clocked StrongARM comparator (pulse skipping), and the boost
branch joins when the power-good comparator reads low or after four
consecutive requests. A power-on detector, a reference check and a clock
monitor hold the sequencer in reset and PGOOD low while VDD is below about
0.8 V, VREF is missing or high, or CLK has stopped, and a third comparator
stops the pump while VOUT is above 2.057 V and takes PGOOD low from its second
high decision.

## 1 Block diagram

```
             VDD                                           VOUT
              |   +--- milbo_pump_core (drawn) -------+     |
              +---| regulation branch, 2 units a node |-----+---- reservoir 30 units --- VSS
              +---| boost branch, 10 units a node     |-----+
                  | discharge switch <-- DIS          |-----+
                  +-----------------------------------+     |
                      ^ PH1/PH2            ^ PH1/PH2        +-- milbo_divider --+-- TAPPG --> milbo_comparator (pg) --+
                  +------------+    +-------------+                            +-- TAPREG -> milbo_comparator (reg) -+
                  |            |    |             |                            +-- TAPOV --> milbo_comparator (ov) --+
                  |milbo_clkgen|    | milbo_clkgen|                                                                   |
                  |  drive=1   |    |   drive=5   |                                                                   |
                  +------------+    +-------------+                                                                   |
                        ^ gclk_reg       ^ gclk_boost                                                                 |
  CLK --NAND2(EN)--> milbo_sequencer (kit cells on switched rail VDDS) <------------- decisions ------------------------+
                        ^               |
                        |               +--> pgood --> always-on AND2 (reset) --> PGOOD
  reset NOR4 -----------+ EN low, power-on detector (VDDS), reference check (VREF), clock monitor (CLK)
  EN --> always-on inverter --> DIS
```

## 2 Pins

The macro has the following pins.

| Pin   | Direction | Level          | Function                                        |
|-------|-----------|----------------|-------------------------------------------------|
| VDD   | supply    | 1.08 to 1.32 V | core supply                                     |
| VSS   | ground    | 0 V            | ground and substrate                            |
| CLK   | input     | VDD            | 50 MHz clock, may run while disabled            |
| EN    | input     | VDD            | enable, asynchronous, active high               |
| VREF  | input     | 0.596 to 0.609 V | reference, 1.0 to 1.7 uA into the pin; an open pin falls faster than VOUT, and PGOOD falls 111 ns after the release at ss_cold with VOUT in band (datasheet, section 6) |
| VOUT  | output    | 0 to 2.12 V    | gate rail, 10 pF and 2 uA load                  |
| PGOOD | output    | VDD            | power good, active high; low 102 ns after CLK stops at ss_cold and 10 uA, with VOUT in band, and from the second over-voltage decision (VOUT above 2.057 V) |

## 3 Results

The whole macro runs on transistors. The pump core (both branches and the
discharge switch) is drawn by layout/milbo_pump_core.tcl, passes the kit's DRC
and LVS in signoff/milbo_core.toml, and every macro bench simulates its
capacitance-only extraction. The clock generators, divider, comparators and
the top level are hand-written subcircuits of kit devices with estimated
wiring, and the sequencer is the kit's standard cells. Every binding transistor
row of the specification is met at its corners, and so are the model, logic,
flow and project rows. Both configurations end SIGNOFF PASS in the CI run of
commit 31508f8 on 2026-12-25. The efficiency stretch rows are missed and gate
nothing; signoff/pending lists them with the other open items, among them
the CI's bench CPU, 301 core-minutes against 200 (section 3.5).
doc/datasheet.md is the macro's datasheet.

### 3.1 Rows

The figures below come from one CI run, `HOME=$(mktemp -d) CI=true bash
.ci/run` in a fresh clone of commit 31508f8 on 2026-12-25, which ran `make
test`: `signoff run signoff/milbo_core.toml` and `signoff run
signoff/milbo.toml` both ended SIGNOFF PASS. They are read from the reports
(build/signoff/NAME/spec/table.md and values.csv) and the run folders. The
sign-off table marks the macro rows "schematic" because blocks other than the
core are schematics; the cells.spice of every macro run holds the core as
extracted by Magic. Mismatch figures are the range over 8 fixed seeds.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function (1 = done) | at least 1 | 1 | 1 | 1 | 1 | met |
| wake, empty pump (us) | at most 6 | 1.366 | 2.886 | 0.905 | 0.805 | met |
| vout_mean (V) | 1.88 to 2.12 | 1.9720 | 1.9724 | 1.9738 | 1.9744 | met |
| vout_mean_mismatch, 8 samples (V) | 1.88 to 2.12 | 1.9777 to 1.9908 | 1.9751 to 1.9923 | 1.9812 to 1.9924 | 1.9845 to 1.9942 | met |
| ripple (mV) | at most 80 | 17.2 | 10.0 | 22.6 | 29.8 | met |
| power_down (us) | at most 1.0 | 0.040 | 0.079 | 0.021 | 0.030 | met |
| idd_regulation (uA) | at most 140 | 99.3 |  |  |  | met |
| idd_power_down (nA) | at most 500 |  |  |  | 73.4 | met |
| oxide_stress (V) | at most 3.3 | 3.011 | 2.988 | 2.988 | 2.921 | met at ff_cold, where it is judged |
| headroom (V) | at least 2.4 |  | 3.868 |  |  | met |
| core_headroom, drawn core alone (V) | at least 2.4 | 4.947 | 3.655 | 5.611 | 6.459 | met (milbo_core) |
| model_wake, empty pump, 10 pF (%) | at most 15 | 0.05 | 1.42 | 0.05 | 4.91 | met |
| model_wake_load, empty pump, 30 pF (%) | at most 15 |  | 4.48 |  | 3.34 | met |
| model_wake_rest, from rest, 10 pF (%) | at most 15 | 1.68 | 3.06 | 2.53 | 5.61 | met |
| model_wake_again, re-enable 1 us after a disable, 10 pF (%) | at most 15 | 0.40 |  |  |  | met |
| model_wake_sleep, a disable and a 1000 s sleep against the transistors from rest, 10 pF (%) | at most 15 | 0.46 | 3.25 | 0.67 | 4.90 | met |
| model_vopen (V) | at least 2.4 |  | 4.102 |  |  | met |
| well_floor, empty pump (V) | at least -0.3 | -0.158 | -0.029 | -0.221 | -0.181 | met |
| load_step, lowest VOUT (V) | at least 1.88 |  | 1.9548 |  |  | met |
| load_step_pgood, PGOOD low (ns) | at most 0 |  | 0 |  |  | met |
| regulate_pgood, PGOOD low in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | met |
| regulate_reset, a protection's reset in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | met |
| regulate_over, over-voltage decision high in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | met |
| late_vref, PGOOD high out of band (ns) | at most 0 | 0 |  |  |  | met |
| late_vref_wake, from VREF settled (us) | at most 6 | 1.289 |  |  |  | met |
| vdd_ramp_release, VDD at reset release (V) | at least 0.59 |  | 0.927 |  |  | met |
| vdd_ramp_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | met |
| vdd_ramp_stress (V) | at most 3.3 |  | 1.349 |  |  | met |
| vref_fault_stress (V) | at most 3.3 |  |  | 2.911 |  | met |
| vref_fault_vout (V) | at most 2.3 |  |  | 2.0012 |  | met |
| vref_fault_pgood, PGOOD high out of band (ns) | at most 0 |  |  | 0 |  | met |
| overdrive_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | met |
| overdrive_trip, VOUT at PGOOD's fall (V) | at most 2.12 |  | 2.0734 |  |  | met |
| vref_open, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | met |
| vref_open_reset, release to reset (ns) | at most 2000 |  | 1156 |  |  | met |
| clock_stop_detect, last CLK edge to PGOOD low (ns) | at most 1000 |  | 102.4 |  |  | met |
| clock_stop_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 |  |  |  | met |
| flow_violations, flow_setup (ns), flow_hold (ns) | 0, at least 0, at least 0 | 0, 5.481, 0.119 |  |  |  | met |
| wake_fast, stretch, empty pump (us) | at most 3.0 | 1.366 | 2.886 | 0.905 | 0.805 | met |
| efficiency, stretch (%) | at least 8 | 3.31 |  |  |  | missed |
| load_efficiency, stretch, 2 / 5 / 10 / 15 uA (%) | at least 8 | 3.61 / 5.36 / 5.84 / 5.97 |  |  |  | missed |

### 3.2 Benches

The sequence bench enables at 0.1 us from a discharged macro with an empty
pump (every node at 0 V, as just after VDD rises), stops at the
first high regulation decision with PGOOD high, lets EN fall 1.01 us later,
and ends 0.2 us after that. It averages VOUT, the ripple and the supply
current over the microsecond before EN falls. The VOUT peak within 1 us of
PGOOD is 1.981 / 1.977 / 1.986 / 1.991 V, and the lowest pump node, about 0.15 us after enable, is
-0.39 / -0.17 / -0.55 / -0.54 V at tt / ss_cold / ff_cold / ff_hot. The n-wells, which follow the
higher node of each cell, stay higher; the row well_floor holds them above
-0.3 V (doc/notes.md, section 3.2). The oxide-stress figure is the envelope
of every pump node and every pumping capacitor, sampled at 1 ns with the
step capped at 75 ps at the fast corners and 0.1 ns at the others.

The regulate bench starts from bench/preset_regulation.spice: VOUT at
1.980 V, between the power-good trip (1.92 V) and the regulation trip
(1.986 V), with the pump nodes, the comparator latches and the sequencer's
state (running, power good, boost rule armed, no count under way) of a run in
regulation at tt. It prints that state, opens its window at the first high
regulation decision, fails if none comes, and stops 0.41 us later. The
figures of its 8 samples at each corner follow; at every corner the means of
the window's first and last 100 ns differ by less than the ripple.

| Figure over 8 samples | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Mean over the window (V) | 1.9777 to 1.9908 | 1.9751 to 1.9923 | 1.9812 to 1.9924 | 1.9845 to 1.9942 |
| Mean of the first 100 ns (V) | 1.9779 to 1.9906 | 1.9756 to 1.9945 | 1.9798 to 1.9941 | 1.9811 to 1.9988 |
| Mean of the last 100 ns (V) | 1.9766 to 1.9902 | 1.9752 to 1.9921 | 1.9799 to 1.9954 | 1.9860 to 1.9904 |
| Last less first 100 ns (mV) | -1.6 to 0.7 | -2.4 to 2.5 | -6.1 to 1.4 | -12.6 to 9.0 |
| Ripple, peak to peak (mV) | 14.5 to 18.3 | 7.8 to 12.1 | 19.7 to 23.9 | 27.0 to 30.5 |
| First high regulation decision (us into the run) | 0.007 to 0.027 | 0.008 to 0.088 | 0.006 to 0.026 | 0.007 to 0.027 |
| Supply current (uA) | 87.7 to 103.9 | 104.5 to 122.0 | 90.8 to 108.0 | 98.4 to 118.1 |

The load_efficiency row runs the same bench at tt with 2, 5, 10 and 15 uA.
Once the boost rule is armed, a load beyond the regulation branch's reach
brings the boost branch in on the fourth consecutive request, and VOUT holds
the regulation trip up to 15 uA.

| Load | Mean VOUT | First 100 ns | Last 100 ns | Ripple | Supply current | Efficiency |
|---|---|---|---|---|---|---|
| 2 uA | 1.9854 V | 1.9874 V | 1.9858 V | 15.8 mV | 91.6 uA | 3.61 % |
| 5 uA | 1.9818 V | 1.9828 V | 1.9816 V | 16.1 mV | 153.9 uA | 5.36 % |
| 10 uA | 1.9793 V | 1.9763 V | 1.9747 V | 39.3 mV | 282.5 uA | 5.84 % |
| 15 uA | 1.9729 V | 1.9732 V | 1.9750 V | 40.3 mV | 413.0 uA | 5.97 % |

The load_step bench starts from the same preset at ss_cold, the weakest
pump, steps the load from 2 to 10 uA at 0.2 us and back to 2 uA at 1.2 us,
and ends at 1.7 us. VOUT stays at or above 1.9548 V, averages 1.9708 V
at 10 uA and peaks at 1.9875 V after the step back; PGOOD never falls.

The protection benches run the whole macro. late_vref at tt raises EN at
0.1 us with VREF at 0 V and ramps VREF to 0.6 V over 1.1 to 1.2 us; VREF is
settled at 1.197 us, its first rise through 95 % of its
final value, and the run ends 0.1 us after the first high regulation decision
with PGOOD high. vdd_ramp at ss_cold ramps VDD from 0 V over 2 us with EN tied
to VDD and ends at 2.1 us; reset counts as released at the last rise of the
reset gate's output through half of VDD. vref_fault at ff_cold starts from the
regulate preset, steps VREF from 0.6 V to VDD at 0.1 us and ends at 0.45 us.
overdrive at ss_cold starts from the same preset, drives 15 uA into VOUT from
50 ns and ends at 0.35 us, with VOUT near 2.169 V; the
over-voltage decision first stands high at VOUT 2.0562 V, and PGOOD falls
on the second, at 2.0734 V. vref_open at ss_cold, the weakest pin sink,
starts from the regulate preset and releases the VREF source through a
thick-oxide NMOS at 0.1 us: PGOOD falls 111 ns later, VOUT is at least
1.848 V until reset, and reset follows 1156 ns after the release.
clock_stop at ss_cold, the monitor's slowest corner, starts from the same
preset with 10 uA at VOUT, the heaviest load the datasheet allows there,
and stops CLK low at the pin from 0.2 to 0.45 us: PGOOD falls 102.4 ns
after the last edge, with VOUT at 1.909 V, and is high again 521 ns after
the clock returns; the lowest VOUT, 1.799 V, comes while reset holds the
pump.
PGOOD counts as high above half of the supply of the moment, and VOUT as out
of band outside 1.88 to 2.12 V.

The powerdown bench at ff_hot starts from the disabled operating point with
CLK running at the pin, and prints the current of each rail over its last
microsecond.

| Rail | Current |
|---|---|
| VDD pin of the macro (idd_pd_na) | 73.3 nA |
| switched rail VDDS, the header's channel (idd_vdds_pd_na) | 4.3 nA |
| the bench's CLK and EN buffers, outside the macro (idd_buffers_pd_na) | 5147 nA |

pump_load starts from its free-running state at ss_cold and averages its
last 0.5 us of 2.5 us. core_headroom holds two copies of the drawn core's
output at 2.4 V and at 3.0 V and finds where its surplus over the 2 uA sink
and the divider falls to zero, on the line through the two points.

### 3.3 Model

The model bench fits each branch of the extracted core at each corner: Vopen
from 0.5 us of running free into the divider from a preset state, and Rout,
gamma, the time-constant factor k and the empty pump's inner level together
from 2 us of charging the discharged output at 10 pF, each branch alone and
both together from an empty pump and both together from rest, every run
starting with the phases parked. A run of both branches enabled again 1 us
after a disable from the regulation preset gives the highest inner level
that a disable leaves, and a run of the core held disabled for 1 s after the
same disable the time t_rest at which that level reaches rest
(doc/notes.md, section 3.4). It then runs the model's wake-up with the real
sequencer, and the transistors' wake-up in runs of the macro of their own:
at 10 pF from an empty pump (uic) and from rest (the disabled operating
point with the pump nodes preset) at every corner, on a re-enable 1 us after
a disable from the regulation preset at tt, and, in a job of its own that
fits the core again, at 30 pF from an empty pump at ss_cold and ff_hot. The
transistors' wake-up from rest is also held against the model's after a
disable and a 1000 s sleep. The fitted figures and the wake-up times of the
CI run are in section 8 of the datasheet, and the plusargs that they give in
its section 11.

With VREF at 1.2 V, above the reference window, the model holds the
sequencer in reset, and its output after 5 us is 0.00 / 0.00 / 0.00 / 0.00 V at tt /
ss_cold / ff_cold / ff_hot (vout_vref_high_v).

The model run from the datasheet's plusarg table alone, compiled with
iverilog and run with vvp at tt outside the sign-off, with 10 pF and 2 uA,
woke in 1.365 us from an empty pump, 1.205 us from rest, 1.100 us on a
re-enable and 1.220 us after a disable and a 1000 s sleep, as in the model
bench's own runs.

The re-enable at ss_cold runs outside CI, where its transistor run would
lengthen the longest job by about 12 minutes: `signoff sim signoff/milbo.toml
model --corner ss_cold --at again=1`, run on 2026-12-25 on this host with
the code of commit 31508f8, gave 2.336 us for the transistors on a re-enable
1 us after a disable from the regulation preset and 2.240 us for the model,
4.11 % (model_wake_again's limit is 15 %). The transistor run took 718
CPU-s and the job 2489 CPU-s; its other figures equal those of the CI run.

### 3.4 Layout and planted faults

The drawn core measures 205.4 x 295.5 um (60702 um2). Its extraction adds
1625 fF of wiring in all, 34 to 49 fF on a regulation node, 72 to 100 fF on a
boost node and 26 fF on VOUT. doc/pump_core_layout.png, drawn by
scripts/plot_layout.py from the GDS of `make layout`, shows the two rows of
transfer cells with the discharge switch above the 12 x 14 array of unit
capacitors, whose outer ring of 48 units is dummies on VSS.

Every planted fault was caught in that run. Each is a patch in tests/faults/
that signoff applies to a copy.

| Patch | Slip | Caught by |
|---|---|---|
| core_cap_plate_open.patch | a unit capacitor's top plate left off boost9 | LVS of the core (milbo_core) |
| header_gate_on_enable.patch | the rail header's gate on EN | idd_power_down |
| pgood_three_decisions.patch | power good after three decisions | logic_bench |
| cell_well_on_input.patch | every transfer cell's n-well tied to its input node | headroom |
| reference_check_unconnected.patch | the reset gate's reference-check input tied to the power-on output | vref_fault_stress (pump nodes at 3.60 V, VOUT at 2.57 V within 0.35 us of the step) |
| over_voltage_tap_low.patch | the over-voltage tap two units low on the divider, 26/96 | overdrive_pgood (PGOOD high with VOUT above the band for 78.9 ns) |
| over_voltage_first_decision.patch | PGOOD falls on the first high over-voltage decision, without the flag | logic_bench (9 failures) |
| clock_monitor_cap_tenfold.patch | the clock monitor's ramp_high capacitor about ten times too large | clock_stop_pgood (PGOOD high with VOUT out of band for 121.1 ns) |
| pump_units_5um.patch | the active pumping units drawn 5 um a side instead of 15 um | model_vopen (the regulation branch's free-run asymptote is -0.75 V; the bench prints its free-run figures and ends) |
| model_level_held.patch | the model holds its level after a disable at v_disabled however long the sleep | tests/model.test (model-sleep-rest fails: after a 1000 s sleep the model wakes as 1 us after a disable) |

### 3.5 CPU

That CI run took 55.0 minutes on 8 cores; `signoff run` took 94 s for the
core and 3093 s for the macro, of which the rows took 2916 s and the planted
faults 177 s. Each ngspice run is one thread, so a bench run's wall time is
also its CPU time. scripts/signoff_run.sh prints each run folder's seconds,
the total and the longest run: 301 core-minutes of bench CPU, past the 200
that a two-core machine's 120-minute limit allows with the tests and builds,
and the longest run, the model's job at ss_cold, 2108 s, 11 % of the total,
within an eighth. The host ran faster than in the CI run of 8b6ea44, which
took 405 core-minutes: the benches whose inputs did not change took 0.52 to
0.91 times their seconds there (sequence 0.68 to 0.70, regulate 0.61 to
0.91, core_headroom 0.52 to 0.53, the flow 0.60), and for its first
20 minutes a model bench run outside CI (section 3.3) shared the 8 cores, so
the totals of the two runs do not compare. This commit's drain run and the
model's run after a 1000 s sleep add about 3 CPU-s to each model job. The
limit is not met, and signoff/pending keeps it open (ci_cpu). The benches'
seconds follow.

| Bench | Runs | CPU seconds a run | CPU seconds in all |
|---|---|---|---|
| sequence | 4 | ff_cold 641, ff_hot 575, ss_cold 1126, tt 667 | 3009 |
| regulate | 36 | tt samples 94 to 103, ss_cold samples 118 to 147, ff_cold samples 109 to 126, ff_hot samples 108 to 122, tt loads 96 to 124 | 4135 |
| model | 6 | ff_cold 879, ff_hot 775, ss_cold 2108, tt 1546; 30 pF: ff_hot 640, ss_cold 1687 | 7635 |
| load_step | 1 | ss_cold 416 | 416 |
| pump_load | 1 | ss_cold 124 | 124 |
| powerdown | 1 | ff_hot 72 | 72 |
| late_vref | 1 | tt 566 | 566 |
| vdd_ramp | 1 | ss_cold 352 | 352 |
| vref_fault | 1 | ff_cold 120 | 120 |
| vref_open | 1 | ss_cold 234 | 234 |
| overdrive | 1 | ss_cold 68 | 68 |
| clock_stop | 1 | ss_cold 231 | 231 |
| core_headroom | 4 | ff_cold 87, ff_hot 86, ss_cold 83, tt 82 | 338 |
| flow | 1 | tt 74 | 74 |
| logic | 1 | tt 5 | 5 |
| planted faults | 8 | cell_well_on_input_headroom 157, clock_monitor_cap_tenfold 125, header_gate_on_enable 85, over_voltage_first_decision 4, over_voltage_tap_low 86, pgood_three_decisions 6, pump_units_5um_model_vopen 70, reference_check_unconnected 173 | 706 |
| all | 69 | | 18085 |

The planted fault model_level_held runs tests/model.test in Icarus and has
no bench run folder; signoff's faults check took 177 s for all nine.

doc/notes.md, failures 54 to 67, 73, 83 and 85, records the levers taken and those
measured and not adopted.

### 3.6 Design benches

The blocks were also run alone with their design benches, by hand in plain
ngspice with the kit's corner models or through `signoff sim
bench/milbo_design.toml`, during design. The transfer cell's drop
(bench/cell.sp, OUT at 2 V) follows.

| Corner | 1 uA | 2.5 uA | 5 uA | 10 uA | 25 uA |
|---|---|---|---|---|---|
| tt | 0.572 V | 0.618 V | 0.659 V | 0.708 V | 0.794 V |
| ss_cold | 0.690 V | 0.730 V | 0.768 V | 0.813 V | 0.894 V |
| ff_cold | 0.568 V | 0.607 V | 0.643 V | 0.687 V | 0.765 V |
| ff_hot | 0.403 V | 0.457 V | 0.505 V | 0.563 V | 0.660 V |

The clock generator (bench/clkgen.sp, run with the thirteen-node branch
schematics as load before the core was drawn) keeps its
non-overlap gaps between 0.60 and 0.89 ns at the four corners, its slowest
edge at ss_cold is 1.36 ns, and with the macro disabled at ff_hot it draws
7.1 nA (drive 1) and 21.3 nA (drive 5) from VDD. The comparators
(bench/comparator.sp, with the divider) flip between 1.9856 and 1.9866 V
(regulation) and 1.9186 and 1.9206 V (power good) over the corners, decide
within 2.1 ns, and draw 16 to 29 uA together while clocked (before the third,
over-voltage, comparator of the same cell was added). After a 2 V/us
ramp (bench/tap_ramp.sp) both taps are within 2.6 mV of a held divider,
referred to VOUT, at the four corners.

The protection blocks have design benches of their own (bench/power_on.sp,
bench/reference_check.sp, bench/clock_monitor.sp), run at the four corners and
the crossings through `signoff sim bench/milbo_design.toml`, and
bench/flop_supply.sp gives the sequencer flip-flop's lowest working supply,
0.59 V at ss_cold. doc/notes.md, section 6, holds their figures. The design
bench vref_window runs the vref_fault deck with VREF stepped to levels inside
the reference window, at ff_cold (doc/notes.md, section 6.6), and regulate
was run over 32 mismatch samples at ff_cold and ff_hot for the over-voltage
margin (doc/notes.md, section 6.5). The design bench pump_fill holds the
drawn core disabled from an empty pump and gives how far it has filled to
rest after 1 ms and 1 s (doc/notes.md, section 3.3).

doc/transfer_tt.png, drawn by scripts/plot_transfer.gp (`make plots`) from
the transfer table of the CI run's sequence at tt, shows a regulation-branch
pulse: the last pumped node reg9 rises with PH1 and the output transfer to
VOUT falls in PH1, as planned. doc/notes.md gives the runs that the plan's
review asks for (section 2), the choice of the stage count (section 4) and
the crossings (section 5).

## 4 Use

Two commands do the whole set-up and the work on a fresh machine of this
project's kind (Debian with the IHP SG13G2 kit, ngspice, Yosys with read_slang,
Icarus, Magic, netgen, KLayout and the sign-off command installed):

| Command | What it does |
|---|---|
| `make sequence` | builds the sequencer netlist and the core's layout and runs the sequence bench at typical, printing its figures (about 11 minutes of one core) |
| `make test` | runs the project's own tests, builds everything and runs `signoff run` on signoff/milbo_core.toml and signoff/milbo.toml whole (72 minutes on 8 cores of a slow host in the CI run of 8b6ea44) |

`make bench BENCH=powerdown CORNER=ff_hot` runs any bench at one corner
(model and logic among them), `make flow` runs the OpenROAD flow on the
sequencer, `make plots RUN="..."` draws the datasheet curves from the run folders of a
whole sign-off run with gnuplot (Debian package gnuplot-nox),
`make layout` draws the core into build/layout/, and `make crossings` runs the
design benches at the crossings of bench/milbo_design.toml (outside CI).

The project needs the sign-off command `signoff`. Only its verdict SIGNOFF PASS
signs the macro off. SIGNOFF OPEN means that every failing item is on the list
of open items, signoff/pending, which CI prints before each run.

## 5 Layout of the repository

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| layout/ | the Magic script that draws the pump core |
| rtl/ | milbo_sequencer.sv |
| model/ | the real-number model, its wake-up testbench, and the model bench with its decks and fit |
| flow/ | the OpenROAD flow script, configuration and constraints of the sequencer |
| scripts/ | synthesis, netlist conversion, set-up, the sign-off wrapper, the crossings and the plots |
| bench/ | ngspice decks, their measurement script, the Icarus benches of the sequencer and the logic, and the design configuration with the crossings (milbo_design.toml, outside CI) |
| signoff/ | locked limits, the macro's and the core's configurations, and open items; CI signs off every configuration here |
| tests/ | own tests, with cases/, fixtures/ and the planted faults in faults/ |
| doc/ | datasheet, design review table, design notes and plots |
