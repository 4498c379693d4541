* ==============================================================================
* step_cap.spice  --  Internal step cap of the macro benches
* ==============================================================================
* Included by every bench that simulates the whole macro, which uses it as
* `tran ... 0 $&step_cap`. The supply names the corner in a deck: 1.32 V is
* the fast corners only.
*
* 75 ps at the fast corners, whose latches can span a decision at 0.1 ns
* (doc/notes.md, failures 24, 62 and 67); 0.1 ns elsewhere, where regulate at
* tt gave the figures of 50 ps to four digits in 62 % of the CPU (failure 56)
* and 0.2 ns diverged (failures 57 and 66).
.csparam step_cap={vdd > 1.3 ? 75e-12 : 100e-12}
