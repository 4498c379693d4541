# ==============================================================================
# synth_sequencer.tcl  --  Sequencer RTL to kit standard cells
# ==============================================================================
# Run as: yosys -c scripts/synth_sequencer.tcl  (OUT sets the output folder)

yosys -import

set kit    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib    $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out    [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/rtl"}]
file mkdir $out

# Read
read_liberty -lib $lib
read_slang rtl/milbo_sequencer.sv

# Map
synth -top milbo_sequencer -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports -format _
opt_clean -purge

# Flip-flops named after their outputs, so that benches can preset them
yosys rename -wire -suffix _reg t:sg13g2_dfrbpq_1

# Write
tee -o $out/milbo_sequencer.stat stat -liberty $lib
write_verilog -noattr -noexpr $out/milbo_sequencer.v
