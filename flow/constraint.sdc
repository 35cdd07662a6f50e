# Calibration logic constraints

# Note that these delays are the real 250 kHz cycle, not yet scaled to 0.45 V. The kit's
# Liberty covers 1.08 to 1.65 V only, where gates are about a thousand times faster than
# at 0.45 V, so the slack against this file says nothing about the logic at its own
# supply until the delays are scaled by the measured transistor delay ratio.

set clock_port clk
set clk_period 4000.0
set half_period [expr {$clk_period / 2.0}]
set access_limit 1500.0

create_clock -name clk -period $clk_period -waveform [list 0 $half_period] [get_ports $clock_port]

# Electrical limits
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constrain every input but the clock
# Inputs get the first half of the cycle after the rising edge, which leaves the second
# half to the logic.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $half_period $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Constrain the core's Q
# Q is latched from the falling edge by the end of the access, at most 1.5 us later, and
# holds until the next read's latch, so it cannot change before the falling edge.
set core_q [get_ports -quiet core_q*]
if {[llength $core_q] > 0} {
  set_input_delay -clock clk -max [expr {$half_period + $access_limit}] $core_q
  set_input_delay -clock clk -min $half_period $core_q
}

# Constrain every output
# The core captures CE, WE, A and D at the falling edge, half a cycle after they are driven.
set_output_delay -clock clk -max $half_period [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
