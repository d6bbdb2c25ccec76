whole lna on transistors, band centres and edges, for comparison with the model
.include setup.spice
.include top.spice

* 1472 MHz is not midway between the high ft band's edges, so its points are 1427, 1472
* and 1517 MHz
.param bandv = 0
.param ftv = 0

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

vport1 p1 0 dc 0 ac 1
rport1 p1 s1 50
vsense1 s1 rfin 0
cpad1 rfin 0 150f
cpad2 rfout 0 150f
vsense2 s2 rfout 0
rport2 s2 p2 50
vport2 p2 0 dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(rfout) i(vsense1) i(vsense2)
ac lin 3 800meg 1000meg
write lna_lb_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 800meg 1000meg
write lna_lb_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)

alterparam bandv = 1
reset
save v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 3 1800meg 2200meg
write lna_hb_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 1800meg 2200meg
write lna_hb_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)

alterparam bandv = 0
alterparam ftv = 1
reset
save v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 3 729meg 803meg
write lna_lft_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 729meg 803meg
write lna_lft_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)

alterparam bandv = 1
reset
save v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 3 1427meg 1517meg
write lna_hft_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 1427meg 1517meg
write lna_hft_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
