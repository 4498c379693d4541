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
requests. PGOOD is asserted after four consecutive power-good decisions with
no over-voltage flag set.

## 2 Features

- 2.0 V nominal output, 1.88 to 2.12 V untrimmed over process, supply,
  temperature and mismatch
- Wake-up from a discharged output and an empty pump (every node at 0 V, as
  after VDD rises) in 0.81 to 2.89 us, and in 0.71 to 2.65 us from rest after
  a sleep with VDD up
- Ripple at most 30 mV peak to peak at the specified load, 31 mV over
  mismatch
- 99 uA supply current in regulation at tt, 73 nA disabled at ff_hot with
  the clock running
- Holds the regulation trip up to 15 uA at tt, and VOUT at or above 1.955 V
  through a 2 to 10 uA step at ss_cold
- Output discharged below 100 mV within 0.08 us of disable
- No node or pumping capacitor above 3.3 V, with VREF stepped to VDD as well
- Power-on detector, reference check and clock monitor: PGOOD is low and the
  pump stopped while VDD is below 0.72 to 0.91 V, VREF is missing, open or
  high, or CLK has had no edge for 56 to 88 ns
- Over-voltage comparator: the pump stops at once while VOUT is above 2.057 V
  (2.028 to 2.086 V at four sigma), under the band's top, and PGOOD falls on
  the second high decision
- Synthesised sequencer on the kit's standard cells
- Real-number SystemVerilog model fitted per corner to the drawn pump core,
  checked against the transistors from an empty pump, from rest and on a
  re-enable, from 10 to 30 pF

## 3 Pins

The macro has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | VDD | 50 MHz clock, may run while disabled |
| EN | input | VDD | enable, asynchronous, active high |
| VREF | input | 0.6 V | reference; draws 1.0 to 1.7 uA while enabled; an open pin is pulled to VSS and reads as missing |
| VOUT | output | 0 to 2.12 V | gate rail |
| PGOOD | output | VDD | power good, active high; low while CLK is stopped, and after two over-voltage decisions (VOUT above 2.057 V) |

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

## 5 Operation

While EN is low, a static NAND2 at the CLK pin stops the clock ahead of
every other gate, the switched rail VDDS is off, DIS holds the discharge
switch on and PGOOD is low. When EN rises, the rail header turns on and a
power-on detector holds the sequencer in reset, with its clock stopped, until
VDDS passes 0.72 to 0.91 V. Two clock edges later the sequencer runs.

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

PGOOD rises after four consecutive high power-good decisions with the
over-voltage flag clear, and falls after four consecutive low ones, on a high
over-voltage decision while the flag is set (section 6), or at once when EN
falls or a protection resets the sequencer. When EN falls, DIS turns the
discharge switch on and VOUT falls below 100 mV within 0.1 us.

The sequencer's registers are listed below.

| Register | Bits | Function |
|---|---|---|
| sync | 2 | EN synchroniser; its last stage is run |
| armed | 1 | set at the first high power-good decision |
| streak | 2 | consecutive low regulation decisions once armed, cleared by a high regulation decision, saturating at 3 |
| pg_count | 2 | consecutive power-good decisions against the present PGOOD |
| over | 1 | over-voltage flag, set by a high over-voltage decision, cleared by a high regulation decision with the over-voltage decision low |
| pgood | 1 | power good, before the always-on output gate |

## 6 Protections

Three blocks on the switched rail hold the sequencer in reset, and PGOOD low,
through the reset gate. Reset stops the pump within the clock phase under way.
When the condition clears, the macro wakes up as after EN, from the charge left
on VOUT.

| Protection | Holds reset while |
|---|---|
| Power-on detector | VDDS is below its trip; VDDS follows VDD while EN is high, so this covers a supply ramp with EN high |
| Reference check | VREF is below the presence threshold or above the high threshold; an open VREF pin is pulled to VSS and reads as missing |
| Clock monitor | CLK has had no edge for the detect time, stopped high or low |

