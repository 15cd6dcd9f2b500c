current_design holt_sequencer

# CLOCK
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# INPUTS
set asynchronous [get_ports {clk_frame rst_n trim[*] st st_neg gain[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $asynchronous

# clk_frame, rst_n and the static setting inputs keep no fixed phase to clk.
# Each enters a two-stage synchroniser (rst_n for its release only), so hold
# is not checked and the path to the first stage is only held within one slot.
set_input_delay 0 -clock clk $asynchronous
set_max_delay 125 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# Each phase drives an sg13g2_buf_2 input (3 fF) over about 100 um of wire,
# 20 fF in all. The output delay leaves 20 ns of the slot to the buffer, the
# level shifter (under 10 ns) and the switch gates.
set phases [get_ports {rst az amp exh exl valid}]
set_load 0.020 $phases
set_output_delay -clock clk -max 20 $phases
set_output_delay -clock clk -min 0 $phases

# The setting outputs drive holt_shifter inputs directly. A falling input
# discharges the shifter's latch node from vdd, which draws about 110 fF worth
# of charge at vddd (39 fF on the rise), so each carries 130 fF with its wire.
# They keep the output delay of the phases.
set settings [get_ports {trim_q[*] st_p st_n gain_q[*]}]
set_load 0.130 $settings
set_output_delay -clock clk -max 20 $settings
set_output_delay -clock clk -min 0 $settings
