insband low band S-parameters across the band alone
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 0
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

* port 1 with its pad and current sense
vport1 p1 0 dc 0 ac 1
rport1 p1 s1 50
vsense1 s1 rfin 0
cpad1 rfin 0 150f

* port 2
cpad2 rfout 0 150f
vsense2 s2 rfout 0
rport2 s2 p2 50
vport2 p2 0 dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(rfout) i(vsense1) i(vsense2)

* the band at sp_lb's points, both drives, without the decade sweep that k needs
ac lin 201 800meg 1000meg
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 201 800meg 1000meg
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
