insband stress bench: one tone of -10 dBm at a mode's centre on the extracted macro
.include stress_setup.spice
.include stress_mode.spice
.include stress_save.spice

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

* one tone of ptone dBm available power from the 50 ohm port
.param ptone = -10
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
vtone p1 0 dc 0 sin(0 {atone} {ftone})
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

* reltol 1e-4 is 0.3 mV at 3 V, and the 10 ps step ceiling is 1/50 of a period at 2 GHz, so the
* solver's points miss a crest of 1 V by at most 2 mV, which rfmeas recovers with a parabola through its
* neighbours. against reltol 1e-5 with 5 ps steps the figures moved by 0.3 mV (low band, ff_cold)
.option reltol=1e-4 vntol=1e-6 noinit

.control
set num_threads=1
* the tank and input settle within 15 ns. rfmeas judges the last 5 ns against the 5 ns before
tran 10p 20n 8n 10p
write stress.raw
.endc
.end
