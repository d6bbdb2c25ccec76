insband high fine-tune band S-parameters
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {vdd}
rband band_drive band 1k
vft ft_drive 0 {vdd}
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

* port 1 driven
ac dec 100 10meg 10g
let gain = abs(v(rfout))
let top = gain ge vecmax(gain)
let fpeak = mean(real(frequency) * top) / mean(top)
let flo = max(fpeak * 0.97, 10e6)
let fhi = min(fpeak * 1.03, 10e9)
let points = floor((fhi - flo) / 1e6) + 2
set flo = $&flo
set fhi = $&fhi
set points = $&points
unset appendwrite
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
set appendwrite
ac lin 183 1427meg 1518meg
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
* peak of the whole sweep at 1 MHz steps
ac lin $points $flo $fhi
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)

* port 2 driven over the same points
alter vport1 ac = 0
alter vport2 ac = 1
unset appendwrite
ac dec 100 10meg 10g
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
set appendwrite
ac lin 183 1427meg 1518meg
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
ac lin $points $flo $fhi
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
