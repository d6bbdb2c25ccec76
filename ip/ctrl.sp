.subckt ctrl band lb_on vdd vss
xinv band vss vss vdd vdd lb_raw sky130_fd_sc_hd__inv_1 $ smallest load on the band pin
xdrive lb_raw vss vss vdd vdd lb_on sky130_fd_sc_hd__buf_4 $ 1 pF of switch gates in 4 to 7 ns, slow enough to keep supply spikes under 1 mA
.ends ctrl
