#==============================================================================
# constraint.sdc  Timing constraints of cal_sar at 10 MHz
#==============================================================================

current_design cal_sar

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#------------------------------------------------------------------------------
# Corner derates
#------------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

#------------------------------------------------------------------------------
# Drivers and loads
#------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

#------------------------------------------------------------------------------
# Analog budgets
#------------------------------------------------------------------------------
# The analog blocks run on the same clock. Each control output must settle
# within 20 ns of the edge that launches it, so the switches, the DAC and the
# replica have the remaining 80 ns of the period. swap and strobe are launched
# on the falling edge and are budgeted from it.
set rising_outputs  [get_ports {code[*] done half rep_en rep_rst integ idle}]
set falling_outputs [get_ports {swap strobe}]

set_output_delay -clock clk -max 80.0 $rising_outputs
set_output_delay -clock clk -min 0.0  $rising_outputs
set_output_delay -clock clk -clock_fall -max 80.0 $falling_outputs
set_output_delay -clock clk -clock_fall -min 0.0  $falling_outputs

# cmp comes from the comparator's SR latch, which is set after the strobe
# rises on a falling edge. It is given 30 ns from that edge (the strobe's own
# 20 ns and 10 ns to decide), which is tighter than the 1.5 periods the
# sequencer waits before it reads cmp.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 2.0  [get_ports cmp]

#------------------------------------------------------------------------------
# Reset
#------------------------------------------------------------------------------
# rst_n is asynchronous and is released through the two-stage synchronizer,
# so it has no hold check. Its wire to the synchronizer is still bounded.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]
