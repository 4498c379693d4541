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
consecutive requests.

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

## 2 Pins

The macro has the following pins.

| Pin   | Direction | Level          | Function                                        |
|-------|-----------|----------------|-------------------------------------------------|
| VDD   | supply    | 1.08 to 1.32 V | core supply                                     |
| VSS   | ground    | 0 V            | ground and substrate                            |
| CLK   | input     | VDD            | 50 MHz clock, may run while disabled            |
| EN    | input     | VDD            | enable, asynchronous, active high               |
| VREF  | input     | 0.6 V          | reference, must be driven while EN is high      |
| VOUT  | output    | 0 to 2.12 V    | gate rail, 10 pF and 2 uA load                  |
| PGOOD | output    | VDD            | power good, active high, valid while CLK runs   |

## 3 Results

The whole macro runs on transistors. The pump core (both branches and the
discharge switch) is drawn by layout/milbo_pump_core.tcl, passes the kit's DRC
and LVS in signoff/milbo_core.toml, and every macro bench simulates its
capacitance-only extraction. The clock generators, divider, comparators and
the top level are hand-written subcircuits of kit devices with estimated
wiring, and the sequencer is the kit's standard cells. Every binding transistor
row of the specification is met at its corners, and so are the model, logic
and flow rows. Both configurations end SIGNOFF PASS in the CI run of commit
ff15efc on 2026-12-23. The efficiency stretch rows are missed and gate
nothing; signoff/pending lists them with the other open items.
doc/datasheet.md is the macro's datasheet.

The figures below come from one CI run, `HOME=$(mktemp -d) CI=true bash
.ci/run` in a fresh clone of commit 0bdc980 on 2026-12-23, which ran `make
test`: `signoff run signoff/milbo_core.toml` ended SIGNOFF PASS and `signoff
run signoff/milbo.toml` SIGNOFF OPEN. They are read from the reports
(build/signoff/NAME/spec/table.md and values.csv) and the run folders. The
sign-off table marks the macro rows "schematic" because blocks other than the
core are schematics; the cells.spice of every macro run holds the core as
extracted by Magic.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function (1 = done) | at least 1 | 1 | 1 | 1 | 1 | met |
| wake (us) | at most 6 | 1.366 | 2.886 | 0.905 | 0.825 | met |
| vout_mean (V) | 1.88 to 2.12 | 1.9852 | 1.9815 | 1.9882 | 1.9885 | met |
| vout_mean_mismatch, 8 samples (V) | 1.88 to 2.12 | 1.9804 to 2.0002 | 1.9622 to 1.9757 | 1.9829 to 2.0007 | 1.9811 to 2.0005 | met |
| ripple (mV) | at most 80 | 16.4 | 9.6 | 21.7 | 26.0 | met |
| power_down (us) | at most 1.0 | 0.040 | 0.079 | 0.021 | 0.030 | met |
| idd_regulation (uA) | at most 140 | 81.0 | | | | met |
| idd_power_down (nA) | at most 500 | | | | 64.4 | met |
| oxide_stress (V) | at most 3.3 | 2.946 | 2.933 | 3.001 | 2.929 | met at ff_cold, where it is judged |
| headroom (V) | at least 2.4 | | 3.874 | | | met |
| core_headroom, drawn core alone (V) | at least 2.4 | 5.035 | 3.646 | 5.781 | 6.654 | met (milbo_core) |
| wake_fast, stretch (us) | at most 3.0 | 1.366 | 2.886 | 0.905 | 0.825 | met |
| efficiency, stretch (%) | at least 8 | 4.08 | | | | missed |

The sequence bench enables at 0.2 us from a discharged macro, averages VOUT
over 4.5 to 6.5 us and disables at 6.5 us. The VOUT peak within 1 us of
PGOOD is 1.989 / 1.984 / 1.995 / 1.997 V, and the lowest pump node, about
0.15 us after enable, is -0.40 / -0.19 / -0.55 / -0.54 V at tt / ss_cold /
ff_cold / ff_hot. The n-wells, which follow the higher node of each cell, stay
higher; the row well_floor holds them above -0.3 V (doc/notes.md, section
3.2). The regulate bench starts
from an operating point with VOUT at 1.90 V and the pump nodes preset, so each
sample runs 0.9 us; PGOOD rose 0.11 to 0.19 us into the run, and the window,
from 0.2 us after PGOOD to the end, was 0.51 to 0.59 us long. The
oxide-stress figure is the envelope of every pump node and every pumping
capacitor, sampled at 1 ns with the step capped at 50 ps. pump_load starts
from its free-running state at ss_cold and averages its last microsecond; it
still rose 4.8 mV over its last 2 us. core_headroom holds the drawn core's
output at 2.4 V and at 3.0 V and finds where its surplus over the 2 uA sink
and the divider falls to zero, on the line through the two points.

The powerdown bench at ff_hot starts from the disabled operating point with
CLK running at the pin, and prints the current of each rail over its last
microsecond.

| Rail | Current |
|---|---|
| VDD pin of the macro (idd_pd_na) | 64.4 nA |
| switched rail VDDS, the header's channel (idd_vdds_pd_na) | 4.3 nA |
| the bench's CLK and EN buffers, outside the macro (idd_buffers_pd_na) | 5189 nA |

The drawn core measures 205.4 x 295.5 um (60702 um2). Its extraction adds
1625 fF of wiring in all, 34 to 49 fF on a regulation node, 72 to 100 fF on a
boost node and 26 fF on VOUT. doc/pump_core_layout.png, drawn by
scripts/plot_layout.py from the GDS of `make layout`, shows the two rows of
transfer cells with the discharge switch above the 12 x 14 array of unit
capacitors, whose outer ring of 48 units is dummies on VSS.

