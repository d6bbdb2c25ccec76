.subckt ctrl band lb_on vdd vss
* the cells of insband_ctrl's routed netlist in signal order, which the flow script compares
xinput band vss vss vdd vdd band_in sky130_fd_sc_hd__clkdlybuf4s15_1 $ the flow's port buffer, so that the band pin sees the routed block's load
xinv band_in vss vss vdd vdd lb_raw sky130_fd_sc_hd__inv_2 $ the decode, lb_on = !band, upsized by the flow while it still drove the switch gates alone
xdrive lb_raw vss vss vdd vdd lb_on sky130_fd_sc_hd__buf_16 $ sized by the flow for 1.79 pF of switch gates at its slow corner. the 19 kohm gate feeds shield most of it, so lb_on switches in 0.09 ns and draws a 1.4 mA peak at tt
.ends ctrl
