* ==============================================================================
* milbo_clock_monitor.spice  --  Missing-clock detector on the switched rail
* ==============================================================================

.subckt milbo_clock_monitor CLK VDDS VSS CLOCK_MISSING

* ------------------------------------------------------------------------------
* Ramp current
* ------------------------------------------------------------------------------
* Long thin-oxide PMOS with the gate at VSS. Its 0.9 V or more of overdrive
* makes the current follow mobility more than threshold, and mobility falls
* when hot where the supply is highest, so the detect time spreads about 1.6
* times over the corners against 3 times for thick-oxide sources.
xsource     ramp_low  VSS       VDDS VDDS  sg13_lv_pmos  w=0.15u l=48u  ; 120 nA at tt
xcopy       bias_n    VSS       VDDS VDDS  sg13_lv_pmos  w=0.15u l=48u  ; the same current for the sink
xdiode      bias_n    bias_n    VSS  VSS   sg13_lv_nmos  w=0.5u  l=4u   ; long for a 1:1 mirror

* ------------------------------------------------------------------------------
* Clock stopped low
* ------------------------------------------------------------------------------
* Every high phase of CLK empties ramp_low. The reset switch is kept at
* minimum length because the kit's LV NMOS leaks about ten times less at
* 0.13 um than at 0.5 um when hot.
xreset      ramp_low  CLK       VSS  VSS   sg13_lv_nmos  w=0.15u l=0.13u
xcap_low    ramp_low  VSS                  cap_cmim      w=2u    l=2u   ; 6 fF with about 5 fF of gates and wiring
xsense_low  low_ok    ramp_low  VDDS VSS   sg13g2_inv_1

* ------------------------------------------------------------------------------
* Clock stopped high
* ------------------------------------------------------------------------------
* The mirror image: the mirrored current discharges ramp_high, and every low
* phase of CLK refills it. The capacitor is returned to VDDS, so ramp_high
* rises with the rail at enable and CLOCK_MISSING does not pulse before the
* first low phase.
xsink       ramp_high bias_n    VSS  VSS   sg13_lv_nmos  w=0.5u  l=6.5u
xpreset     ramp_high CLK       VDDS VDDS  sg13_lv_pmos  w=0.15u l=0.13u
xcap_high   ramp_high VDDS                 cap_cmim      w=2u    l=2u
xsense_high high_fail ramp_high VDDS VSS   sg13g2_inv_1
xhigh_ok    high_ok   high_fail VDDS VSS   sg13g2_inv_1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xmissing    CLOCK_MISSING low_ok high_ok VDDS VSS  sg13g2_nand2_1

* estimated wiring
cwire_low   ramp_low  VSS  2f
cwire_high  ramp_high VDDS 2f

.ends milbo_clock_monitor
