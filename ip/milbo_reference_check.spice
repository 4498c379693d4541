* ==============================================================================
* milbo_reference_check.spice  --  VREF window check on the switched rail
* ==============================================================================

.subckt milbo_reference_check VREF VDDS VSS REF_BAD

* ------------------------------------------------------------------------------
* Pin pull-down
* ------------------------------------------------------------------------------
* An open VREF pin must fall faster than VOUT can follow, so that the
* over-voltage comparator trips ahead of the band's bottom. The sink draws
* 1.0 to 1.7 uA from a driven pin. The resistor's negative tempco and the
* thin NMOS's loss of mobility when hot cancel in part, so the current spreads
* by 1.6 over the corners where either device alone spreads by 2.2 to 2.8.
* The gate sits on VDDS, so the sink is off while disabled and draws nothing
* from VDD.
xsink_res  VREF     sink  VSS         rhigh        w=0.5u l=100u ; 270 kohm, sets most of the current
xsink      sink     VDDS  VSS   VSS   sg13_lv_nmos w=0.15u l=6u  ; long, its hot loss offsets the resistor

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
