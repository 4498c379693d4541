* ==============================================================================
* milbo_pump_cell.spice  --  Well-switched diode transfer cell
* ==============================================================================

.subckt milbo_pump_cell IN OUT VSS

* ------------------------------------------------------------------------------
* Transfer device
* ------------------------------------------------------------------------------
* 20 um: 0.77 V drop at 5 uA, ss_cold
xtransfer  OUT  OUT  IN   WELL  sg13_hv_pmos  w=20u   l=0.5u  ng=4

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
* Each selector ties the well to its own source terminal once that terminal
* leads by a threshold, so the transfer device conducts without body effect and
* blocks without forward-biasing its drain junction.
xselect_in   WELL  OUT  IN   WELL  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1
xselect_out  WELL  IN   OUT  WELL  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1

.ends milbo_pump_cell
