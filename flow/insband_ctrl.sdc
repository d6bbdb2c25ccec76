current_design insband_ctrl

# band and ft are set by registers outside the macro, timed here by a virtual clock. a mode switch
# must be complete within one period of 100 ns
set period 100.0
create_clock -name band_clock -period $period

# source registers and their wiring to the macro
set inputs [get_ports {band ft}]
set_input_delay -clock band_clock -max 5.0 $inputs
set_input_delay -clock band_clock -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# each output drives its switch gates through a 19 kohm feed. the gate reaches 90% of its swing
# about 40 ns per pF of gate after the pin (72 ns for bk_on's 1.79 pF at tt), and that time is kept
# outside the macro
set_output_delay -clock band_clock -max 75.0 [get_ports bk_on]
set_output_delay -clock band_clock -max 35.0 [get_ports lft_on]
set_output_delay -clock band_clock -max 30.0 [get_ports hft_on]
set_output_delay -clock band_clock -max 5.0 [get_ports msw_on]
set_output_delay -clock band_clock -min 0.0 [get_ports {msw_on bk_on lft_on hft_on}]

# switch gates at 1.74 fF per um of width (bk_on 1000 um, lft_on 430 um, hft_on 350 um, msw_on
# 30 um), taken as lumped although the gate feeds shield most of it
set_load 1.74 [get_ports bk_on]
set_load 0.75 [get_ports lft_on]
set_load 0.61 [get_ports hft_on]
set_load 0.052 [get_ports msw_on]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
