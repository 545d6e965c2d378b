# sar_logic at 16 MHz

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator clock and decision
# latch_clk is clk through the clock gate, and we bound that path to 2 ns so
# that the decision budget below holds. The comparator then has at most 10 ns
# to decide, and 0.5 ns more covers its output stage. The decision is taken
# at the falling edge, and the set-reset latch holds it until the next
# latch_clk rise, so its earliest change is just after a rising edge.
set_max_delay 2.0 -from [get_ports clk] -to [get_ports latch_clk]
set_input_delay -clock clk -max 12.5 [get_ports decision]
set_input_delay -clock clk -min 0.5 [get_ports decision]

# Reset
# rst_n is released through the two-stage synchroniser, so its release may
# fall anywhere in the cycle. We keep a bound on its spread to the two
# synchroniser flops and drop its hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Array and comparator controls
# hold_cm, up_p and up_n change at a falling edge, and the array needs 28 ns
# of the low half to settle, plus 0.5 ns for the driver, before latch_clk
# rises again. The same budget holds for sample and preamp_en, and is loose
# for the rising-edge outputs data and valid.
set control_outputs [get_ports {sample preamp_en hold_cm[*] up_p[*] up_n[*] data[*] valid}]
set_output_delay -clock clk -max 28.5 $control_outputs
set_output_delay -clock clk -min 0.0 $control_outputs
