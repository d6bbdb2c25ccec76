.include insband_core.sp
.include buffer.sp
.include bias.sp
.include ctrl.sp

.subckt insband_macro lg s d rfout band ft iref vdd vss
xcore lg s d g msw_on bk_on lft_on hft_on vdd vdd vss insband_core
xbuf d rfout vbn vdd vss buffer
xbias iref g vbn vdd vss bias
xctrl band ft msw_on bk_on lft_on hft_on vdd vss ctrl
.ends insband_macro
