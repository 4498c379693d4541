* ==============================================================================
* milbo_reference_check.spice  --  VREF window check on the switched rail
* ==============================================================================

.subckt milbo_reference_check VREF VDDS VSS REF_BAD

* ------------------------------------------------------------------------------
* Pin pull-down
* ------------------------------------------------------------------------------
* An open VREF pin is discharged to VSS, so it reads as missing. The gates sit
* on VDDS, so the pull-down is off and draws only leakage while disabled.
xbleed1    VREF     VDDS  bleed1  VSS   sg13_hv_nmos w=0.3u l=50u  ; 150 um in all, 29 nA at tt and 53 nA at ff
xbleed2    bleed1   VDDS  bleed2  VSS   sg13_hv_nmos w=0.3u l=50u  ; 150 um in all, 29 nA at tt and 53 nA at ff
xbleed3    bleed2   VDDS  VSS     VSS   sg13_hv_nmos w=0.3u l=50u  ; 150 um in all, 29 nA at tt and 53 nA at ff

* ------------------------------------------------------------------------------
* Presence detector
* ------------------------------------------------------------------------------
* Both gates see VREF. The thick-oxide pull-up is nearly off at 0.6 V, so the
* branch draws about 8 nA at tt, and it is strong enough below the trip to keep
* the lag in a sweep of 0.3 V/us within 60 mV.
xlow_up    missing  VREF  VDDS    VDDS  sg13_hv_pmos w=0.3u l=1.5u ; trip 0.28 to 0.40 V over the corners
xlow_down  missing  VREF  VSS     VSS   sg13_lv_nmos w=0.3u l=6u   ; low threshold of a long thin-oxide device

* ------------------------------------------------------------------------------
* High detector
* ------------------------------------------------------------------------------
* The trip sits where the pull-up, in subthreshold, meets the long thick-oxide
* pull-down. It follows VDDS, from 0.74 V at ss and 1.08 V to 1.06 V at ff and
* 1.32 V, so VREF stepped to VDD is caught at every corner.
xhigh_up   in_range VREF  VDDS    VDDS  sg13_lv_pmos w=4u   l=0.5u ; wide, holds the trip above 0.7 V at ss
xhigh_down in_range VREF  VSS     VSS   sg13_hv_nmos w=0.3u l=5u   ; 13 nA at 0.6 V and tt

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xpresent   present  missing           VDDS VSS  sg13g2_inv_1
xbad_gate  REF_BAD  present in_range  VDDS VSS  sg13g2_nand2_1

.ends milbo_reference_check
