# Trim register timing
current_design akb_trim

set period 20.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Synchronous inputs
set sync_inputs [get_ports {LOAD CODE[*]}]
set_input_delay -clock CLK -max 4.0 $sync_inputs
set_input_delay -clock CLK -min 1.0 $sync_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Tap switch gates and their wiring
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]

# RST_N comes from an outside reset that is not aligned to CLK, so its release
# is bounded instead of timed as a clocked path. A release near an edge is
# safe with LOAD low, because every flip-flop then samples its own reset value.
# The unclocked input delay gives the bound its start.
set_input_delay 0.0 [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# EN gates the clock at its root and is not timed as a clocked path. LOAD is
# held low around its edges, so a clock pulse that the gate cuts short or lets
# through late only reloads every flip-flop with its own value. The unclocked
# input delay gives check_setup its start.
set_input_delay 0.0 [get_ports EN]
set_false_path -from [get_ports EN]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