The thresholds and delays at the four corners are given below, from the
blocks' design benches (doc/notes.md, section 6). The power-on trip is taken
on a 2 us ramp of VDD and VDDS together, and the clock monitor's detect time
from the last edge at the CLK pin.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Power-on trip, rising VDDS | 0.809 V | 0.877 V | 0.797 V | 0.731 V |
| Power-on release, falling VDDS | 0.656 V | 0.690 V | 0.655 V | 0.602 V |
| VREF presence threshold | 0.346 V | 0.307 V | 0.384 V | 0.389 V |
| VREF high threshold | 0.876 V | 0.740 V | 0.981 V | 1.061 V |
| VREF pin current at 0.6 V, enabled | 1.31 uA | 1.04 uA | 1.65 uA | 1.63 uA |
| Open VREF pin, fall rate | 0.384 V/us | 0.334 V/us | 0.435 V/us | 0.443 V/us |
| Clock monitor detect, CLK stopped high | 76.6 ns | 84.2 ns | 57.1 ns | 87.6 ns |
| Clock monitor detect, CLK stopped low | 78.6 ns | 88.4 ns | 55.6 ns | 81.6 ns |

The sequencer's flip-flop works down to 0.59 V at ss_cold, so the power-on
trip clears it by 130 mV or more. The clock monitor never trips on a running
clock of 50 % duty above 9 MHz, and draws 0.33 uA at tt. With CLK stopped in
regulation PGOOD fell 82 ns after the last edge at tt and ff_hot with 15 uA
at VOUT, and 102 ns after it at ss_cold with 10 uA, with VOUT at 1.909 V or
above, before VOUT left the band (design runs of bench/clock_stop.sp,
doc/notes.md, section 6.4). The load limits of section 7 are those at which
the monitor acts first.

An open VREF pin falls faster than VOUT can follow at 15 uA, so the over-voltage
comparator catches it before the presence threshold does. In design runs of
bench/vref_open.sp (doc/notes.md, section 6.3) PGOOD fell 42 to 83 ns after
the pin was released at 2 uA, with VOUT at 1.972 V or above, and 122 ns after
it at 15 uA and tt, with VOUT at 1.905 V. The presence threshold
then resets the sequencer 0.53 to 1.16 us after the release. The pin current
drops VREF by 1.0 to 1.7 mV across a 1 kohm source, which lowers VOUT by 3.4
to 5.6 mV.

A fourth protection acts on VOUT. A third comparator decides the divider's
28/96 tap against VREF on the comparators' clock, a trip at 2.057 V with VREF
at 0.6 V, 71 mV above the regulation trip and 63 mV under the band's top. A
high decision stops both branches at once, as a high regulation decision
does, and sets the over-voltage flag, which the next high regulation decision
clears. PGOOD falls on a high over-voltage decision while the flag is set,
the second such decision at the earliest, and rises again after four
decisions in a row with power good high and the flag clear. The trip is a
ratio of the divider, so it moves with mismatch only: 2.028 to 2.086 V at four
sigma (doc/notes.md, section 6.5). A regulation comparator that never
decides high therefore leaves VOUT near 2.06 V, in the band, with PGOOD low
as a flagged fault after one edge, until EN is cycled. A VOUT driven above
the band from outside reads as not good.

The protections' rows run on the whole macro in CI: regulate_reset and
regulate_over at every corner and sample, late_vref, vdd_ramp, vref_fault,
vref_open, overdrive and clock_stop at the corners named in section 8, which
gives their figures.

## 7 Operating conditions

The macro is specified under the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 105 | C |
| CLK frequency | 10 | 50 | | MHz |
| VREF, PGOOD true at four sigma (section 10) | 0.596 | 0.600 | 0.609 | V |
| Load capacitance at VOUT | | 10 | 30 | pF |
| Load current at VOUT, ss_cold | | 2 | 10 | uA |
| Load current at VOUT, tt, ff_cold and ff_hot | | 2 | 15 | uA |

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C, capacitors bcs),
ff_cold (1.32 V, -20 C, capacitors wcs) and ff_hot (1.32 V, 105 C, capacitors
wcs).

The rows hold at the 10 pF load and 2 uA. The load-current limits are the
loads up to which regulation holds and PGOOD stays true when CLK stops or the
VREF pin opens: the load_step and clock_stop rows run 10 uA at ss_cold, and
design runs at tt ran 15 uA (doc/notes.md, sections 6.3 and 6.4). The lowest
CLK frequency keeps the clock monitor quiet at every corner. At 30 pF the
transistors wake from an empty pump within 4.49 us at ss_cold, the slowest corner, in the model bench of the CI run
of section 8; the model is checked from 10 to 30 pF.

## 8 Electrical characteristics

