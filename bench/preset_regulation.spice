* ==============================================================================
* preset_regulation.spice  --  Macro state in regulation, for .ic presets
* ==============================================================================
* Included by the benches that start in regulation, with CLK high at the
* operating point and EN high.

* VOUT starts at 1.980 V, between the power-good trip (1.92 V) and the
* regulation trip (1.986 V), with every pumped node where regulation at tt
* leaves it between pulses (PH1 low, PH2 high). Other corners settle within a
* few periods. The divider taps and the comparator references settle in the
* operating point, so the mismatch of each sample is in the preset.
.ic v(vout) = 1.980
.ic v(xdut.xcore.reg1) = 0.651
.ic v(xdut.xcore.reg2) = 1.424
.ic v(xdut.xcore.reg3) = 0.909
.ic v(xdut.xcore.reg4) = 1.684
.ic v(xdut.xcore.reg5) = 1.169
.ic v(xdut.xcore.reg6) = 1.974
.ic v(xdut.xcore.reg7) = 1.460
.ic v(xdut.xcore.reg8) = 2.288
.ic v(xdut.xcore.reg9) = 1.763
.ic v(xdut.xcore.boost1) = 0.705
.ic v(xdut.xcore.boost2) = 1.228
.ic v(xdut.xcore.boost3) = 0.759
.ic v(xdut.xcore.boost4) = 1.495
.ic v(xdut.xcore.boost5) = 1.027
.ic v(xdut.xcore.boost6) = 1.824
.ic v(xdut.xcore.boost7) = 1.356
.ic v(xdut.xcore.boost8) = 2.186
.ic v(xdut.xcore.boost9) = 1.707

* Sequencer: running, power good, boost rule armed, no count under way,
* over-voltage flag clear. With CLK high each flip-flop's master latch holds
* its state (net4 = Q, net6 = not Q) and the slave passes it.
.ic v(xdut.xsequencer.xsync_0_reg.net4) = {vdd}        v(xdut.xsequencer.xsync_0_reg.net6) = 0
.ic v(xdut.xsequencer.xrun_reg.net4) = {vdd}           v(xdut.xsequencer.xrun_reg.net6) = 0
.ic v(xdut.xsequencer.xpgood_reg.net4) = {vdd}         v(xdut.xsequencer.xpgood_reg.net6) = 0
.ic v(xdut.xsequencer.xarmed_reg.net4) = {vdd}         v(xdut.xsequencer.xarmed_reg.net6) = 0
.ic v(xdut.xsequencer.xstreak_0_reg.net4) = 0          v(xdut.xsequencer.xstreak_0_reg.net6) = {vdd}
.ic v(xdut.xsequencer.xstreak_1_reg.net4) = 0          v(xdut.xsequencer.xstreak_1_reg.net6) = {vdd}
.ic v(xdut.xsequencer.xpg_count_0_reg.net4) = 0        v(xdut.xsequencer.xpg_count_0_reg.net6) = {vdd}
.ic v(xdut.xsequencer.xpg_count_1_reg.net4) = 0        v(xdut.xsequencer.xpg_count_1_reg.net6) = {vdd}
.ic v(xdut.xsequencer.xover_reg.net4) = 0              v(xdut.xsequencer.xover_reg.net6) = {vdd}

* Clock gates closed (their latches hold with CLK high); comparator outputs
* as the preset VOUT decides them: regulation low, power good high,
* over-voltage low
.ic v(xdut.xsequencer.xgate_reg.int_gate) = 0          v(xdut.xsequencer.xgate_reg.net1) = {vdd}
.ic v(xdut.xsequencer.xgate_boost.int_gate) = 0        v(xdut.xsequencer.xgate_boost.net1) = {vdd}
.ic v(xdut.xcmp_reg.q) = 0                             v(xdut.xcmp_reg.qb) = {vdd}
.ic v(xdut.xcmp_pg.q) = {vdd}                          v(xdut.xcmp_pg.qb) = 0
.ic v(xdut.xcmp_ov.q) = 0                              v(xdut.xcmp_ov.qb) = {vdd}

* Clock monitor: both ramps as the running clock leaves them with CLK high
.ic v(xdut.xclock_mon.ramp_low) = 0                    v(xdut.xclock_mon.ramp_high) = {vdd}

* Protections as regulation leaves them: power-on detector tripped, VREF in
* its window, clock present. The power-on detector's hysteresis makes it
* bistable, and without these the operating point at ss_cold found no
* solution in one mismatch sample.
.ic v(xdut.xpower_on.sense) = 0                        v(xdut.xpower_on.detect) = {vdd}
.ic v(xdut.rail_low) = 0                               v(xdut.ref_bad) = 0
.ic v(xdut.xref_check.missing) = 0                     v(xdut.xref_check.present) = {vdd}
.ic v(xdut.xref_check.in_range) = {vdd}                v(xdut.clock_missing) = 0
