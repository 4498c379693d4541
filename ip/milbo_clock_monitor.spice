* ==============================================================================
* milbo_clock_monitor.spice  --  Missing-clock detector on the switched rail
* ==============================================================================

.subckt milbo_clock_monitor CLK VDDS VSS CLOCK_MISSING

* ------------------------------------------------------------------------------
* Clock stopped low
* ------------------------------------------------------------------------------
* A weak thick-oxide source charges ramp_low, and every high phase of CLK
* empties it again. The reset switch is kept at minimum length because the
* kit's LV NMOS leaks about ten times less at 0.13 um than at 0.5 um when hot.
xsource     ramp_low  VSS       VDDS VDDS  sg13_hv_pmos  w=0.3u  l=15u   ; 85 nA at tt, 40 to 160 nA over the corners
xreset      ramp_low  CLK       VSS  VSS   sg13_lv_nmos  w=0.15u l=0.13u ; 35 fF emptied in 1 ns, 1 nA off at ff_hot
xcap_low    ramp_low  VSS                  cap_cmim      w=4.6u  l=4.6u  ; 33 fF, detect time 130 to 550 ns with the source
xsense_low  low_ok    ramp_low  VDDS VSS   sg13g2_inv_1

* ------------------------------------------------------------------------------
* Clock stopped high
* ------------------------------------------------------------------------------
* The mirror image: a weak sink discharges ramp_high, and every low phase of
* CLK refills it. A PMOS preset avoids a clock inverter on VDDS. The capacitor
* is returned to VDDS, so ramp_high rises with the rail at enable and CLOCK_MISSING
* does not pulse before the first low phase.
xsink       ramp_high VDDS      VSS  VSS   sg13_hv_nmos  w=0.3u  l=50u   ; 85 nA at tt, the source's current at L=50u
xpreset     ramp_high CLK       VDDS VDDS  sg13_lv_pmos  w=0.15u l=0.13u ; 27 fF refilled in about 1 ns
xcap_high   ramp_high VDDS                 cap_cmim      w=4u    l=4u    ; 25 fF, smaller because the sink falls further at ss
xsense_high high_fail ramp_high VDDS VSS   sg13g2_inv_1
xhigh_ok    high_ok   high_fail VDDS VSS   sg13g2_inv_1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xmissing    CLOCK_MISSING low_ok high_ok VDDS VSS  sg13g2_nand2_1

* estimated wiring
cwire_low   ramp_low  VSS 2f
cwire_high  ramp_high VDDS 2f

.ends milbo_clock_monitor