The table gives every row of the specification and of the project with its
limit and the figure at each corner, under the conditions of section 7. The
view column says what was simulated. Extracted means the whole macro on
transistors with the drawn pump core extracted and the other blocks as
schematics with estimated wiring, as the sign-off report marks "schematic".
Every figure comes from the CI run of commit 31508f8 on 2026-12-25 (`signoff run
signoff/milbo_core.toml` and `signoff run signoff/milbo.toml` in a fresh
clone, both SIGNOFF PASS). Mismatch figures are the range over 8 fixed seeds.
The wake-up rows and well_floor start from a discharged output and an empty
pump, every node at 0 V as just after VDD rises, unless the row names another
state. After a sleep with VDD up the pump rests at its disabled operating
point and the macro wakes sooner (model_wake_rest and the model table below).

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| function_tt, function (1 = done) | at least 1 | 1 | 1 | 1 | 1 | extracted |
| wake, empty pump (us) | at most 6 | 1.366 | 2.886 | 0.905 | 0.805 | extracted |
| vout_mean (V) | 1.88 to 2.12 | 1.9720 | 1.9724 | 1.9738 | 1.9744 | extracted |
| vout_mean_mismatch, 8 samples (V) | 1.88 to 2.12 | 1.9777 to 1.9908 | 1.9751 to 1.9923 | 1.9812 to 1.9924 | 1.9845 to 1.9942 | extracted |
| ripple (mV) | at most 80 | 17.2 | 10.0 | 22.6 | 29.8 | extracted |
| power_down (us) | at most 1.0 | 0.040 | 0.079 | 0.021 | 0.030 | extracted |
| idd_regulation (uA) | at most 140 | 99.3 |  |  |  | extracted |
| idd_power_down (nA) | at most 500 |  |  |  | 73.4 | extracted |
| oxide_stress (V) | at most 3.3 | 3.011 | 2.988 | 2.988 | 2.921 | extracted, judged at ff_cold |
| headroom (V) | at least 2.4 |  | 3.868 |  |  | extracted |
| core_headroom, drawn core alone (V) | at least 2.4 | 4.947 | 3.655 | 5.611 | 6.459 | extracted core alone |
| model_wake, empty pump, 10 pF (%) | at most 15 | 0.05 | 1.42 | 0.05 | 4.91 | model and extracted |
| model_wake_load, empty pump, 30 pF (%) | at most 15 |  | 4.48 |  | 3.34 | model and extracted |
| model_wake_rest, from rest, 10 pF (%) | at most 15 | 1.68 | 3.06 | 2.53 | 5.61 | model and extracted |
| model_wake_again, re-enable 1 us after a disable, 10 pF (%) | at most 15 | 0.40 |  |  |  | model and extracted |
| model_wake_sleep, a disable and a 1000 s sleep against the transistors from rest, 10 pF (%) | at most 15 | 0.46 | 3.25 | 0.67 | 4.90 | model and extracted |
| model_vopen (V) | at least 2.4 |  | 4.102 |  |  | model fit of the extracted core |
| well_floor, empty pump (V) | at least -0.3 | -0.158 | -0.029 | -0.221 | -0.181 | extracted |
| load_step, lowest VOUT (V) | at least 1.88 |  | 1.9548 |  |  | extracted |
| load_step_pgood, PGOOD low (ns) | at most 0 |  | 0 |  |  | extracted |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 |  |  |  | model with the sequencer RTL; RTL and kit-cell netlist |
| flow_violations, flow_setup (ns), flow_hold (ns) | 0, at least 0, at least 0 | 0, 5.481, 0.119 |  |  |  | flow, slow and fast Liberty |
| wake_fast, stretch, empty pump (us) | at most 3.0 | 1.366 | 2.886 | 0.905 | 0.805 | extracted, met |
| efficiency, stretch (%) | at least 8 | 3.31 |  |  |  | extracted, missed |
| load_efficiency, stretch, 2 / 5 / 10 / 15 uA (%) | at least 8 | 3.61 / 5.36 / 5.84 / 5.97 |  |  |  | extracted, missed |
| regulate_pgood, PGOOD low in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | extracted |
| regulate_reset, a protection's reset in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | extracted |
| regulate_over, over-voltage decision high in regulation, 8 samples (ns) | at most 0 | 0 | 0 | 0 | 0 | extracted |
| late_vref, PGOOD high out of band (ns) | at most 0 | 0 |  |  |  | extracted |
| late_vref_wake, from VREF settled (us) | at most 6 | 1.289 |  |  |  | extracted |
| vdd_ramp_release, VDD at reset release (V) | at least 0.59 |  | 0.927 |  |  | extracted |
| vdd_ramp_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | extracted |
| vdd_ramp_stress (V) | at most 3.3 |  | 1.349 |  |  | extracted |
| vref_fault_stress (V) | at most 3.3 |  |  | 2.911 |  | extracted |
| vref_fault_vout (V) | at most 2.3 |  |  | 2.0012 |  | extracted |
| vref_fault_pgood, PGOOD high out of band (ns) | at most 0 |  |  | 0 |  | extracted |
| overdrive_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | extracted |
| overdrive_trip, VOUT at PGOOD's fall (V) | at most 2.12 |  | 2.0734 |  |  | extracted |
| vref_open, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | extracted |
| vref_open_reset, release to reset (ns) | at most 2000 |  | 1156 |  |  | extracted |
| clock_stop_detect, last CLK edge to PGOOD low (ns) | at most 1000 |  | 102.4 |  |  | extracted |
| clock_stop_pgood, PGOOD high out of band (ns) | at most 0 |  | 0 |  |  | extracted |

