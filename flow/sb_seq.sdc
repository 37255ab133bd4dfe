source /opt/signoff/sdc.tcl

# CLOCK
# The product's 1 MHz clock.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set host_in   [get_ports {start code[*] trim[*] pw[*] gap[*] pdis[*] sdis[*]}]
set comp_in   [get_ports {below handover_ok}]
set commands  [get_ports {a_hi a_lo a_vl a_dac r_hi r_lo r_dac dump comp_en dac_en code_q[*] trim_q[*]}]
set host_out  [get_ports {busy state[*] no_handover cfg_err}]
set handover  [get_ports handover]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
# A level shifter's input and ~100 um of wire.
set_load 0.03 $commands
set_load 0.01 [concat $host_out $handover]

# HOST PORTS
# The host's registers run on this clock; a fifth of the period each way.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 $host_in
set_input_delay {*}$outside -min 0 $host_in
set_output_delay {*}$outside -max 200 $host_out
set_output_delay {*}$outside -min 0 $host_out

# COMMANDS AND HANDOVER
# Nothing samples them on an edge, so they get no external delay. Each must settle within 10 ns
# of the clock edge, at the macro's level shifters or at the host's synchroniser of HANDOVER.
set_output_delay {*}$outside 0 [concat $commands $handover]
set_max_delay 10 -from [get_clocks clk] -to [concat $commands $handover]

# ASYNCHRONOUS INPUTS
# BELOW and HANDOVER_OK reach A_HI, A_VL, A_LO and HANDOVER through gates only, and
# HANDOVER_OK also reaches its synchroniser. The comparator's budget leaves 10 ns for them.
set_input_delay {*}$outside 0 $comp_in
set_max_delay 10 -ignore_clock_latency -from $comp_in
set_false_path -hold -from $comp_in

# RESET
# RST_N clears the reset synchroniser at once; its release is timed inside.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
