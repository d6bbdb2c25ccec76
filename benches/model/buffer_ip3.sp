model fit: two-tone run of the macro's buffer from the tank's node
.include setup.spice

* each tone's level at d is given as the available power of a 50 ohm source, which the two-tone
* measurement reads, and the fit turns the intercept back into volts at d
.param bandv = 0
.param ftv = 0
.param ptone = -32
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}

* 900 MHz, 2 GHz, 760 MHz and 1480 MHz: every tone, product and empty bin lies on a 20 MHz grid,
* so a 50 ns window holds whole cycles of each
.param fc = {(1 - ftv) * (900meg + bandv * 1100meg) + ftv * (760meg + bandv * 720meg)}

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

* band and ft only reach the core, whose drain the tones hold, so the mode sets the centre alone
vband band 0 0
vft ft 0 0

* tones 40 MHz apart in series with the supply at d, which also takes the core's current
vtone1 p1 pm dc 0 sin(0 {atone} {fc - 20meg})
vtone2 pm 0 dc 0 sin(0 {atone} {fc + 20meg})
vd d p1 dc {vdd}
cpad2 rfout 0 150f
rport2 rfout 0 50

.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
* one mode a run: the bench starts ngspice with -D mode, band and ft, two side by side, since
* each pair of two-tone runs on the extracted macro takes minutes. $mode[0] ends the variable's
* name before the underscore
set num_threads=1
alterparam bandv = $band
alterparam ftv = $ft

* a 20 ps step ceiling below 1 GHz, as in ip3_lb, and 10 ps above it, as in ip3_hb
if $band = 0
  set step = 20p
else
  set step = 10p
end

alterparam ptone = -32
reset
save v(p1) v(rfout)
tran $step 70n 19n $step
write buffer_ip3_$mode[0]_low.raw v(p1) v(rfout)
alterparam ptone = -22
reset
save v(p1) v(rfout)
tran $step 70n 19n $step
write buffer_ip3_$mode[0]_high.raw v(p1) v(rfout)
.endc
.end