In regulation from a preset state (regulate bench), the 8 mismatch seeds at
each corner give the figures below.

| Figure over 8 samples | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Mean over the window (V) | 1.9777 to 1.9908 | 1.9751 to 1.9923 | 1.9812 to 1.9924 | 1.9845 to 1.9942 |
| Mean of the first 100 ns (V) | 1.9779 to 1.9906 | 1.9756 to 1.9945 | 1.9798 to 1.9941 | 1.9811 to 1.9988 |
| Mean of the last 100 ns (V) | 1.9766 to 1.9902 | 1.9752 to 1.9921 | 1.9799 to 1.9954 | 1.9860 to 1.9904 |
| Last less first 100 ns (mV) | -1.6 to 0.7 | -2.4 to 2.5 | -6.1 to 1.4 | -12.6 to 9.0 |
| Ripple, peak to peak (mV) | 14.5 to 18.3 | 7.8 to 12.1 | 19.7 to 23.9 | 27.0 to 30.5 |
| First high regulation decision (us into the run) | 0.007 to 0.027 | 0.008 to 0.088 | 0.006 to 0.026 | 0.007 to 0.027 |
| Supply current (uA) | 87.7 to 103.9 | 104.5 to 122.0 | 90.8 to 108.0 | 98.4 to 118.1 |

At tt the regulate bench gives the following figures against load.

| Load | Mean VOUT | First 100 ns | Last 100 ns | Ripple | Supply current | Efficiency |
|---|---|---|---|---|---|---|
| 2 uA | 1.9854 V | 1.9874 V | 1.9858 V | 15.8 mV | 91.6 uA | 3.61 % |
| 5 uA | 1.9818 V | 1.9828 V | 1.9816 V | 16.1 mV | 153.9 uA | 5.36 % |
| 10 uA | 1.9793 V | 1.9763 V | 1.9747 V | 39.3 mV | 282.5 uA | 5.84 % |
| 15 uA | 1.9729 V | 1.9732 V | 1.9750 V | 40.3 mV | 413.0 uA | 5.97 % |

A load step from 2 to 10 uA and back at ss_cold (load_step bench) keeps VOUT
at or above 1.9548 V and PGOOD high; VOUT averages 1.9708 V at 10 uA.

