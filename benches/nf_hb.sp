insband high band noise figure
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {vdd}
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

vport1 p1 0 dc 0 ac 1
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
* across the band in 20 MHz steps for the datasheet curve; the last argument asks for every contribution
noise v(rfout) vport1 lin 21 1800meg 2200meg 1
setplot noise1
write nf.raw all
.endc
.end
