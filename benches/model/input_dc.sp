model fit: input network of the macro, drain into an ac short, m1's dc transfer
.include setup.spice

* m1's dc transfer is taken in the low band and serves every mode
.param bandv = 0
.param ftv = 0

xlg rfin_lna lg_ext ind_q12 l={lg_l}
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w={rw_lg_w} l={rw_lg_l}
xmacro lg s d rfout band ft iref vdd 0 insband_macro
xrw_s s_ext s sky130_fd_pr__res_generic_po w={rw_s_w} l={rw_s_l}
xls s_ext 0 ind_q12 l={ls_l}

vdd vdd 0 {vdd}

* the reference also sets m1's gate: rg carries no dc current, so the gate sits at v(iref) and a
* sweep of iref gives m1's dc transfer without a gate pin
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
* 40 uA steps: the fit carries the transfer through a cubic spline, so it needs no finer sweep
dc iref 40u 1.6m 40u
write input_dc.raw v(iref) v(id)
.endc
.end
