.include ind_q12.sp
.include insband_core.sp

.subckt insband rfin rfout band iref vdd vss

* gate, source and drain inductors
xlg rfin lg_ext ind_q12 l=12.42n
xls s_ext vss ind_q12 l=0.74n
xld vdd d ind_q12 l=2.62n

* series resistance that neither the kit's transistor model nor a capacitance-only extraction
* carries: m1's poly gates contacted at both ends (about 0.7 ohm), the mim plates and the
* g, a and b straps on the gate side, and the source strap to the ls pad
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w=32 l=1
xrw_s s_ext s sky130_fd_pr__res_generic_po w=160 l=1

xcore lg s d g lb_on vdd vss insband_core
xbuf d rfout vbn vdd vss buffer
xbias iref g vbn vdd vss bias
xctrl band lb_on vdd vss ctrl
.ends insband
