#-----------------------------------------------------------------------
# ctrl.sdc  timing constraints of ctrl for the OpenROAD flow
#-----------------------------------------------------------------------

# The bench clock at 40 MHz
create_clock -name clk -period 25 [get_ports clk]

# The discriminator output clocks the capture and the window. Its high
# time of 5 ns is the shortest time over threshold that mode 01 times.
create_clock -name hit -period 25 -waveform {0 5} [get_ports hit]

# hit comes from the tube and has no phase relation to clk: the
# synchronisers carry the capture into clk, and the group also removes
# the one documented crossing, arm_n at the capture's RESET_B, because
# its release meets hit at every phase by design and the metastability
# estimate at the top of rtl/ctrl.sv bounds it, while flow/run.tcl still
# prints its recovery and removal slack with the clocks related.
set_clock_groups -name clk_hit -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# Configuration and reset come from logic on clk, and out is budgeted
# against clk too: a fifth of the period each way.
set inputs [get_ports {rst_n enable mode[*] dead[*]}]
set_input_delay -clock clk -max 5 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 5 [get_ports out]
set_output_delay -clock clk -min 0 [get_ports out]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk hit}]
set_load 0.01 [get_ports out]

# On-chip variation, 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
