* ==============================================================================
* milbo_discharge.spice  --  Output discharge switch
* ==============================================================================
* VOUT reaches 2.12 V, so the switch is thick oxide at L 0.6 um, where the 3.3 V
* rating holds. The gate swings to VDD from an always-on gate.

.subckt milbo_discharge VOUT DIS VSS
* 40 um: 20 pF and the pump's forward charge below 100 mV in 0.5 us at ss_cold
xswitch  VOUT DIS VSS VSS  sg13_hv_nmos  w=40u  l=0.6u  ng=4
* estimated drain wiring
cpar_out VOUT VSS 5f
.ends milbo_discharge
