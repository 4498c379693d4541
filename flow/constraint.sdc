# ==============================================================================
# constraint.sdc  --  Sequencer timing as used in milbo_top
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on every cell and net delay
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers in milbo_top
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_nor2_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1  -pin X [get_ports {cmp_pg cmp_ov}]
# cmp_reg carries the stop: the regulation decision or-ed with over-voltage
set_driving_cell -lib_cell sg13g2_or2_1  -pin X [get_ports cmp_reg]

# ------------------------------------------------------------------------------
# Loads in milbo_top, pin and estimated wire
# ------------------------------------------------------------------------------
# one clock generator input inverter each
set_load 0.020 [get_ports {gclk_reg gclk_boost}]
# three comparators: clock buffer, tail, dummies and four precharge devices
set_load 0.060 [get_ports cmp_clk]
# always-on AND2 at the PGOOD pin
set_load 0.010 [get_ports pgood]
# run has no load in milbo_top
set_load 0.005 [get_ports run]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------
# cmp_clk rises with the falling clk edge and the comparators decide while clk
# is low. The latest decision allows for the cmp_clk path (0.7 ns at the slow
# corner), the comparator's 2.1 ns at its slowest corner and margin. The
# earliest is a fast decision with a large overdrive. The decisions reach
# registers and the clock gates' GATE inputs, checked at the next rising edge.
# The stop input comes through the OR2 in milbo_top, allowed 0.4 ns more
# (about 0.3 ns in the slow Liberty at its load); its earliest arrival is
# left at the comparators' own.
set_input_delay -clock clk -clock_fall -max 3.5 [get_ports {cmp_pg cmp_ov}]
set_input_delay -clock clk -clock_fall -max 3.9 [get_ports cmp_reg]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {cmp_reg cmp_pg cmp_ov}]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is released asynchronously, when the switched rail is up. It keeps a
# half-period bound on its recovery paths so that every register leaves reset
# within one cycle, and has no removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Status outputs
# ------------------------------------------------------------------------------
# PGOOD is taken to be sampled in the CLK domain outside the macro, so half a
# period is left for the always-on AND2 and that outside path.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {pgood run}]
set_output_delay -clock clk -min 0.0 [get_ports {pgood run}]
