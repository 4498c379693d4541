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

RESULTS_TABLE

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
