insband low fine-tune band two-tone IIP3, one level a run
.include setup.spice
.include top.spice

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 0
rband band_drive band 1k
vft ft_drive 0 {vdd}
rft ft_drive ft 1k

* two tones of ptone dBm available power each, at -42 and -32 dBm: below -42 dBm the switches'
* distortion at vds = 0, which is not cubic, pulls the low-band im3 slope under 2.7 at ss_hot, and above
* -32 dBm the high band starts to compress at ff_cold
.param ptone = -42
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
vtone1 p1 pm dc 0 sin(0 {atone} 760meg)
vtone2 pm 0 dc 0 sin(0 {atone} 780meg)
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

* tight tolerances keep the solver's own floor far under the IM3 of the lower level
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
* one level a run: the bench starts ngspice with -D level=low or -D level=high, both side by side
set num_threads=1
strcmp other $level "high"
if $other = 0
  alterparam ptone = -32
  reset
end
save v(p1) v(rfout)
* a 20 ps step ceiling, 1/55 of a period at 900 MHz: against 10 ps it moved iip3 by 0.02 dB and the
* im3 slope by less than 0.01 at ss_hot and ff_cold, in half the time. ip3_hb keeps 10 ps
tran 20p 125n 20n 20p
write ip3_$level[0].raw v(p1) v(rfout)
.endc
.end
