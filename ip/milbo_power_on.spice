* ==============================================================================
* milbo_power_on.spice  --  Power-on detector on the switched rail
* ==============================================================================

.subckt milbo_power_on VDD VDDS VSS RAIL_LOW

* ------------------------------------------------------------------------------
* Trip reference
* ------------------------------------------------------------------------------
* The trip is the gate voltage at which the thick-oxide device sinks the
* resistor current. The high-resistance poly falls to less than half from ss,
* -20 C to ff, 105 C, so its current rises where the threshold falls and the
* trip stays within 0.72 to 0.92 V on a 2 us ramp.
xres_top    VDD   load   VDD  rhigh         w=0.5u l=120u   ; 0.39 Mohm, sets the hysteresis
xres_trip   load  sense  VDD  rhigh         w=0.5u l=680u   ; 2.2 Mohm, 0.46 uA at 1.2 V when tripped
xsense      sense VDDS   VSS  VSS  sg13_hv_nmos w=1u   l=6u     ; trip near 0.8 V at tt, longer L raises it

* The resistor body is tied to VDD. Its 75 fF then rides up with VDD on a
* supply ramp, so sense is not left low, and rail_low is not released, before
* VDD is high enough for the gates to work.

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* The top resistor is shorted while rail_low is high, so the trip current is
* 18% higher on the way up than on the way down (about 35 mV on a slow ramp).
xhyst       load  detect VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u   ; shorts the top resistor

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* Both stages are skewed so that below about 0.4 V, where the kit gates have no
* defined level at ss, -20 C, leakage settles rail_low high. The strong side of
* each stage has the long channel and hence the lower threshold.
xdetect_p   detect sense VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ; weak pull-up
xdetect_n   detect sense VSS  VSS  sg13_lv_nmos w=1u    l=1u    ; strong pull-down
xout_p      RAIL_LOW detect VDD VDD sg13_lv_pmos w=2u  l=1u     ; strong pull-up
xout_n      RAIL_LOW detect VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; weak pull-down, ample for two NOR inputs

* The cap carries rail_low up with VDD while the pull-up is still in weak
* inversion. Without it rail_low dips below half of VDD near 0.3 V at ss, -20 C.
xout_cap    VDD   RAIL_LOW            cap_cmim      w=5u   l=5u     ; 37 fF, several times the gate load

.ends milbo_power_on
