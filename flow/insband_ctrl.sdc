current_design insband_ctrl

# band is set by a register outside the macro, timed here by a virtual clock. a band switch
# must be complete within one period of 100 ns
set period 100.0
create_clock -name band_clock -period $period

# source register and its wiring to the macro
set_input_delay -clock band_clock -max 5.0 [get_ports band]
set_input_delay -clock band_clock -min 0.0 [get_ports band]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports band]

# the bank switch's gate follows lb_on through its 19 kohm feed and reaches 90% of its swing about
# 72 ns later at tt, so 75 ns are kept outside the macro and the logic has 20 ns
set_output_delay -clock band_clock -max 75.0 [get_ports lb_on]
set_output_delay -clock band_clock -min 0.0 [get_ports lb_on]

# charge over swing of lb_on into the extracted core at tt, taken as lumped although the gate
# feeds shield most of it
set_load 1.79 [get_ports lb_on]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