Both planted faults were caught in that run: tests/faults/core_cap_plate_open
.patch (a unit capacitor's top plate left off boost9) by LVS of the core, and
tests/faults/header_gate_on_enable.patch (the rail header's gate on EN) by
idd_power_down, whose run read 104.8 uA when it was tried by hand at ff_hot.

That CI run took 34 minutes on 8 cores; `signoff run` took 254 s for the
core and 1813 s for the macro. Each ngspice run is one thread, so a bench
run's wall time is also its CPU time, 212 core-minutes in all.

| Bench | Runs | Seconds a run | Simulated |
|---|---|---|---|
| sequence | 4 corners | 1356 (tt), 1495 (ss_cold), 1321 (ff_cold), 1329 (ff_hot) | 7 us |
| regulate | 8 samples at 4 corners | 167 to 215 | 0.9 us |
| powerdown | ff_hot | 244 | 1.5 us |
| pump_load | ss_cold | 156 | 4 us |
| core_headroom | 4 corners | 218 to 246 | 4 us |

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
within 2.1 ns, and draw 16 to 29 uA together while clocked. After a 2 V/us
ramp (bench/tap_ramp.sp) both taps are within 2.6 mV of a held divider,
referred to VOUT, at the four corners.

doc/transfer_tt.png, drawn by scripts/plot_transfer.gp from the transfer
table of the CI run's sequence at tt, shows a regulation-branch pulse at
4.507 us: the last pumped node reg9 rises with PH1 and the output transfer to
VOUT falls in PH1, as planned. doc/notes.md gives the runs that the plan's
review asks for (section 2), the choice of the stage count (section 4) and
the crossings (section 5).

The model, logic and flow figures below come from the CI run of ff15efc,
whose transistor figures equal those above. That run took 62 minutes on 8
cores and 385 core-minutes of bench runs, on a machine that ran slower than
for 7a11863 (sequence 2030 to 2213 s a corner against 1321 to 1495 s). The
model bench took 464 to 793 s a corner, powerdown 415 s, pump_load 240 s,
flow 91 s and logic 2 s, and the three planted faults of signoff/milbo.toml
324 s. The CI time is above the aim of about 220 core-minutes.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model_wake (%) | at most 15 | 8.83 | 11.12 | 4.46 | 4.90 |
| model_vopen, project row (V) | at least 2.4 | 6.32 | 4.20 | 7.35 | 8.35 |
| logic_bench (failures) | 0 | 0 | | | |
| logic_reset (unknown outputs) | 0 | 0 | | | |
| flow_violations | 0 | 0 | | | |
| flow_setup (ns) | at least 0 | 5.901 | | | |
| flow_hold (ns) | at least 0 | 0.126 | | | |

The model bench (model/model_bench.tcl) fits each branch of the extracted
core as a Thevenin source, runs the model (model/milbo_model.sv with the
sequencer RTL) in Icarus, and runs the whole macro with the extracted core
for the transistors' wake-up. The logic bench (bench/logic.tcl) runs a
self-checking testbench around the model with a strong and a weak pump, and
the reset test on the RTL and on the kit-cell netlist. The flow script
(flow/run_flow.tcl) takes the sequencer through the stock OpenROAD flow and
times the result at the slow and fast Liberty corners with a 5 % derate.

Three more planted faults come with these parts:
tests/faults/pgood_three_decisions.patch (power good after three decisions)
is caught by logic_bench, tests/faults/cell_well_on_input.patch (the
transfer cell's well on its input, in schematic and layout alike, so LVS
still matches) by headroom at ss_cold, and tests/faults/pump_units_5um.patch
(the active pumping units drawn at 5 um a side in place of 15 um, again in
both views) by model_vopen. The last one moves the model: a `signoff sim` of
the model bench at ss_cold on a patched copy fitted the regulation branch at
0.80 V and 886 kohm and the boost branch at 4.21 V and 668 kohm, against
4.20 V and 481 kohm and 4.58 V and 302 kohm for the drawn core. Headroom
does not catch that slip (3.51 V), because the boost branch alone still
carries the load. The cell-well slip leaves a pump too collapsed for the
fit (doc/notes.md, failure 45).

The project row well_floor holds the lowest transfer-cell n-well above
-0.3 V over the sequence bench (figure vwell_min_v). Runs of the deck's first
0.8 us gave -0.17 / -0.03 / -0.22 / -0.18 V at tt / ss_cold / ff_cold /
ff_hot (doc/notes.md, section 3.2).

## 4 Use

Two commands do the whole set-up and the work on a fresh machine of this
project's kind (Debian with the IHP SG13G2 kit, ngspice, Yosys with read_slang,
Icarus, Magic, netgen, KLayout and the sign-off command installed):

| Command | What it does |
|---|---|
| `make sequence` | builds the sequencer netlist and the core's layout and runs the sequence bench at typical, printing its figures (about 23 minutes of one core) |
| `make test` | runs the project's own tests, builds everything and runs `signoff run` on signoff/milbo_core.toml and signoff/milbo.toml whole (about 62 minutes on 8 cores in the CI run of ff15efc) |

`make bench BENCH=powerdown CORNER=ff_hot` runs any bench at one corner
(model and logic among them), `make flow` runs the OpenROAD flow on the
sequencer, `make plots RUN="..."` draws the datasheet curves from a whole
sign-off run,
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