The model's parameters follow, fitted by the model bench to the extracted
core at each corner. Vopen is the asymptote of each branch running free into
the divider. Rout, gamma, the time-constant factor k and the empty pump's
inner level V_empty are fitted together to four runs charging the discharged
output at 10 pF: each branch alone and both together from an empty pump, and
both together from rest. Each run starts with the phases parked, as the
macro holds them. Each branch's pump charge C_pump is gamma times its
pumping capacitance C_b in the extracted netlist, and its time constant tau
is k Rout C_b. V_disabled is fitted to a run of both branches enabled again
1 us after a disable from the regulation preset, and t_rest to a run of the
core held disabled for 1 s after the same disable (doc/notes.md, section
3.4).

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Regulation branch Vopen (V) | 6.103 | 4.102 | 7.189 | 8.130 |
| Regulation branch Rout (kohm) | 299.7 | 357.3 | 248.1 | 247.4 |
| Regulation branch pump charge C_pump_reg (pF) | 3.73 | 3.10 | 4.64 | 4.52 |
| Regulation branch time constant tau_reg (ns) | 383 | 429 | 370 | 348 |
| Boost branch Vopen (V) | 6.315 | 4.462 | 7.375 | 8.298 |
| Boost branch Rout (kohm) | 109.7 | 156.2 | 75.2 | 82.8 |
| Boost branch pump charge C_pump_boost (pF) | 18.66 | 15.51 | 23.20 | 22.58 |
| Boost branch time constant tau_boost (ns) | 701 | 938 | 561 | 582 |
| gamma | 0.549 | 0.507 | 0.621 | 0.604 |
| Inner level of an empty pump V_empty (V) | -0.474 | -0.467 | -0.498 | -0.495 |
| Highest inner level after a disable V_disabled (V) | 0.486 | 0.583 | 0.416 | 0.358 |
| Disable after which the inner level is at rest t_rest (s) | 0.109 | 1198 | 0.599 | 2.60e-4 |
| Output capacitance without the load (pF) | 10.20 | 9.18 | 11.21 | 11.21 |
| Divider resistance (Mohm) | 3.967 | 5.515 | 3.314 | 2.482 |
| Discharge switch on resistance (ohm) | 1504 | 3200 | 749 | 992 |
| EN rising to the sequencer reset release (ns) | 72.5 | 128.5 | 52.6 | 44.2 |
| Model wake-up from an empty pump at 10 pF (us) | 1.365 | 2.845 | 0.905 | 0.845 |
| Transistor wake-up from an empty pump at 10 pF (us) | 1.366 | 2.886 | 0.905 | 0.805 |
| Model against transistors from an empty pump at 10 pF (%) | 0.05 | 1.42 | 0.05 | 4.91 |
| Model wake-up from rest at 10 pF (us) | 1.205 | 2.565 | 0.785 | 0.745 |
| Transistor wake-up from rest at 10 pF (us) | 1.226 | 2.646 | 0.805 | 0.705 |
| Model against transistors from rest at 10 pF (%) | 1.68 | 3.06 | 2.53 | 5.61 |
| Model wake-up on a re-enable at 10 pF (us) | 1.100 |  |  |  |
| Transistor wake-up on a re-enable at 10 pF (us) | 1.096 |  |  |  |
| Model against transistors on a re-enable at 10 pF (%) | 0.40 |  |  |  |
| Model wake-up after a disable and a 1000 s sleep at 10 pF (us) | 1.220 | 2.560 | 0.800 | 0.740 |
| Model after a 1000 s sleep against transistors from rest at 10 pF (%) | 0.46 | 3.25 | 0.67 | 4.90 |
| Model wake-up from an empty pump at 30 pF (us) |  | 4.285 |  | 1.225 |
| Transistor wake-up from an empty pump at 30 pF (us) |  | 4.486 |  | 1.185 |
| Model against transistors from an empty pump at 30 pF (%) |  | 4.48 |  | 3.34 |

The model is checked against the transistors from three states of the
pump. An empty pump has every node at 0 V, as just after VDD rises, and is
checked at 10 pF at every corner and at 30 pF at ss_cold and ff_hot. Rest is
the disabled operating point that a sleep with VDD up leaves, each pump node
k at VDD (1 - k/10), checked at 10 pF at every corner, and also against the
model's wake-up after a disable and a 1000 s sleep, by which its level is at
rest at tt, ff_cold and ff_hot and under 1 % of V_disabled above it at
ss_cold. A re-enable raises EN 1 us after a disable from regulation, checked
at 10 pF at tt. The model is within 5.7 % of the
transistors in every case. It does not model the ripple
within a period or the supply current (section 11).

## 9 Typical curves

The curves below are drawn by committed scripts from the run folders of a
sign-off run (`make plots RUN=...`).

Wake-up at the four corners from an empty pump, from EN rising at 0.1 us (scripts/plot_wake.gp,
CI run of 8e017d1):

![Wake-up](wake.png)

VOUT in regulation over the window of the sequence bench, with a detail of
the pulse skipping (scripts/plot_regulation.tcl, CI run of 8e017d1):

![Regulation](regulation.png)

Supply current, efficiency and mean VOUT at tt against load, from the
load_efficiency runs of the regulate bench (scripts/plot_load.tcl, CI run
of 8e017d1). The boost branch joins on the fourth consecutive request in
regulation, so VOUT holds the regulation trip up to 15 uA:

