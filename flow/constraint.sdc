current_design pg_digital

# CLOCK
set period 195.3125
create_clock -name clk -period $period [get_ports CLK]

# PORTS
# The control inputs get no minimum delay, so the flow must fix hold on their paths itself.
set inputs [get_ports {RST_N START BIT_IN OSR* CAL PD}]
set control [get_ports {RST_N START OSR* CAL PD}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $control
set_input_delay -min 0 -clock clk $control

# BIT_IN is the modulator's DOUT, which its DFF changes when phi1 falls, about half a period after CLK
# rises. The modulator deck on the extracted cells at x = 0 gave 100.64 to 100.78 ns at ff, 101.33 to
# 101.51 ns at tt and 103.19 to 103.62 ns at ss (dout_delay_min_ns and dout_delay_max_ns). The window
# is about 1.4 ns wider on each side, because the flow's corners (1.60 V and 1.95 V, both at -40 C)
# are not the modulator's.
set_input_delay -max 105 -clock clk [get_ports BIT_IN]
set_input_delay -min 99 -clock clk [get_ports BIT_IN]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
