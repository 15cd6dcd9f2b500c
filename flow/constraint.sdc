current_design holt_sequencer

# CLOCK
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk clk_frame rst_n}]

# clk_frame and rst_n keep no fixed phase to clk. Each enters a two-stage
# synchroniser (rst_n for its release only), so hold is not checked and the
# path to the first stage is only held within one slot.
set_input_delay 0 -clock clk [get_ports {clk_frame rst_n}]
set_max_delay 125 -ignore_clock_latency -from [get_ports {clk_frame rst_n}]
set_false_path -hold -from [get_ports {clk_frame rst_n}]

# OUTPUTS
# Each phase drives an sg13g2_buf_2 input (3 fF) over about 100 um of wire,
# 20 fF in all. The output delay leaves 20 ns of the slot to the buffer, the
# level shifter (under 10 ns) and the switch gates.
set phases [get_ports {rst az amp exh exl valid}]
set_load 0.020 $phases
set_output_delay -clock clk -max 20 $phases
set_output_delay -clock clk -min 0 $phases
