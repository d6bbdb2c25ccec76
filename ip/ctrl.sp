.subckt ctrl band ft msw_on bk_on lft_on hft_on vdd vss
* the cells of insband_ctrl's routed netlist, which the flow script compares output by output
xinband band vss vss vdd vdd band_in sky130_fd_sc_hd__clkdlybuf4s15_1 $ the flow's port buffer, so that the band pin sees the routed block's load
xinft ft vss vss vdd vdd ft_in sky130_fd_sc_hd__clkdlybuf4s15_1 $ the flow's port buffer on ft, as on band
xbk band_in vss vss vdd vdd bk_raw sky130_fd_sc_hd__inv_2 $ bk_on = !band, upsized by the flow in floorplan repair
xmsw ft_in band_in vss vss vdd vdd msw_raw sky130_fd_sc_hd__nand2b_1 $ msw_on = !band | ft
xlft band_in ft_in vss vss vdd vdd lft_raw sky130_fd_sc_hd__nor2b_1 $ lft_on = !band & ft
xhft band_in ft_in vss vss vdd vdd hft_raw sky130_fd_sc_hd__and2_1 $ hft_on = band & ft
xmswdrive msw_raw vss vss vdd vdd msw_on sky130_fd_sc_hd__clkdlybuf4s15_1 $ the flow's port buffer, left at its smallest because msw_on drives only the 52 fF of Msw's gate
xbkdrive bk_raw vss vss vdd vdd bk_on sky130_fd_sc_hd__buf_16 $ put in by the flow's repair for the 1.74 pF of Mbk's gate at its slow corner. the 19 kohm feed shields most of it
xlftdrive lft_raw vss vss vdd vdd lft_on sky130_fd_sc_hd__buf_16 $ put in by the flow's repair for the 0.75 pF of the low ft switch's gate
xhftdrive hft_raw vss vss vdd vdd hft_on sky130_fd_sc_hd__buf_16 $ put in by the flow's repair for the 0.61 pF of the high ft switch's gate
.ends ctrl
