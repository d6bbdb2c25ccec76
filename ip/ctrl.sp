.subckt ctrl band ft msw_on bk_on lft_on hft_on vdd vss
* provisional decode cells, to be replaced by the routed netlist of insband_ctrl
xinband band vss vss vdd vdd band_in sky130_fd_sc_hd__clkdlybuf4s15_1
xinft ft vss vss vdd vdd ft_in sky130_fd_sc_hd__clkdlybuf4s15_1
xbk band_in vss vss vdd vdd bk_raw sky130_fd_sc_hd__inv_2
xmsw ft_in band_in vss vss vdd vdd msw_raw sky130_fd_sc_hd__nand2b_1
xlft band_in ft_in vss vss vdd vdd lft_raw sky130_fd_sc_hd__nor2b_1
xhft band_in ft_in vss vss vdd vdd hft_raw sky130_fd_sc_hd__and2_1
xbkdrive bk_raw vss vss vdd vdd bk_on sky130_fd_sc_hd__buf_16
xmswdrive msw_raw vss vss vdd vdd msw_on sky130_fd_sc_hd__buf_8
xlftdrive lft_raw vss vss vdd vdd lft_on sky130_fd_sc_hd__buf_8
xhftdrive hft_raw vss vss vdd vdd hft_on sky130_fd_sc_hd__buf_8
.ends ctrl
