model fit: buffer of the macro into the pad and 50 ohm
.include setup.spice

* input as in use, from a quiet 50 ohm port
rport1 rfin 0 50
cpad1 rfin 0 150f
xlg rfin lg_ext ind_q12 l={lg_l}
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w={rw_lg_w} l={rw_lg_l}
xmacro lg s d rfout band ft iref vdd 0 insband_macro
xrw_s s_ext s sky130_fd_pr__res_generic_po w={rw_s_w} l={rw_s_l}
xls s_ext 0 ind_q12 l={ls_l}

vdd vdd 0 {vdd}
iref vdd iref 400u

* band and ft only reach the core, whose drain vd holds, so one state serves every mode
vband band 0 0
vft ft 0 0

* the tank's node, held at the supply as ld holds it; it takes the core's current, so the gain
* from d is the buffer's alone
vd d 0 dc {vdd} ac 1
iout 0 rfout dc 0 ac 0
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
* gain from d, then the impedance at rfout with d at ac ground, in 2 MHz steps that hold every
* mode's centre
ac lin 751 750meg 2250meg
write buffer_gain.raw v(d) v(rfout)
alter vd ac = 0
alter iout ac = 1
ac lin 751 750meg 2250meg
write buffer_zout.raw v(rfout)
.endc
.end