![Load](load.png)

The drawn pump core, 205.4 x 295.5 um, with the two rows of transfer cells
and the discharge switch above the 12 x 14 array of unit capacitors whose
outer ring is dummies (scripts/plot_layout.py, from `make layout`):

![Pump core layout](pump_core_layout.png)

## 10 Known limitations

The macro has the following known limitations. Each is what the macro does
when the condition is met, not a mode that it detects.

| Condition | Behaviour |
|---|---|
| VREF inside the reference window but outside 0.596 to 0.609 V | Every trip scales with VREF, so regulation and power good follow it off the 1.88 to 2.12 V band and PGOOD can be high with VOUT out of band; from about 0.70 V at ff_cold the pump nodes pass their 3.3 V rating. The macro has no reference of its own to check VREF against. The rule and the runs follow this table. |
| A divider fault that pulls the taps low | With VREF right, an open top resistor or a tap shorted to VSS reads low on all three comparators and runs the pump open loop, towards 3.65 V at ss_cold and 6.46 V at ff_hot for the drawn core into the 2 uA load (core_headroom). The over-voltage comparator shares the divider. A fault that lifts the taps, or a regulation comparator that never decides high, is stopped (section 6). |
| VREF rising slower than the wake-up | The reference check releases reset at the presence threshold (0.29 to 0.39 V), and power good compares with VREF as it is, so PGOOD can rise with VOUT below the band if VREF is still rising when the wake-up ends (0.8 us at the fast corners). VREF must pass from 0.4 V to 0.59 V within 0.8 us, or settle before EN rises. |
| Enable from a discharged pump | About 0.15 us after enable the first phase edges push the lowest pump node of a discharged chain 0.19 to 0.55 V below VSS. Each transfer cell's n-well follows the higher of the cell's two nodes and fell to at most 0.22 V below VSS in the first 0.8 us of the sequence bench at the four corners, where the well junction passes some femtocoulombs. The well junction is not in the simulated netlists, so its current and capacitance are estimates (doc/notes.md, section 3). |

The VREF rule follows from the divider's taps. The three trips are fixed
multiples of VREF, listed below with their values at 0.6 V and their
four-sigma spread at VOUT from mismatch (doc/notes.md, sections 6.5 and 6.6).

| Trip | Multiple of VREF | At VREF 0.6 V | Four-sigma spread |
|---|---|---|---|
| Power good, rising VOUT counts as good | 3.200 | 1.920 V | 27 mV |
| Regulation | 3.310 | 1.986 V | 28 mV |
| Over-voltage, PGOOD low from the second decision | 3.429 | 2.057 V | 29 mV |

PGOOD high means VOUT above the power-good trip and, from the second high
over-voltage decision on, below the over-voltage trip. That interval lies
inside 1.88 to 2.12 V for VREF from 0.5875 to 0.6183 V before mismatch, and
from 0.596 to 0.609 V at four sigma. VREF must stay within 0.596 to 0.609 V
while EN is high for PGOOD to be true.

Design runs at ff_cold, the stress corner, from regulation with 10 pF and
2 uA at VOUT, stepped VREF from 0.6 V to each level below and ran 1.9 us
after the step (vref_window in bench/milbo_design.toml, on the netlists of
commit 07071d6 with the drawn core extracted). VREF is read at the pin.

| VREF | VOUT at the end | Highest VOUT | Largest node or capacitor voltage | PGOOD at the end | PGOOD high out of band |
|---|---|---|---|---|---|
| 0.578 V | 1.9216 V | 2.0012 V | 2.911 V | high | 0 ns |
| 0.623 V | 2.0695 V | 2.0793 V | 3.002 V | high | 0 ns |
| 0.638 V | 2.1153 V | 2.1291 V | 3.136 V | high | 543 ns |
| 0.698 V | 2.3160 V | 2.3261 V | 3.278 V | high | 1782 ns |
| 0.798 V | 2.6435 V | 2.6539 V | 3.666 V | high | 1516 ns |
| 0.947 V | 3.1417 V | 3.1505 V | 4.142 V | high | 1156 ns |

At 0.798 and 0.947 V PGOOD falls while VOUT climbs through the scaled
power-good trip and rises again above it.

## 11 Integration

Three views of the macro are delivered.

