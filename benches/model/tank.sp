model fit: drain tank of the macro with the buffer as its load, input terminated as in use
.include setup.spice

.param bandv = 0
.param ftv = 0

* input as in use, from a quiet 50 ohm port
rport1 rfin 0 50
cpad1 rfin 0 150f
xlg rfin lg_ext ind_q12 l={lg_l}
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w={rw_lg_w} l={rw_lg_l}
xmacro lg s d rfout band ft iref vdd 0 insband_macro
xrw_s s_ext s sky130_fd_pr__res_generic_po w={rw_s_w} l={rw_s_l}
xls s_ext 0 ind_q12 l={ls_l}
xld vdd d ind_q12 l={ld_l}
cpad2 rfout 0 150f
rport2 rfout 0 50

vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

* test current into the tank's node
itank 0 d dc 0 ac 1

.control
set num_threads=1
ac lin 301 750meg 2250meg
write tank_lb.raw v(d)
alterparam bandv = 1
reset
ac lin 301 750meg 2250meg
write tank_hb.raw v(d)

* ft modes, 1 MHz steps over their own bands
alterparam bandv = 0
alterparam ftv = 1
reset
ac lin 75 729meg 803meg
write tank_lft.raw v(d)
alterparam bandv = 1
reset
ac lin 92 1427meg 1518meg
write tank_hft.raw v(d)
.endc
.end
