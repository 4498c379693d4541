# Milbo

Milbo is a charge-pump macro on IHP SG13G2 that builds a regulated 2.0 V gate
rail (VOUT) from the 1.08 to 1.32 V core supply (VDD). The rail drives the
thick-oxide footer switches of a power-gated compute tile. The macro is off
while the tile sleeps and reaches regulation within 6 us of enable.

A Dickson pump of 13 pumped nodes with diode-connected thick-oxide PMOS cells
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
              |   +-----------------------------------+     |
              +---| milbo_pump_branch units=2 (reg)   |-----+---- reservoir 30 units --- VSS
              |   +-----------------------------------+     |
              +---| milbo_pump_branch units=10 (boost)|-----+---- milbo_discharge <-- DIS
                  +-----------------------------------+     |
                      ^ PH1/PH2            ^ PH1/PH2        +-- milbo_divider --+-- TAPPG --> milbo_comparator (pg) --+
                  +------------+    +-------------+                            +-- TAPREG -> milbo_comparator (reg) -+
                  |milbo_clkgen|    | milbo_clkgen|                                                                   |
                  |  drive=1   |    |   drive=5   |                                                                   |
                  +------------+    +-------------+                                                                   |
                        ^ gclk_reg       ^ gclk_boost                                                                 |
  CLK --NAND2(EN)--> milbo_sequencer (kit cells on switched rail VDDS) <------------- decisions ------------------------+
                        |
                        +--> pgood, run --> always-on AND2/NAND2 --> PGOOD, DIS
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

The first cut runs every block on transistors. At each corner the whole macro
enables, wakes and asserts PGOOD, and the regulation branch then skips pulses
around 1.95 to 1.99 V. No run of the whole macro reaches its regulation window
yet: ngspice stops each sequence, regulate and powerdown run with "timestep
too small", at power-up or at a comparator decision (doc/notes.md, failure
23). Every row but headroom is therefore open in signoff/pending, and nothing
here is signed off.

The figures below come from the runs of `make test` (`signoff run
signoff/milbo.toml`) in a fresh clone on 2026-12-23. Each was read from the
run's waveform table, up to the point where the run stopped, with the
procedures of bench/measure.tcl. They are schematic figures with estimated
parasitics.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| wake (us), up to the stop | at most 6 | 1.41 | 3.11 | 0.89 | 0.83 | no value: runs stop before EN falls |
| VOUT where the run stopped (V) | 1.88 to 2.12 | 1.955 | 1.989 | 1.958 | 1.935 | no regulation window reached |
| VOUT peak after enable (V) | at most 2.12 | 1.966 | 1.993 | 1.973 | 1.948 | up to the stop |
| pump stress, up to the stop (V) | at most 3.3 | 2.95 | 2.97 | 2.98 | 2.91 | oxide_stress is judged at ff_cold |
| run stopped at (us) | | 2.06 | 3.70 | 3.08 | 1.40 | ngspice "timestep too small" |

The headroom row is met on the schematic: pump_load at ss_cold gives a
free-running output of 4.85 V at the 2 uA load and the divider current
(vo_loaded_v, limit at least 2.4 V), still rising by 28 mV over its last
microsecond (vo_settle_mv), so the settled value is higher.

That `signoff run` took 1137 s on 8 cores. Its bench runs took, in seconds of
wall time: pump_load at ss_cold 936; sequence 204 (tt), 395 (ss_cold), 255
(ff_cold) and 135 (ff_hot); regulate samples 15 to 225; powerdown at ff_hot
13. The sequence, regulate and powerdown runs are short only because they
stop early; complete runs are expected to take several times as long.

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

doc/transfer_tt.png, drawn by scripts/plot_transfer.gp from the sequence run
at tt of the same clone, shows a
regulation-branch pulse: the last pumped node n13 rises with PH1 and the
output transfer to VOUT falls in PH1, as planned.


## 4 Use

Two commands do the whole set-up and the work on a fresh machine of this
project's kind (Debian with the IHP SG13G2 kit, ngspice, Yosys with read_slang
and the sign-off command installed):

| Command | What it does |
|---|---|
| `make sequence` | builds the sequencer netlist and runs the sequence bench at typical, printing its figures |
| `make test` | runs the project's own tests, builds everything and runs `signoff run signoff/milbo.toml` whole |

`make bench BENCH=powerdown CORNER=ff_hot` runs any bench at one corner.

The project needs the sign-off command `signoff`. Only its verdict SIGNOFF PASS
signs the macro off. SIGNOFF OPEN means that every failing item is on the list
of open items, signoff/pending, which CI prints before each run.

## 5 Layout of the repository

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| rtl/ | milbo_sequencer.sv |
| scripts/ | synthesis, netlist conversion, set-up and the sign-off wrapper |
| bench/ | ngspice decks and their measurement script |
| signoff/ | locked limits, configuration and open items |
| tests/ | own tests, with cases/ and fixtures/ |
| doc/ | design review table, design notes and plots |
