model fit: input network of the macro, drain into an ac short, noise runs
.include setup.spice

* band 0 is the low band; the control section moves to band 1. ft stays low: the ft modes'
* input network is the low band's (msw on, cs bypassed) and d is held, so the low band's state
* serves them, swept over their own bands
.param bandv = 0
.param ftv = 0

xlg rfin_lna lg_ext ind_q12 l={lg_l}
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w={rw_lg_w} l={rw_lg_l}
xmacro lg s d rfout band ft iref vdd 0 insband_macro
xrw_s s_ext s sky130_fd_pr__res_generic_po w={rw_s_w} l={rw_s_l}
xls s_ext 0 ind_q12 l={ls_l}

vdd vdd 0 {vdd}

iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

* drain held at the supply; hdrain turns its current into a noiseless voltage
vdrain vdd d 0
hdrain id 0 vdrain 1

* port 1 with its pad, sensed after the pad
vport1 p1 0 dc 0 ac 1
rport1 p1 rfin 50
cpad1 rfin 0 150f
vsense1 rfin rfin_lna 0

* output as in use
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
noise v(id) vport1 lin 5 800meg 1000meg 1
setplot previous
write input_noise_lb.raw all
noise v(id) vport1 lin 5 729meg 803meg 1
setplot previous
write input_noise_lft.raw all
noise v(id) vport1 lin 5 1427meg 1518meg 1
setplot previous
write input_noise_hft.raw all

alterparam bandv = 1
reset
noise v(id) vport1 lin 5 1800meg 2200meg 1
setplot previous
write input_noise_hb.raw all
.endc
.end
