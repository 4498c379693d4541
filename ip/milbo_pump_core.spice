* ==============================================================================
* milbo_pump_core.spice  --  Pump core: both branches and discharge switch
* ==============================================================================
* Drawn by layout/milbo_pump_core.tcl; the extraction supplies its wiring.

.subckt milbo_pump_core VDD VOUT PH1_REG PH2_REG PH1_BOOST PH2_BOOST DIS VSS

* ------------------------------------------------------------------------------
* Regulation branch, 9 pumped nodes
* ------------------------------------------------------------------------------
* 2 units a node: holds regulation alone at ss_cold, so the boost branch idles
xreg_cell1     VDD     reg1    VSS  milbo_pump_cell
xreg_cell2     reg1    reg2    VSS  milbo_pump_cell
xreg_cell3     reg2    reg3    VSS  milbo_pump_cell
xreg_cell4     reg3    reg4    VSS  milbo_pump_cell
xreg_cell5     reg4    reg5    VSS  milbo_pump_cell
xreg_cell6     reg5    reg6    VSS  milbo_pump_cell
xreg_cell7     reg6    reg7    VSS  milbo_pump_cell
xreg_cell8     reg7    reg8    VSS  milbo_pump_cell
xreg_cell9     reg8    reg9    VSS  milbo_pump_cell
xreg_cell10    reg9    VOUT    VSS  milbo_pump_cell
* odd nodes on PH1, even on PH2: the output transfer falls in PH1
xreg_cap1      reg1    PH1_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap2      reg2    PH2_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap3      reg3    PH1_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap4      reg4    PH2_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap5      reg5    PH1_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap6      reg6    PH2_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap7      reg7    PH1_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap8      reg8    PH2_REG    cap_cmim  w=15u  l=15u  m=2
xreg_cap9      reg9    PH1_REG    cap_cmim  w=15u  l=15u  m=4             ; twice the units: half the last node's step

* ------------------------------------------------------------------------------
* Boost branch, 9 pumped nodes
* ------------------------------------------------------------------------------
* 10 units a node: the wake-up current at ss_cold
xboost_cell1   VDD     boost1  VSS  milbo_pump_cell
xboost_cell2   boost1  boost2  VSS  milbo_pump_cell
xboost_cell3   boost2  boost3  VSS  milbo_pump_cell
xboost_cell4   boost3  boost4  VSS  milbo_pump_cell
xboost_cell5   boost4  boost5  VSS  milbo_pump_cell
xboost_cell6   boost5  boost6  VSS  milbo_pump_cell
xboost_cell7   boost6  boost7  VSS  milbo_pump_cell
xboost_cell8   boost7  boost8  VSS  milbo_pump_cell
xboost_cell9   boost8  boost9  VSS  milbo_pump_cell
xboost_cell10  boost9  VOUT    VSS  milbo_pump_cell
* odd nodes on PH1, even on PH2: the output transfer falls in PH1
xboost_cap1    boost1  PH1_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap2    boost2  PH2_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap3    boost3  PH1_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap4    boost4  PH2_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap5    boost5  PH1_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap6    boost6  PH2_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap7    boost7  PH1_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap8    boost8  PH2_BOOST  cap_cmim  w=15u  l=15u  m=10
xboost_cap9    boost9  PH1_BOOST  cap_cmim  w=15u  l=15u  m=20            ; twice the units: half the last node's step

* ------------------------------------------------------------------------------
* Discharge switch
* ------------------------------------------------------------------------------
* Thick oxide at L 0.6 um, where the 3.3 V rating holds over the VOUT peak.
* 40 um: 20 pF and the pump's forward charge below 100 mV in 0.5 us at ss_cold
xdischarge  VOUT  DIS  VSS  VSS  sg13_hv_nmos  w=40u  l=0.6u  ng=4

.ends milbo_pump_core
