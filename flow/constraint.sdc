# Start-up logic, clocked by the squared crystal clock of the 25 MHz range

set period 40.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# EN, bias_ok and amp_ok are not timed to CLK. They get no input delay, and the exceptions below
# bound their paths instead.
set asynchronous_inputs [get_ports {en bias_ok amp_ok}]
set_input_delay -clock clk 0 $asynchronous_inputs

# boost drives the bias switches and clock_ready the host, each through a kit buffer
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# EN and bias_ok form the asynchronous reset (reset_n = en & bias_ok), whose release may fall at
# any phase of CLK. We bound the reset net to keep its tree short, and drop removal. A release that
# misses recovery is harmless, because at the first edge after it every register except the
# synchroniser's first stage loads its own reset value again (flag_sync[1] is still 0).
set_max_delay -ignore_clock_latency 5 -from [get_ports {en bias_ok}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {en bias_ok}] -to [all_registers -async_pins]

# A low amp_ok clears both synchroniser stages. Its release meets a zero in the second stage, so
# only the first can miss recovery, which is what that stage is there to absorb. Bounded as the
# reset, with no removal check.
set_max_delay -ignore_clock_latency 5 -from [get_ports amp_ok] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports amp_ok] -to [all_registers -async_pins]

# The synchroniser's first stage samples amp_ok at any phase, so the path into it is bounded, not
# timed to the clock, and has no hold check. amp_ok reaches no other register's data pin.
set_max_delay -ignore_clock_latency 5 -from [get_ports amp_ok] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports amp_ok] -to [all_registers -data_pins]

# A lost flag or a reset must reach boost and clock_ready without a clock. These combinational
# paths get 5 ns beyond the output budget above, and no hold check.
set_max_delay -ignore_clock_latency 15 -from $asynchronous_inputs -to [all_outputs]
set_false_path -hold -from $asynchronous_inputs -to [all_outputs]