| View | Files | Use |
|---|---|---|
| Schematic | ip/milbo_top.spice and the block subcircuits in ip/, the sequencer netlist build/rtl/milbo_sequencer.spice from `make rtl` | transistor simulation with ngspice and the kit's models |
| Extracted core | build/layout/milbo_pump_core.gds and its capacitance-only extraction build/layout/milbo_pump_core.spice from `make layout` | replaces the schematic of milbo_pump_core in transistor simulation, as every macro bench does |
| Model | model/milbo_model.sv with rtl/milbo_sequencer.sv and the kit's Verilog cells (sg13g2_udp.v, sg13g2_stdcell.v) | chip-level simulation in Icarus or any SystemVerilog simulator with real ports |

The model's pins are CLK, EN, VREF (real), VOUT (real) and PGOOD. Every
parameter is a required plusarg in SI units. The fitted ones come from the
model bench at the corner to be simulated (section 8), and the load is the
chip's own.

| Plusarg | Meaning | Source |
|---|---|---|
| +milbo_vopen_reg, +milbo_rout_reg | regulation branch Thevenin source | model bench fit |
| +milbo_vopen_boost, +milbo_rout_boost | boost branch Thevenin source | model bench fit |
| +milbo_c_pump_reg, +milbo_c_pump_boost | each branch's own pump charge, per volt of its inner level | model bench fit |
| +milbo_tau_reg, +milbo_tau_boost | time constant with which each branch's inner level follows VOUT while the branch runs | model bench fit |
| +milbo_v_empty | inner level of an empty pump | model bench fit |
| +milbo_v_disabled | highest inner level that a disable leaves, up to t_disabled after it | model bench fit |
| +milbo_t_disabled | time after a disable at which V_disabled was fitted | model bench, the disable of its fit |
| +milbo_t_rest | time after a disable at which the inner level reaches rest | model bench fit |
| +milbo_start_at_rest | 1 to start at rest, 0 to start with an empty pump | the chip, by the rule below |
| +milbo_c_out | reservoir and output wiring | model bench, measured |
| +milbo_r_divider, +milbo_ratio_reg, +milbo_ratio_pg, +milbo_ratio_ov | divider | model bench, measured |
| +milbo_r_discharge | discharge switch on resistance | model bench, measured |
| +milbo_t_reset | EN rising to the sequencer's reset release | model bench, measured |
| +milbo_vref_present, +milbo_vref_high | reference check's window | model bench, from the reference check's design bench |
| +milbo_t_clock_missing | clock monitor's detect time, the slower of CLK stopped high and low | model bench, from the clock monitor's design bench |
| +milbo_c_load, +milbo_i_load | load at VOUT | the chip |

The model's wake-up testbench (model/milbo_wake_tb.sv) raises EN at 0.2 us
and also requires +milbo_vref, the reference in volts, +milbo_stop, the end
of the run in seconds, and +milbo_off_for. With +milbo_off_for at 0 it
measures that wake-up. Otherwise EN falls 0.5 us after PGOOD first rises and
rises again after +milbo_off_for seconds, and the wake-up is measured from
that rise; for an off time over 0.2 us CLK stops from 0.1 us after the fall
to 0.1 us before the rise. The values that the model bench gave at each
corner in the CI run of section 8 follow; the model runs from this table
alone.

| Plusarg | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| +milbo_vopen_reg | 6.103 | 4.102 | 7.189 | 8.13 |
| +milbo_rout_reg | 2.997e+05 | 3.573e+05 | 2.481e+05 | 2.474e+05 |
| +milbo_vopen_boost | 6.315 | 4.462 | 7.375 | 8.298 |
| +milbo_rout_boost | 1.097e+05 | 1.562e+05 | 7.52e+04 | 8.279e+04 |
| +milbo_c_pump_reg | 3.732e-12 | 3.102e-12 | 4.641e-12 | 4.516e-12 |
| +milbo_c_pump_boost | 1.866e-11 | 1.551e-11 | 2.32e-11 | 2.258e-11 |
| +milbo_tau_reg | 3.831e-07 | 4.292e-07 | 3.698e-07 | 3.481e-07 |
| +milbo_tau_boost | 7.01e-07 | 9.379e-07 | 5.606e-07 | 5.824e-07 |
| +milbo_v_empty | -0.4741 | -0.4673 | -0.498 | -0.4945 |
| +milbo_v_disabled | 0.4864 | 0.5831 | 0.4156 | 0.3582 |
| +milbo_t_disabled | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| +milbo_t_rest | 0.1088 | 1198 | 0.5992 | 0.0002602 |
| +milbo_c_out | 1.02e-11 | 9.183e-12 | 1.121e-11 | 1.121e-11 |
| +milbo_r_divider | 3.967e+06 | 5.515e+06 | 3.314e+06 | 2.482e+06 |
| +milbo_ratio_reg | 0.302083 | 0.302083 | 0.302083 | 0.302083 |
| +milbo_ratio_pg | 0.3125 | 0.3125 | 0.3125 | 0.3125 |
| +milbo_ratio_ov | 0.291667 | 0.291667 | 0.291667 | 0.291667 |
| +milbo_r_discharge | 1504 | 3200 | 749.4 | 991.6 |
| +milbo_t_reset | 7.251e-08 | 1.285e-07 | 5.264e-08 | 4.419e-08 |
| +milbo_vref_present | 0.346 | 0.307 | 0.384 | 0.389 |
| +milbo_vref_high | 0.876 | 0.74 | 0.981 | 1.061 |
| +milbo_t_clock_missing | 7.86e-08 | 8.84e-08 | 5.71e-08 | 8.76e-08 |

