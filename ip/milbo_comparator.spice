* ==============================================================================
* milbo_comparator.spice  --  StrongARM comparator with output SR latch
* ==============================================================================

.subckt milbo_comparator INP INN CLK OUT VDD VSS

* ------------------------------------------------------------------------------
* Kickback
* ------------------------------------------------------------------------------
* The input pair takes about 27 fC of channel charge from each gate in
* evaluation and returns it in precharge. A dummy device on each input, with
* source and drain on the clock, takes the same charge in precharge instead, so
* the net charge on the gates stays within a few fC. Without the dummies the
* tap mean drops by about 10 mV when clocking starts and recovers over 2 us.
xckbuf ckd   CLK   VDD  VSS  sg13g2_buf_2
xdmp   ckd   INP   ckd  VSS  sg13_lv_nmos w=6.6u l=1u    ng=2 ; balances pair charge at tt
xdmn   ckd   ref   ckd  VSS  sg13_lv_nmos w=6.6u l=1u    ng=2 ; balances pair charge at tt

* The dummy charge arrives at the clock edge and the pair charge over the
* first ns, so each input still sees a 25 mV common-mode bump. INP sits on a
* 1 pF divider tap, so INN gets the same capacitance behind a resistor and both
* bumps stay equal.
xrref  INN   ref   VSS  rhigh       w=0.5u  l=40u            ; 130 kohm, 130 ns with xcref
xcref  ref   VSS        cap_cmim    w=24.4u l=24.4u          ; 0.90 pF, tap capacitance less wire
cwire_ref ref VSS 5f                                         ; estimate

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
xtail  tail  CLK   VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ; starved tail lifts gm/Id of the pair
xinp   fp    INP   tail VSS  sg13_lv_nmos w=8u   l=1u    ng=2 ; 8 um2, 2.0 mV sigma pair
xinn   fn    ref   tail VSS  sg13_lv_nmos w=8u   l=1u    ng=2 ; 8 um2, 2.0 mV sigma pair
xlnp   lp    ln    fp   VSS  sg13_lv_nmos w=3u   l=0.5u  ng=1 ; 1.5 um2, below 1 mV referred
xlnn   ln    lp    fn   VSS  sg13_lv_nmos w=3u   l=0.5u  ng=1 ; 1.5 um2, below 1 mV referred
xlpp   lp    ln    VDD  VDD  sg13_lv_pmos w=1u   l=0.26u ng=1 ; regeneration, below 0.5 mV referred
xlpn   ln    lp    VDD  VDD  sg13_lv_pmos w=1u   l=0.26u ng=1 ; regeneration, below 0.5 mV referred

* precharge, 10 ns available
xprlp  lp    CLK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
xprln  ln    CLK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
xprfp  fp    CLK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
xprfn  fn    CLK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* The inverters give lp and ln equal loads. A NAND latch on lp and ln directly
* loads them according to the stored state and shows about 6 mV of hysteresis.
xinvp  set   lp    VDD  VSS  sg13g2_inv_1
xinvn  reset ln    VDD  VSS  sg13g2_inv_1
xsrq   q     reset qb   VDD  VSS  sg13g2_nor2_1
xsrqb  qb    set   q    VDD  VSS  sg13g2_nor2_1
* Power-up state: q starts low. A symmetric latch has no preferred state as
* VDDS ramps, and the simulator stalls at that balance point.
cpar_q q     VSS   5f                                        ; wire to q, estimate, made the larger side
xout   OUT   q     VDD  VSS  sg13g2_buf_1

.ends milbo_comparator
