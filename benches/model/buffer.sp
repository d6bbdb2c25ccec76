model fit: buffer into the pad and 50 ohm
.include setup.spice

xbuf d rfout vbn vdd 0 buffer
xbias iref g vbn vdd 0 bias
vdd vdd 0 {vdd}
iref vdd iref 100u

* the tank's node, held at the supply as ld holds it
vd d 0 dc {vdd} ac 1
iout 0 rfout dc 0 ac 0
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
* gain from d, then the impedance at rfout with d at ac ground
ac lin 301 750meg 2250meg
write buffer_gain.raw v(d) v(rfout)
alter vd ac = 0
alter iout ac = 1
ac lin 301 750meg 2250meg
write buffer_zout.raw v(rfout)
alter iout ac = 0
noise v(rfout) vd lin 3 800meg 1000meg 1
setplot previous
write buffer_noise_b0.raw all
noise v(rfout) vd lin 3 1800meg 2200meg 1
setplot previous
write buffer_noise_b1.raw all
.endc
.end
