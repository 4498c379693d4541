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

The whole macro runs on transistors: every analog block as a hand-written
subcircuit of kit devices with estimated wiring and bottom-plate capacitance,
and the sequencer as the kit's standard cells. It enables, wakes, regulates
and disables at all four corners, and every binding transistor row of the
specification is met on the schematic. The pump core is not drawn yet, so no
row stands on an extracted core, and the model, logic and flow rows have no
bench yet: the verdict is SIGNOFF OPEN, and nothing here is signed off
(signoff/pending lists every open item).

The figures below come from one CI run, `HOME=$(mktemp -d) CI=true bash
.ci/run` in a fresh clone of commit 53e1293 on 2026-12-23, which ran `make
test` and so `signoff run signoff/milbo.toml` whole; they are read from its
report (build/signoff/milbo/spec/table.md) and its run folders. They are
schematic figures with estimated parasitics.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function (1 = done) | at least 1 | 1 | 1 | 1 | 1 | met |
| wake (us) | at most 6 | 1.446 | 3.166 | 0.905 | 0.845 | met |
| vout_mean (V) | 1.88 to 2.12 | 1.9851 | 1.9858 | 1.9876 | 1.9889 | met |
| vout_mean_mismatch, 8 samples (V) | 1.88 to 2.12 | 1.9766 to 2.0025 | 1.9760 to 2.0024 | 1.9798 to 2.0040 | 1.9778 to 2.0044 | met |
| ripple (mV) | at most 80 | 18.0 | 10.8 | 24.9 | 28.3 | met |
| power_down (us) | at most 1.0 | 0.040 | 0.080 | 0.021 | 0.030 | met |
| idd_regulation (uA) | at most 140 | 89.6 | | | | met |
| idd_power_down (nA) | at most 500 | | | | 59.1 | met |
| oxide_stress (V) | at most 3.3 | 2.950 | 2.977 | 2.979 | 2.906 | met at ff_cold, where it is judged |
| headroom (V) | at least 2.4 | | 4.851 | | | met |
| wake_fast, stretch (us) | at most 3.0 | 1.446 | 3.166 | 0.905 | 0.845 | missed at ss_cold |
| efficiency, stretch (%) | at least 8 | 3.69 | | | | missed |

The sequence bench enables at 0.2 us from a discharged macro, averages VOUT
over 7 to 9 us and disables at 9 us. The regulate bench starts from an
operating point with VOUT at 1.90 V and the pump nodes preset, so each sample
runs 1.1 us; PGOOD rose 0.11 to 0.21 us into the run, and the window, from
0.2 us after PGOOD to the end, was at least 0.69 us long. The oxide-stress
figure is the envelope of every pump node and every pumping capacitor,
sampled at 1 ns with the step capped at 50 ps, so it includes the PH1-edge
peaks. Headroom is the mean of the last microsecond of a 25 us free-running
pump_load run; it was still rising by 28 mV over its last 2 us (vo_settle_mv),
so the settled value is higher.

The powerdown bench at ff_hot starts from the disabled operating point with
CLK running at the pin, and prints the current of each rail over its second
microsecond.

| Rail | Current |
|---|---|
| VDD pin of the macro (idd_pd_na) | 59.1 nA |
| switched rail VDDS, the header's channel (idd_vdds_pd_na) | 4.3 nA |
| the bench's CLK and EN buffers, outside the macro (idd_buffers_pd_na) | 5188 nA |

That CI run took 48 min 53 s on 8 cores and 300 CPU-minutes; `signoff run`
took 2929 s of it. Each ngspice run is one thread, so a bench run's wall
time below is also its CPU time.

| Bench | Runs | Seconds a run | Simulated |
|---|---|---|---|
| sequence | 4 corners | 2142 (tt), 2312 (ss_cold), 2156 (ff_cold), 2114 (ff_hot) | 10.5 us |
| regulate | 8 samples at 4 corners | 208 to 323 | 1.1 us |
| powerdown | ff_hot | 303 | 2 us |
| pump_load | ss_cold | 903 | 25 us |

The blocks were also run alone with their design benches, by hand in plain
ngspice with the kit's corner models during design. The transfer cell's drop
(bench/cell.sp, OUT at 2 V) follows.

| Corner | 1 uA | 2.5 uA | 5 uA | 10 uA | 25 uA |
|---|---|---|---|---|---|
| tt | 0.572 V | 0.618 V | 0.659 V | 0.708 V | 0.794 V |
| ss_cold | 0.690 V | 0.730 V | 0.768 V | 0.813 V | 0.894 V |
| ff_cold | 0.568 V | 0.607 V | 0.643 V | 0.687 V | 0.765 V |
| ff_hot | 0.403 V | 0.457 V | 0.505 V | 0.563 V | 0.660 V |

The clock generator (bench/clkgen.sp, real branches as load) keeps its
non-overlap gaps between 0.60 and 0.89 ns at the four corners, its slowest
edge at ss_cold is 1.36 ns, and with the macro disabled at ff_hot it draws
7.1 nA (drive 1) and 21.3 nA (drive 5) from VDD. The comparators
(bench/comparator.sp, with the divider) flip between 1.9846 and 1.9886 V
(regulation) and 1.9176 and 1.9216 V (power good) over the corners, decide
within 2.2 ns, and draw 16 to 29 uA together while clocked.

doc/transfer_tt.png, drawn by scripts/plot_transfer.gp from the transfer
table of the CI run's sequence at tt, shows a regulation-branch pulse at
2.33 us: the last pumped node n13 rises with PH1 and the output transfer to
VOUT falls in PH1, as planned. doc/notes.md, section 2, gives the other runs
that the plan's review asks for.

## 4 Use

Two commands do the whole set-up and the work on a fresh machine of this
project's kind (Debian with the IHP SG13G2 kit, ngspice, Yosys with read_slang
and the sign-off command installed):

| Command | What it does |
|---|---|
| `make sequence` | builds the sequencer netlist and runs the sequence bench at typical, printing its figures (about 36 minutes of one core) |
| `make test` | runs the project's own tests, builds everything and runs `signoff run signoff/milbo.toml` whole (about 50 minutes on 8 cores) |

`make bench BENCH=powerdown CORNER=ff_hot` runs any bench at one corner.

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
| scripts/ | synthesis, netlist conversion, set-up, the sign-off wrapper, the crossings and the plots |
| bench/ | ngspice decks, their measurement script and the sequencer's Icarus bench |
| signoff/ | locked limits, the macro's and the core's configurations, the design benches with the crossings, and open items |
| tests/ | own tests, with cases/, fixtures/ and the planted faults in faults/ |
| doc/ | design review table, design notes and plots |