The model, run from this table alone at tt with 10 pF and 2 uA, wakes in
1.365 us from an empty pump, 1.205 us from rest, 1.100 us on a re-enable
1 us after a disable and 1.220 us after a disable and a 1000 s sleep, as in
the model bench's own runs (README, section 3.3).

The model integrates

(C_out + C_load) dVOUT/dt = i_reg + i_boost - on_reg C_pump_reg (VOUT - s_reg)/tau_reg - on_boost C_pump_boost (VOUT - s_boost)/tau_boost - I_load - VOUT/R_divider - DIS VOUT/R_discharge

tau_b ds_b/dt = on_b (VOUT - s_b)

where each branch delivers 2 (Vopen - VOUT)/Rout while its gated clock is
high, and on_b is 1 through each clock period in which branch b's gated
clock passes. s_b is the inner level of branch b, the VOUT at which the
running branch would hold the charge of its pumped nodes: 0 V at rest and
V_empty for an empty pump. A level above VOUT shares its charge with VOUT at
once when its branch runs. While DIS is high each level is held at or below

s_max(t) = V_disabled ln(t_rest / t) / ln(t_rest / t_disabled)

for a time t since the disable between t_disabled and t_rest, V_disabled
before and 0 after, the drop of the pump's transfer cells draining as diodes
in weak inversion. C_pump_b is gamma times the pumping capacitance of branch b
in the extracted core and tau_b is k Rout_b times it (section 8). The model
is checked against the transistors at 10 pF at the four corners and at
30 pF at ss_cold and ff_hot (section 8), so C_load from 10 to 30 pF is its
range. It does not model ripple within a period or supply current.

The model starts with an empty pump, as just after VDD rises, or at rest
with +milbo_start_at_rest=1, and holds an empty pump's level while EN is
low. The transistors' pump fills from empty to rest while the macro is
disabled, within 1 s at tt and mostly within 1 ms at ff_hot, and at -20 C it
is still empty after 1 s (doc/notes.md, section 3.3). Set
+milbo_start_at_rest=1 for a simulation in which VDD has been up for longer
than that before the first enable, and 0 otherwise. After a disable the
level falls from V_disabled to rest by t_rest, which is fitted so that it
falls at least as fast as the pump's distance from rest over a 1 s drain
(doc/notes.md, section 3.4). After a disable and a sleep long enough for the
pump to reach rest the model wakes within 4.90 % of the transistors from
rest, worst at ff_hot (model_wake_sleep, a 1000 s sleep, past t_rest at tt,
ff_cold and ff_hot and leaving under 1 % of V_disabled at ss_cold; section
8); 1 us after a disable it is within 0.40 % of the transistors at tt and
4.11 % at ss_cold (README, section 3.3). For a sleep in between, its wake-up
lies between its own figures for those two cases; the transistors' is not
simulated there. While EN is low the model steps by a fiftieth of the time
since the disable, so a long sleep costs a simulation few events when CLK
stops during it; a running CLK costs its edges.

The sequencer goes through the kit's stock OpenROAD flow with
`tclsh flow/run_flow.tcl` (flow/config.mk and flow/constraint.sdc), at 50 MHz
with the slow and fast Liberty corners and a 5 % derate. The comparator
decisions are constrained to arrive at most 3.5 ns after the falling CLK
edge.
