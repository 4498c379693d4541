* ==============================================================================
* milbo_pump_branch.spice  --  Thirteen-node Dickson pump branch
* ==============================================================================

.subckt milbo_pump_branch VIN VOUT PH1 PH2 VSS units=2

* ------------------------------------------------------------------------------
* Transfer cells
* ------------------------------------------------------------------------------
xcell1   VIN  n1    VSS  milbo_pump_cell
xcell2   n1   n2    VSS  milbo_pump_cell
xcell3   n2   n3    VSS  milbo_pump_cell
xcell4   n3   n4    VSS  milbo_pump_cell
xcell5   n4   n5    VSS  milbo_pump_cell
xcell6   n5   n6    VSS  milbo_pump_cell
xcell7   n6   n7    VSS  milbo_pump_cell
xcell8   n7   n8    VSS  milbo_pump_cell
xcell9   n8   n9    VSS  milbo_pump_cell
xcell10  n9   n10   VSS  milbo_pump_cell
xcell11  n10  n11   VSS  milbo_pump_cell
xcell12  n11  n12   VSS  milbo_pump_cell
xcell13  n12  n13   VSS  milbo_pump_cell
xcell14  n13  VOUT  VSS  milbo_pump_cell

* ------------------------------------------------------------------------------
* Pumping capacitors
* ------------------------------------------------------------------------------
* Odd nodes on PH1, even nodes on PH2, so the output transfer falls in PH1.
* The last node has twice the units to halve its step on a PH1 edge.
xcap1    n1   PH1  cap_cmim  w=15u  l=15u  m={units}
xcap2    n2   PH2  cap_cmim  w=15u  l=15u  m={units}
xcap3    n3   PH1  cap_cmim  w=15u  l=15u  m={units}
xcap4    n4   PH2  cap_cmim  w=15u  l=15u  m={units}
xcap5    n5   PH1  cap_cmim  w=15u  l=15u  m={units}
xcap6    n6   PH2  cap_cmim  w=15u  l=15u  m={units}
xcap7    n7   PH1  cap_cmim  w=15u  l=15u  m={units}
xcap8    n8   PH2  cap_cmim  w=15u  l=15u  m={units}
xcap9    n9   PH1  cap_cmim  w=15u  l=15u  m={units}
xcap10   n10  PH2  cap_cmim  w=15u  l=15u  m={units}
xcap11   n11  PH1  cap_cmim  w=15u  l=15u  m={units}
xcap12   n12  PH2  cap_cmim  w=15u  l=15u  m={units}
xcap13   n13  PH1  cap_cmim  w=15u  l=15u  m={2*units}

* ------------------------------------------------------------------------------
* Estimated parasitics
* ------------------------------------------------------------------------------
* Bottom plate to substrate: 1 % of the 0.34 pF unit, on 16 units of PH1 and
* 12 units of PH2, plus 40 fF of phase line along the branch.
cpar_ph1   PH1  VSS  {16*units*3.4f + 40f}
cpar_ph2   PH2  VSS  {12*units*3.4f + 40f}

* Node wiring from cell to capacitor array: 10 fF plus 2 fF a unit. The cell
* junctions and their well are in the device models.
cpar_n1    n1   VSS  {10f + 2f*units}
cpar_n2    n2   VSS  {10f + 2f*units}
cpar_n3    n3   VSS  {10f + 2f*units}
cpar_n4    n4   VSS  {10f + 2f*units}
cpar_n5    n5   VSS  {10f + 2f*units}
cpar_n6    n6   VSS  {10f + 2f*units}
cpar_n7    n7   VSS  {10f + 2f*units}
cpar_n8    n8   VSS  {10f + 2f*units}
cpar_n9    n9   VSS  {10f + 2f*units}
cpar_n10   n10  VSS  {10f + 2f*units}
cpar_n11   n11  VSS  {10f + 2f*units}
cpar_n12   n12  VSS  {10f + 2f*units}
cpar_n13   n13  VSS  {10f + 4f*units}

.ends milbo_pump_branch
